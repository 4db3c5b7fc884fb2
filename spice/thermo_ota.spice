* thermo_ota: unity-gain buffer that holds the idle node at VINT

.subckt thermo_ota VDD VSS INP INN OUT IB

* tail, eight unit copies of the IB diode
* 400 nA is 1.5 times the largest I_OUT (ff_hot, top trim code), so the OTA can
* source or sink the whole idle copy. One wide device gave only 5.7 times.
xpd IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit device, lvt keeps IB high
xpt1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt7 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd
xpt8 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xpd

* input pair
* lvt, with the well on TAIL, because a pfet_01v8 pair cuts the tail off below VH at 1.62 V.
xm1 MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion for gm, L = 4 um for gain
xm2 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xm1

* mirror load
xm3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for output resistance, loop gain above 45
xm4 OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xm3

* compensation
xcc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, unity gain near 0.8 MHz for 67 deg or more

* wire estimates
cw_tail TAIL VSS 1f
cw_mir MIR VSS 1f
cw_out OUT VSS 3f
cw_ib IB VSS 3f
.ends thermo_ota
