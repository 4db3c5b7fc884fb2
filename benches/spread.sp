* spread: untrimmed pulse-frequency slope at 22 and 32 C, both ROT states, no logic
.include ../spice/thermo_analog.spice
.include lib/pins.sp

.param vdd=1.8
.param reset_hold=5u
.param rot_state=0
* Four periods of the nominal 30.6 kHz, two of them whole at the slowest corner
.param periods=4
.param period_nominal=32.7u
.param stop_time={reset_hold + periods*period_nominal}

vdd vdd 0 {vdd}
xrefs iref vrefc bench_refs
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={vdd}
vrot rot_source 0 {rot_state*vdd}
rrot rot_source rot 1k
vreset reset_source 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd})
rreset reset_source rst_n 1k

xanalog vdd 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
* The synchronizer's first flop loads DIR
xdir_load dir 0 0 vdd vdd dir_buffered sky130_fd_sc_hd__buf_1

.include lib/transient.sp
* 50 ns steps read the frequency up to 0.6% high, which the slope hardly sees
.tran 50n {stop_time}

.control
set wr_singlescale
set wr_vecnames
save v(dir)

* reset brings back the corner's temperature, so each run sets its own after it
alterparam rot_state=0
reset
option temp=22
run
wrdata spread_22_0.txt v(dir)

alterparam rot_state=1
reset
option temp=22
run
wrdata spread_22_1.txt v(dir)

alterparam rot_state=0
reset
option temp=32
run
wrdata spread_32_0.txt v(dir)

alterparam rot_state=1
reset
option temp=32
run
wrdata spread_32_1.txt v(dir)
.endc
.end
