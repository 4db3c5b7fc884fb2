* tiny_gates: tiny synthesized onto sky130_fd_sc_hd, cells 5, flops 0

.subckt tiny_gates VPWR VGND CLK A0 A1 Y0 Y1

x1 A0 VGND VGND VPWR VPWR net7 sky130_fd_sc_hd__inv_1
x2 net7 A1 VGND VGND VPWR VPWR Y0 sky130_fd_sc_hd__nand2_1
x3 net7 VGND VGND VPWR VPWR Y1 sky130_fd_sc_hd__buf_1
x4 VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_3
x5 CLK VGND VGND VPWR VPWR open1 sky130_fd_sc_hd__clkinvlp_4

* Wire estimates, 1 fF a net and 1 fF a sink
cwire1 A0 VGND 2f
cwire2 A1 VGND 2f
cwire3 CLK VGND 2f
cwire4 Y0 VGND 1f
cwire5 Y1 VGND 1f
cwire6 net7 VGND 3f
.ends tiny_gates
