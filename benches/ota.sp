* ota: unity-gain loop of the idle-node buffer with its integrator load, at VINT = VL and VINT = VH

.param iout=115n
.param rsource=10k

* supplies and bias sinks
vdd vdd 0 {vdd}
iotal ibotal 0 50n
iintl ibintl 0 50n
iotah ibotah 0 50n
iinth ibinth 0 50n

* I_OUT stand-ins, an ideal reference copied by a cascoded nfet mirror as the core's output
iref vdd nref {iout}
vcasc vcasc 0 0.7
xnrefc nref vcasc nrefb 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnref nrefb nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnoutlc iinl vcasc noutl 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnoutl noutl nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnouthc iinh vcasc nouth 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnouth nouth nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VINT held at each window end through a source resistance
vvl vlsrc 0 0.4
rvl vlsrc vintl {rsource}
vvh vhsrc 0 0.8
rvh vhsrc vinth {rsource}
vref vref 0 0.4

* discharging at VL, charging at VH
vchgl chgl 0 0
vdscl dscl 0 {vdd}
vchgh chgh 0 {vdd}
vdsch dsch 0 0

* loop broken at the inverting input, closed by the inductor for the operating point only
xintl vdd 0 iinl ibintl vintl outl chgl dscl vdd vref thermo_integrator
xotal vdd 0 vintl innl outl ibotal thermo_ota
lbreakl outl innl 1g
cinjl injl innl 1
vinjl injl 0 dc 0 ac 1

xinth vdd 0 iinh ibinth vinth outh chgh dsch vdd vref thermo_integrator
xotah vdd 0 vinth innh outh ibotah thermo_ota
lbreakh outh innh 1g
cinjh injh innh 1
vinjh injh 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* tail device of each OTA at its operating point
op
let vds_vl = @m.xotal.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_vl = @m.xotal.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_vh = @m.xotah.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_vh = @m.xotah.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata ota_tail.txt vds_vl vdsat_vl vds_vh vdsat_vh

* loop gain, positive at low frequency
ac dec 40 1k 1g
let loop_vl = -v(outl)/v(innl)
let loop_vh = -v(outh)/v(innh)
wrdata ota_loop_vl.txt loop_vl
wrdata ota_loop_vh.txt loop_vh
.endc
.end
