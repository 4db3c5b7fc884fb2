* thermo_integrator: steered I_OUT copies into the integrating capacitor

.subckt thermo_integrator VDD VSS IIN IB VINT IDLE CHG DSC RST_N VL

* pfet cascode bias, on the IB pin itself
xpb IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak diode, leaves 0.2 V across the pfet mirrors

* nfet cascode bias
xpbn VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ twice as long as xpb, about 25 nA
xnb VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ regular diode over lvt cascodes, 0.2 V across the sink mirror

* input diode, low-voltage cascode
xp1 PA1 IIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 32 um2 for matching to the copies
xp1c IIN IB PA1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide lvt cascode, small VSG

* source copy
xp2 PA2 IIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xp1
xp2c SRC IB PA2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xp1c

* copy into the sink diode
xp3 PA3 IIN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xp1
xp3c NIN IB PA3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xp1c

* sink diode, low-voltage cascode
xn1c NIN VCN NA1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide lvt cascode, small VGS
xn1 NA1 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 16 um2 for matching to xn2

* sink copy
xn2c SNK VCN NA2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xn1c
xn2 NA2 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xn1

* steering switches
* Both copies always conduct. Each is sent either into VINT or into IDLE,
* which the OTA holds at VINT, so the cascode drains barely move at a toggle.
xsw1 SRC CHG VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, least charge at a toggle
xsw2 SRC DSC IDLE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xsw1
xsw3 SNK DSC VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xsw1
xsw4 SNK CHG IDLE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xsw1

* reset clamp to VL
* The source copy flows into VL through the clamp during reset and lifts it by
* about 30 mV, which the divider restores within a microsecond of the release.
xri RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter, drives one gate
xrip RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L = 0.5 um, a 0.15 um pfet leaks 60 nA at ff_hot
xclamp VINT RST VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, a few pA off at ff_hot

* integrating capacitor
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=47.37 l=47.37 $ 4.52 pF, ss_cold and ff_hot slopes even about 100 Hz/K

* wire estimates
cw_vint VINT VSS 5f
cw_idle IDLE VSS 3f
cw_iin IIN VSS 3f
cw_ib IB VSS 3f
cw_src SRC VSS 1f
cw_snk SNK VSS 1f
cw_chg CHG VSS 2f
cw_dsc DSC VSS 2f
.ends thermo_integrator
