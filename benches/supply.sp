* supply: the whole analog part at both ends of the supply range, side by side
.include ../spice/thermo_analog.spice
.include lib/pins.sp

.param vdd=1.8
.param vdd_low=1.62
.param vdd_high=1.98
.param reset_hold=5u
.param rot_state=0
* Four periods of the nominal 30.6 kHz, two of them whole at the slowest corner
.param periods=4
.param period_nominal=32.7u
.param stop_time={reset_hold + periods*period_nominal}

vlow vdd_low 0 {vdd_low}
vhigh vdd_high 0 {vdd_high}
xrefs_low iref_low vrefc_low bench_refs
xrefs_high iref_high vrefc_high bench_refs
xtrim_low trim_low0 trim_low1 trim_low2 trim_low3 trim_low4 trim_low5 trim_low6 bench_trim code=76 level={vdd_low}
xtrim_high trim_high0 trim_high1 trim_high2 trim_high3 trim_high4 trim_high5 trim_high6 bench_trim code=76 level={vdd_high}

* ROT and reset as the logic drives them, through real source impedances
vrot_low rot_source_low 0 {rot_state*vdd_low}
rrot_low rot_source_low rot_low 1k
vrot_high rot_source_high 0 {rot_state*vdd_high}
rrot_high rot_source_high rot_high 1k
vreset_low reset_source_low 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd_low})
rreset_low reset_source_low rst_n_low 1k
vreset_high reset_source_high 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd_high})
rreset_high reset_source_high rst_n_high 1k

xanalog_low vdd_low 0 iref_low vrefc_low rst_n_low rot_low
+ trim_low0 trim_low1 trim_low2 trim_low3 trim_low4 trim_low5 trim_low6 dir_low thermo_analog
xanalog_high vdd_high 0 iref_high vrefc_high rst_n_high rot_high
+ trim_high0 trim_high1 trim_high2 trim_high3 trim_high4 trim_high5 trim_high6 dir_high thermo_analog

* The synchronizer's first flop loads DIR
xload_low dir_low 0 0 vdd_low vdd_low dir_low_buffered sky130_fd_sc_hd__buf_1
xload_high dir_high 0 0 vdd_high vdd_high dir_high_buffered sky130_fd_sc_hd__buf_1

* 1 C is 0.27% at 100 C. With 20 ns steps and reltol = 1e-4 the shift reads
* 0.62 C at tt against 0.61 C with 10 ns steps; default reltol read 0.36 C.
.include lib/transient.sp
.options reltol=1e-4
.tran 20n {stop_time}

.control
set wr_singlescale
set wr_vecnames
save v(dir_low) v(dir_high)

alterparam rot_state=0
reset
run
wrdata supply_0.txt v(dir_low) v(dir_high)

alterparam rot_state=1
reset
run
wrdata supply_1.txt v(dir_low) v(dir_high)
.endc
.end
