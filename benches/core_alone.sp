* core_alone: I_OUT of the core from -20 to 100 C, fed by a fixed resistor, both rotation states

.csparam vddc={vdd}

* Supply, and IREF through 70 kOhm from VG2 to VG1 (the drawn ladder's code 76
* at 27 C). The bench resistor has no temperature coefficient, so the
* nonlinearity left is the core's own.
vsup vdd 0 {vdd}
iref 0 vg2 100n
rbench vg2 vg1 70k

* Rotation through 1 kOhm
vrot rots 0 0
rrot rots rot 1k

xcore vdd 0 vg1 vg2 rot iout ib_ota ib_cmph ib_cmpl ib_int thermo_core

* Converter inputs, one pfet diode each, IOUT through an ammeter
xliout lout lout vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
vmout lout iout 0
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmph ib_cmph ib_cmph vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmpl ib_cmpl ib_cmpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlint ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Solver settings
.option klu reltol=1e-6
.include lib/core_nodeset.sp

.control
set wr_singlescale
set appendwrite

* Both rotation states, each a sweep over temperature
dc temp -20 100 5
let temperature = "temp-sweep"
let rotation = 0 * temperature
wrdata core.txt temperature rotation i(vmout)
alter vrot dc = $&vddc
dc temp -20 100 5
let temperature = "temp-sweep"
let rotation = 0 * temperature + 1
wrdata core.txt temperature rotation i(vmout)
.endc

.end
