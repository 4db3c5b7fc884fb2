* thermo_comparator_vh: pulls OUT_N low once VINT rises above VH

.subckt thermo_comparator_vh VDD VSS VINT VH IB OUT_N

* bias from IB
xpd IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reference for every copy
xpb NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 20 nA into the nfet diode
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nfet reference for the tail and the OUT2 sink
xnt TAIL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 320 nA

* first stage
xm1 MIR VH TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short for little capacitance, lvt for tail headroom
xm2 OUT1 VINT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xm1
xp3 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ L = 2 um for gain at the trip
xp4 OUT1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xp3

* level turn
* OUT1 swings down from VDD, so a narrow copy of the mirror (P5) against an nfet
* sink turns it into a rising OUT2 that is referred to VSS, with the trip near balance.
xp5 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ W is 0.21 of xp3
xnpd OUT2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 50 nA, a little above xp5 at balance

* output
xn6 OUT_N OUT2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small, OUT2 drives it hard
xpu OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 20 nA pull-up

* positive feedback
* The feedback current must stay below the OUT2 sink (long source here), otherwise
* the stage holds itself tripped and never releases.
xpfs FB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weaker than xnpd
xpfb OUT2 OUT_N FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long against leakage into OUT2

* wire estimates
cw_vint VINT VSS 2f
cw_vh VH VSS 2f
cw_ib IB VSS 3f
cw_out1 OUT1 VSS 1f
cw_out2 OUT2 VSS 1f
cw_outn OUT_N VSS 3f
.ends thermo_comparator_vh
