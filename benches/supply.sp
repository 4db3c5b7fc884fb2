* supply: the whole analog part at 1.62 and 1.98 V, and its slope from 5 C either side of the corner
.include ../spice/thermo_analog.spice
.include lib/pins.sp
.include lib/transient.sp

* The corner's own supply is not used: each half of the run sets its own.
.param vdd=1.8
.param supply=1.62
.param reset_hold=2u
.param step=12.5n
* The figure is a 0.3% change of frequency, and at 25 ns steps the latch
* still flipped one step early in some ff_hot runs, which moved it by 0.3 C.

* Each point ends on the period counter. The limit holds 2.5 periods of
* ss_cold at -25 C, the slowest point.
.param period_cold=50u
.csparam tran_step={step}
.csparam limit={reset_hold + 2.5*period_cold}

vsupply supply 0 {supply}
xrefs iref vrefc bench_refs
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={supply}

* ROT and reset as the logic drives them, through real source impedances
vrot rot_source 0 0
rrot rot_source rot 1k
vreset reset_source 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {supply})
rreset reset_source rst_n 1k

xanalog supply 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
* The synchronizer's first flop loads DIR
xdir_load dir 0 0 supply supply dir_buffered sky130_fd_sc_hd__buf_1
xstop dir period_done bench_period_stop level={supply/2}

* The corner's temperature, for the control block
btemperature corner_temperature 0 v={temper}

.control
set wr_singlescale
set wr_vecnames
save v(dir) v(period_done) v(corner_temperature)
stop when v(period_done) > 0.5

* 1.62 V at the corner's temperature
tran $&tran_step $&limit
wrdata supply_low_0.txt v(dir)
alter vrot dc = 1.62
tran $&tran_step $&limit
wrdata supply_low_1.txt v(dir)

* Shell variables, because vectors stay behind in the plot that made them
let minus_vector = v(corner_temperature)[0] - 5
let plus_vector = v(corner_temperature)[0] + 5
set minus = "$&minus_vector"
set plus = "$&plus_vector"

* 1.98 V, after a reset that brings back the corner's temperature
alterparam supply=1.98
reset
alter vrot dc = 1.98
tran $&tran_step $&limit
wrdata supply_high_1.txt v(dir)
alter vrot dc = 0
tran $&tran_step $&limit
wrdata supply_high_0.txt v(dir)

* The slope df/dT, from 5 C either side
option temp=$plus
tran $&tran_step $&limit
wrdata supply_high_plus_0.txt v(dir)
option temp=$minus
tran $&tran_step $&limit
wrdata supply_high_minus_0.txt v(dir)
.endc
.end
