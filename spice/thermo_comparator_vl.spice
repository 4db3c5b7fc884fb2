* thermo_comparator_vl: pulls OUT_N low once VINT falls below VL, chopped by ROT

.subckt thermo_comparator_vl VDD VSS VINT VL IB ROT OUT_N

* ROT complement
xrotp ROTB ROT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 0.5 um, a 0.15 um pfet leaks tens of nA when hot
xrotn ROTB ROT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Bias from IB, 25 nA a unit
xpd1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Tail, seventeen units for 425 nA
xpt0 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt7 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt8 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt9 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt10 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt11 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt12 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt13 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt14 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt15 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt16 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Input chopper, VINT on side B while ROT is low
xia_n GA ROTB VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so it leaks little into the divider
xia_p GA ROT VL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xib_n GB ROTB VINT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xib_p GB ROT VINT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xja_n GA ROT VINT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xja_p GA ROTB VINT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xjb_n GB ROT VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xjb_p GB ROTB VL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Input pair
xma DA GA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short for little capacitance, lvt to reach 0.4 V
xmb DB GB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Load, four units a side
* Short units keep the first stage's gain near 25, which is about the fastest
* on a ramp; the second stage copies one unit.
xla0 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla1 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla2 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla3 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb0 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb1 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb2 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb3 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Drain chopper, diode at A and output at B while ROT is low
xga_n G ROTB DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, on the fast nodes
xga_p G ROT DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgb_n G ROT DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgb_p G ROTB DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xob_n OUT1 ROTB DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xob_p OUT1 ROT DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoa_n OUT1 ROT DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoa_p OUT1 ROTB DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Second stage
* N5 copies one load unit from OUT1 and N6 one from G, so the two meet where
* OUT1 crosses G. The 3:4 mirror between them moves the trip about 10 mV
* ahead of that point on OUT1, which saves some 25 ns at ss_cold and costs
* under 1.5 mV of early trip at ff_hot.
xn5 N5D OUT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one load unit
xn5c P9 TAIL N5D VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds N5's drain near G's level
xp9a P9 P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp9b P9 P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp9c P9 P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp10a P10D P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp10b P10D P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp10c P10D P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp10d P10D P9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp10k OUT2 IB P10D VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ without it DIBL doubled the copy at ff_hot
xn6 OUT2 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one load unit, carries nothing while OUT2 rests at VSS

* Output, pulled down through an nfet so the trip does not follow VDD
xn7c OUT_N TAIL N7D VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ holds xn7's drain at the same level at either supply
xn7 N7D OUT2 NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ DIBL moved its threshold, and the delay, with VDD
xpu OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, so that its drain swing does not kick IB

* Positive feedback
* The feedback source must stay below what N6 sinks, or the stage holds
* itself tripped.
xpfs FB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 to 3 nA
xpfb OUT2 OUT_N FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long enough not to leak into OUT2 when hot

* Blanking after each ROT edge
* Exchanging the drains puts the old diode node on OUT1, right at the trip,
* so the output's pull-down is opened for about a microsecond while the
* first stage settles. Each edge starts a ramp of some 40 nA on its own
* capacitor, and the path closes again once the ramp passes an nfet threshold.
xbs1 RS1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small like xpu
xbw1 D1 ROTB RS1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbr1 D1 ROTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbc1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbs2 RS2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbw2 D2 ROT RS2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbr2 D2 ROT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbc2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbe1 NS ROT NE1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe2 NE1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe3 NS ROTB NE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe4 NE2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Wire estimates
cw_vint VINT VSS 2f
cw_vl VL VSS 2f
cw_ib IB VSS 3f
cw_rot ROT VSS 2f
cw_out1 OUT1 VSS 1f
cw_out2 OUT2 VSS 1f
cw_outn OUT_N VSS 3f
.ends thermo_comparator_vl
