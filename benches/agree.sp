* agree: pulse frequency of the converter on transistors at one temperature, no logic
.include ../spice/thermo_analog.spice
.include lib/pins.sp
.include lib/transient.sp

.param trim_code=76
.param reset_hold=2u
.param step=25n

* Each state ends on the period counter. The limit holds 2.5 periods of
* ss_cold at -20 C, the slowest case, so a dead converter fails on too few edges.
.param period_slowest=47u
.csparam tran_step={step}
.csparam limit={reset_hold + 2.5*period_slowest}

vdd vdd 0 {vdd}
xrefs iref vrefc bench_refs
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code={trim_code} level={vdd}
vrot rot_source 0 0
rrot rot_source rot 1k
vreset reset_source 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd})
rreset reset_source rst_n 1k

xanalog vdd 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
* The synchronizer's first flop loads DIR
xdir_load dir 0 0 vdd vdd dir_buffered sky130_fd_sc_hd__buf_1
xstop dir period_done bench_period_stop level={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(dir) v(period_done)
stop when v(period_done) > 0.5
* ROT low only. Without mismatch the two states agreed to 1 Hz on every
* corner and temperature, on the model and on the transistors.
tran $&tran_step $&limit
wrdata agree_0.txt v(dir)
.endc
.end
