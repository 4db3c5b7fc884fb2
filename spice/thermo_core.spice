* Translinear PTAT core with rotated gate pair, cascoded mirrors and bias sinks

.subckt thermo_core VDD VSS VG1 VG2 ROT IOUT IB_OTA IB_CMPH IB_CMPL IB_INT

* Sizes: every device that IREF or the loop scales from is a 40/20 nfet
* unit, in weak inversion up to ff_hot and 800 um2 for matching. Mirror
* pfets are 10/20 for matching at 50 nA, cascodes short and wide for
* headroom, switches 0.5 um long to keep them from leaking when hot.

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
xp1i s1i g1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1ic g1 vcp s1i VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1a s1a g1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1ac a vcp s1a VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1s s1s g1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1sc f4 vcp s1s VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1d s1d g1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1dc nd vcp s1d VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* I_D2 mirror: input, then M3, the sum and the difference
xp2i s2i g2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2ic g2 vcp s2i VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2c s2c g2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2cc c vcp s2c VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2s s2s g2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2sc f4 vcp s2s VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2d s2d g2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2dc f2 vcp s2d VDD sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* I_D1 copy subtracted at f2, cascoded nfet mirror
xndm snd nd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xndc nd vcn snd VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnsm sns nd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnsc f2 vcn sns VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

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

* Wire estimates
cw_vg1 VG1 VSS 5f
cw_vg2 VG2 VSS 5f
cw_rot ROT VSS 3f
cw_iout IOUT VSS 10f
cw_ib_ota IB_OTA VSS 10f
cw_ib_cmph IB_CMPH VSS 10f
cw_ib_cmpl IB_CMPL VSS 10f
cw_ib_int IB_INT VSS 10f

.ends thermo_core
