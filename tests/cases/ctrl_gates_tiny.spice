* tiny_gates: tiny synthesized onto sky130_fd_sc_hd, cells 3, flops 1

.subckt tiny_gates VPWR VGND CLK RST_N A Y0 Y1

x1 CLK a_n RST_N VGND VGND VPWR VPWR Y0 sky130_fd_sc_hd__dfrtp_1
x2 A VGND VGND VPWR VPWR a_n sky130_fd_sc_hd__inv_1
x3 a_n VGND VGND VPWR VPWR Y1 sky130_fd_sc_hd__buf_1

* Wire estimates, 1 fF a net and 1 fF a sink
cwire1 A VGND 2f
cwire2 CLK VGND 2f
cwire3 RST_N VGND 2f
cwire4 Y0 VGND 1f
cwire5 Y1 VGND 1f
cwire6 a_n VGND 3f
.ends tiny_gates
