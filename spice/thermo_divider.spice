* thermo_divider: VL = VREFC/2 from two equal res_high_po legs

.subckt thermo_divider VSS VREFC VL

* upper leg
xru1 VREFC U1 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ 95 kOhm, six a leg hold VREFC's load near 0.7 uA
xru2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xru3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xru4 U3 U4 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xru5 U4 U5 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xru6 U5 VL VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1

* lower leg
xrl1 VL L1 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xrl2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xrl3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xrl4 L3 L4 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xrl5 L4 L5 VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1
xrl6 L5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ as xru1

* decoupling
xcdec VL VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, 0.3 us with the 285 kOhm source, absorbs comparator kickback

* wire estimates
cw_vrefc VREFC VSS 5f
cw_vl VL VSS 3f
.ends thermo_divider
