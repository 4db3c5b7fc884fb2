* thermo_comparator_vh: pulls OUT_N low once VINT rises above VH, chopped by ROT

.subckt thermo_comparator_vh VDD VSS VINT VH IB ROT OUT_N

* ROT complement
xrotp ROTB ROT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L = 0.5 um, a 0.15 um pfet leaks tens of nA when hot
xrotn ROTB ROT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Bias from IB, 12.5 nA a unit
xpd0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd3 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Tail, 25 units for 310 nA
xnt0 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt6 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt7 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt8 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt9 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt10 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt11 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt12 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt13 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt14 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt15 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt16 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt17 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt18 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt19 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt20 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt21 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt22 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt23 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnt24 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Input chopper, VINT on side B while ROT is low
* lvt devices, because a regular nfet has little overdrive at 0.8 V and 1.62 V.
xia_n GA ROTB VH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xia_p GA ROT VH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xib_n GB ROTB VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xib_p GB ROT VINT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xja_n GA ROT VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xja_p GA ROTB VINT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xjb_n GB ROT VH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xjb_p GB ROTB VH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Input pair
xma DA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short for little capacitance, lvt for tail headroom
xmb DB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Load, four units a side
xla0 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla1 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla2 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla3 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb0 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb1 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb2 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb3 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Drain chopper, diode at A and output at B while ROT is low
xga_n G ROTB DA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xga_p G ROT DA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgb_n G ROT DB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgb_p G ROTB DB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xob_n OUT1 ROTB DB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xob_p OUT1 ROT DB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoa_n OUT1 ROT DA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoa_p OUT1 ROTB DA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Second stage
* P5 copies one load unit from OUT1 and P6 one from G, and N8 returns P6's
* current to OUT2, so OUT2 rises where OUT1 falls through G.
xp5 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one load unit
xp6 N7 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one load unit, up to 100 nA while VINT is far below VH
xn7 N7 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn8 OUT2 N7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Output, pulled down through an nfet so the trip does not follow VDD
xn9 OUT_N OUT2 NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpu OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small, so that its drain swing does not kick IB

* Positive feedback
* The feedback source must stay below what N8 sinks, or the stage holds
* itself tripped.
xpfs FB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 to 3 nA
xpfb OUT2 OUT_N FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long enough not to leak into OUT2 when hot

* Blanking after each ROT edge
* Exchanging the drains puts the old diode node on OUT1, right at the trip,
* so the output's pull-down is opened for about a microsecond while the
* first stage settles. Each edge starts a ramp of some 20 nA on its own
* capacitor, and the path closes again once the ramp passes an nfet threshold.
xbs1 RS1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small like xpu
xbw1 D1 ROTB RS1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbr1 D1 ROTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbc1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbs2 RS2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbw2 D2 ROT RS2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbr2 D2 ROT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbc2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbe1 NS ROT NE1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe2 NE1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe3 NS ROTB NE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbe4 NE2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Wire estimates
cw_vint VINT VSS 2f
cw_vh VH VSS 2f
cw_ib IB VSS 3f
cw_rot ROT VSS 2f
cw_out1 OUT1 VSS 1f
cw_out2 OUT2 VSS 1f
cw_outn OUT_N VSS 3f
.ends thermo_comparator_vh
