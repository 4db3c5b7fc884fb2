* Translinear PTAT core with rotated gate pair, cascoded mirrors and bias sinks

.subckt thermo_core VDD VSS VG1 VG2 ROT IOUT IB_OTA IB_CMPH IB_CMPL IB_INT

* Sizes: every device that IREF or the loop scales from is a 40/20 nfet
* unit, in weak inversion up to ff_hot and 800 um2 for matching. The I_D1
* and I_D2 mirror pfets and the subtracting nfet mirror are two 20/20 units
* in series, because what ROT leaves of their offset goes as its square. Cascodes are short and
* wide for headroom, switches 0.5 um long to keep them from leaking when hot.

* Reference diode, two units
xmd1 VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmd2 VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Rotation control
xrotp rotb ROT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrotn rotb ROT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Gate pair MB1/MB2, one unit each
* Whichever device sits at VG1 drains into the I_D1 mirror, so a rotation
* moves only the pair's own offset from one sign to the other.
xmba dma gba VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmbb dmb gbb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Pair cascodes
* The mirror diodes follow VDD, and without these the pair's drains moved
* 0.36 V over the supply range and I_OUT with them by 4%.
xmbac dba vcn dma VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmbbc dbb vcn dmb VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Gate switches
xsga1n gba rotb VG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsga1p gba ROT VG1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsga2n gba ROT VG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsga2p gba rotb VG2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsgb2n gbb rotb VG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsgb2p gbb ROT VG2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsgb1n gbb ROT VG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsgb1p gbb rotb VG1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Drain switches
xsda1n dba rotb g1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsda1p dba ROT g1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsda2n dba ROT g2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsda2p dba rotb g2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsdb2n dbb rotb g2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsdb2p dbb ROT g2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsdb1n dbb ROT g1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsdb1p dbb rotb g1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Cascode bias for the pfet mirrors
* The narrow 20 um diode runs in strong inversion, so VCP sits lower than a
* cascode alone would need and leaves about 0.2 V across each mirror pfet
* (0.16 V at ss_cold).
xncp vcp VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Bias mirror, one unit into three pfet units
xnref sref VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnrefc gp vcn sref VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ holds the reference's drain off VDD, as for the pair
xpb1 sp gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpb2 sp gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpb3 sp gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpbc gp vcp sp VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Start-up
* vcn biases the cascode under the reference, and vcn itself is made from the
* reference's current, so the pair can rest at zero. While gp stays at VDD the
* kicker pulls vcn up; once the mirror runs, xsus lifts xsuk's gate off.
xsud sux VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 5 nA from VG1
xsus sux gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one mirror unit, three times the pull-down
xsuk vcn sux VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ kicker, long enough to stay off when hot

* Junction dummies on gp
* They leak what M5 leaks at e plus half of what MD leaks at VG1, both of
* which would otherwise pull I5 down when hot.
xdgp1 gp VSS gp VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xdgp2 gp VSS gp VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Cascode bias for the nfet sinks, the reference copy into a narrow 20 um diode
xpn1 sn gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpn2 sn gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpn3 sn gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpnc vcn vcp sn VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xncn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ not 0.42 wide: that bin gives no operating point at 0 V and -20 C

* M5 feed, the reference copy (about half of IREF) from three pfet units
xp5a s5 gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp5b s5 gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp5c s5 gp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp5k e vcp s5 VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* I_D1 mirror: input, then M1, the sum and the subtracted copy
* The input and the subtracted copy trade places with ROT at their cascode
* drains, so one half window has the pair's offset with each sign.
xp1ia s1im g1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1ib s1i g1 s1im VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1ic h1i vcp s1i VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1aa s1am g1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1ab s1a g1 s1am VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1ac a vcp s1a VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1sa s1sm g1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1sb s1s g1 s1sm VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1sc f4 vcp s1s VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1da s1dm g1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1db s1d g1 s1dm VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp1dc h1d vcp s1d VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs1in h1i rotb g1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1ip h1i ROT g1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1iswn h1i ROT nd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1iswp h1i rotb nd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1dn h1d rotb nd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1dp h1d ROT nd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1dswn h1d ROT g1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1dswp h1d rotb g1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* I_D2 mirror: input, then M3, the sum and the difference
* The input and the copy into f2 trade places with ROT, as in the I_D1 mirror.
xp2ia s2im g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2ib s2i g2 s2im VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2ic h2i vcp s2i VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2ca s2cm g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2cb s2c g2 s2cm VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2cc c vcp s2c VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2sa s2sm g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2sb s2s g2 s2sm VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2sc f4 vcp s2s VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2da s2dm g2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2db s2d g2 s2dm VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xp2dc h2d vcp s2d VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xs2in h2i rotb g2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2ip h2i ROT g2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2iswn h2i ROT f2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2iswp h2i rotb f2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2dn h2d rotb f2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2dp h2d ROT f2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2dswn h2d ROT g2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2dswp h2d rotb g2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* I_D1 copy subtracted at f2, cascoded nfet mirror, diode and sink traded by ROT
xndma sndm nd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xndmb snd nd sndm VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xndc hnd vcn snd VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnsma snsm nd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xnsmb sns nd snsm VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xnsc hns vcn sns VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsndn hnd rotb nd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsndp hnd ROT nd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsndswn hnd ROT f2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsndswp hnd rotb f2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsn hns rotb f2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsp hns ROT f2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsswn hns ROT nd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsnsswp hns rotb nd VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Junction dummy on nd, to leak what the two M2 units leak at f2
xdnd nd VSS nd VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Loop M1 to M6
* M2 and M4 are two units each to lift b and d off ground, and M5 is four
* units so that the loop's size ratio stays one.
xm1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm2a f2 a b VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm2b f2 a b VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm3 c c b VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm4a f4 c d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm4b f4 c d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm5a e e d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm5b e e d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm5c e e d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm5d e e d VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm6 d6 e VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Local feedback at b and d
* Small devices, so that f2 and f4 sit near 0.5 V where the cascodes on them
* stay saturated at every corner.
xmfb b f2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmfd d f4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Loop compensation, 5.5 pF from each feedback gate to its drain
* Both local loops ring against the slow diode nodes c and e without these.
* 1 pF still oscillates, 3 pF settles a rotation within 200 us.
xcb1 f2 b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 f2 b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 f2 b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd1 f4 d sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 f4 d sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 f4 d sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Output cascode
xm6c IOUT vcn d6 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Bias sinks, one unit each for 50 nA
xnbo sbo VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnboc IB_OTA vcn sbo VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnbh sbh VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnbhc IB_CMPH vcn sbh VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnbl sbl VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnblc IB_CMPL vcn sbl VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnbi sbi VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnbic IB_INT vcn sbi VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends thermo_core
