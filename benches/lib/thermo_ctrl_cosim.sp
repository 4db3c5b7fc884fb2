* thermo_ctrl in d_cosim between analog nodes, for benches
*
* Both subcircuits load a Verilator build of rtl/thermo_ctrl_cosim.v (make
* cosim). thermo_ctrl_cosim has the 250-clock window for whole-circuit runs and
* thermo_ctrl_cosim_full the 20,000-clock one. Inputs switch at vdd/2, so the
* deck must define the parameter vdd.
*
* The library path is written out in each model because ngspice lowers the
* case of a path that reaches a .model through a subcircuit parameter.

.subckt thermo_ctrl_cosim VDD VSS CLK RST_N DIR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 VALID ROT

* DIR sees the input of a kit gate, as the synchronizer flop would load it
xdir_load DIR VSS VSS VDD VDD dir_buffered sky130_fd_sc_hd__buf_1

* Wire estimates
cclk_wire CLK VSS 5f
creset_wire RST_N VSS 5f
cdir_wire DIR VSS 10f
crot_wire ROT VSS 20f

* Inputs
ain [CLK RST_N dir_buffered TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11]
+ [d_clk d_reset d_dir d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6
+ d_offset0 d_offset1 d_offset2 d_offset3 d_offset4 d_offset5 d_offset6 d_offset7 d_offset8 d_offset9
+ d_offset10 d_offset11] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* Logic, with both vectors most significant bit first
acosim [d_offset11 d_offset10 d_offset9 d_offset8 d_offset7 d_offset6 d_offset5 d_offset4 d_offset3
+ d_offset2 d_offset1 d_offset0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dir d_reset d_clk]
+ [d_rot d_valid d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0] ctrl_logic
.model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/thermo_ctrl_short.so")

* Outputs
aout [d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10 d_dout11
+ d_dout12 d_valid d_rot]
+ [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 VALID rot_drive] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* The core's ROT switches see a real CMOS edge
xrot_driver rot_drive VSS VSS VDD VDD ROT sky130_fd_sc_hd__buf_2

.ends thermo_ctrl_cosim

.subckt thermo_ctrl_cosim_full VDD VSS CLK RST_N DIR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 VALID ROT

* DIR sees the input of a kit gate, as the synchronizer flop would load it
xdir_load DIR VSS VSS VDD VDD dir_buffered sky130_fd_sc_hd__buf_1

* Wire estimates
cclk_wire CLK VSS 5f
creset_wire RST_N VSS 5f
cdir_wire DIR VSS 10f
crot_wire ROT VSS 20f

* Inputs
ain [CLK RST_N dir_buffered TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11]
+ [d_clk d_reset d_dir d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6
+ d_offset0 d_offset1 d_offset2 d_offset3 d_offset4 d_offset5 d_offset6 d_offset7 d_offset8 d_offset9
+ d_offset10 d_offset11] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* Logic, with both vectors most significant bit first
acosim [d_offset11 d_offset10 d_offset9 d_offset8 d_offset7 d_offset6 d_offset5 d_offset4 d_offset3
+ d_offset2 d_offset1 d_offset0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dir d_reset d_clk]
+ [d_rot d_valid d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0] ctrl_logic
.model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/thermo_ctrl.so")

* Outputs
aout [d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dout10 d_dout11
+ d_dout12 d_valid d_rot]
+ [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 VALID rot_drive] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* The core's ROT switches see a real CMOS edge
xrot_driver rot_drive VSS VSS VDD VDD ROT sky130_fd_sc_hd__buf_2

.ends thermo_ctrl_cosim_full
