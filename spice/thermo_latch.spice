* thermo_latch: SR latch on the comparator outputs, switch drivers and DIR

.subckt thermo_latch VDD VSS SET_N RESET_N RST_N DIR CHG DSC

* Every pfet is L = 0.5 um. At L = 0.15 um one pfet_01v8 leaks 60 nA at ff_hot.

* Q = nand(SET_N, RST_N, QB), reset wins and gives Q = 1
xq1 Q SET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 0.84 um pfet, speed is not needed
xq2 Q RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq1
xq3 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq1
xq4 Q SET_N QA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 0.84 um for the three-high stack
xq5 QA RST_N QC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq4
xq6 QC QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq4

* QB = nand(RESET_N, Q)
xb1 QB RESET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq1
xb2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq1
xb3 QB RESET_N QD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq4
xb4 QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xq4

* switch drivers, DSC = not Q, CHG = Q
xd1 DSC Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives two switch gates and the wire
xd2 DSC Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xd3 CHG DSC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xd1
xd4 CHG DSC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xd2

* DIR buffer to the logic
xo1 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives the DIR stage
xo2 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xo3 DIR QN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ drives the flop D input and the wire to the logic
xo4 DIR QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ half of xo3

* wire estimates
cw_set SET_N VSS 3f
cw_reset RESET_N VSS 3f
cw_rst RST_N VSS 3f
* Q and QB each reach eight gates and drains. With 1 fF on them a 50 ns time
* step let Newton flip the latch to its other state and back in one step.
cw_q Q VSS 5f
cw_qb QB VSS 5f
cw_chg CHG VSS 3f
cw_dsc DSC VSS 3f
cw_dir DIR VSS 5f
.ends thermo_latch
