* thermo_comparator_vl: pulls OUT_N low once VINT falls below VL

.subckt thermo_comparator_vl VDD VSS VINT VL IB OUT_N

* bias from IB
xpd IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reference for the tail and both pull-ups
xpt TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=4 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ about 330 nA, its gm sets the delay on a 24 mV/us ramp

* first stage
xm1 MIR VL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short for little capacitance, lvt to reach 0.4 V
xm2 OUT1 VINT TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xm1
xm3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt keeps the balance level of OUT1 low
xm4 OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xm3

* second stage
* M5 is a narrow copy of the mirror device and the pull-up matches what it carries
* at balance, so the trip sits at the first stage's balance point and tracks
* process and temperature.
* The cascode gate on TAIL keeps the OUT_N swing from coupling back into OUT1.
xm5 N5D OUT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ W is 0.21 of xm3, 21 nA at balance
xm5c OUT_N TAIL N5D VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small cascode
xpu OUT_N IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 20 nA

* positive feedback
* A small current into OUT1 once OUT_N is a threshold below VDD finishes the
* edge quickly, so the delay does not depend on where VDD/2 lies.
xpfs FB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 20 nA, far below what xm4 sinks
xpfb OUT1 OUT_N FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ lvt so it turns on 0.4 V below VDD

* wire estimates
cw_vint VINT VSS 2f
cw_vl VL VSS 2f
cw_ib IB VSS 3f
cw_out1 OUT1 VSS 1f
cw_outn OUT_N VSS 3f
.ends thermo_comparator_vl
