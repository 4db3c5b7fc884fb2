* startup: supply ramp, the minimum reset hold, then the first integrator toggles
.include ../spice/thermo_analog.spice
.include lib/thermo_ctrl_cosim.sp
.include lib/pins.sp

.param vdd=1.8
.param ramp_time=10u
.param reset_hold=500u
.param clock_period=1u
.param step=200n
* The run ends on the period counter, three toggles after release. The
* limit holds eight periods of ss_cold at -20 C for a slow start.
.param periods=8
.param period_cold=48u
.param release_time={ramp_time + reset_hold}
.param stop_time={release_time + periods*period_cold}

* Supply and references come up together. The clock starts 20 us before
* release, because every clock edge costs the run steps, and the logic held in
* reset and the analog part, which the clock does not reach, ignore it.
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
iref 0 iref pwl(0 0 {ramp_time} 100n)
cref iref 0 1p
vref vrefc_source 0 pwl(0 0 {ramp_time} 0.8)
rref vrefc_source vrefc 10k
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={vdd}
xoffset off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 bench_offset code=0 level={vdd}
vclock clock_source 0 pulse(0 {vdd} {release_time-20u} 2n 2n {clock_period/2-2n} {clock_period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release_time} 0 {release_time+10n} {vdd})
rreset reset_source rst_n 1k

xanalog vdd 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
xlogic vdd 0 clk rst_n dir trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 valid rot
+ thermo_ctrl_cosim
xstop dir period_done bench_period_stop level={vdd/2}

.include lib/transient.sp
* This bench reads a time in microseconds, not a trip time, so it runs the
* damped trapezoidal rule at the default tolerances and 200 ns steps.
.options method=trap xmu=0.45 trtol=7 reltol=1e-3
* The operating point at t = 0 has every supply and reference at 0 V
.tran {step} {stop_time}

.control
set wr_singlescale
set wr_vecnames
save v(dir) v(rst_n) v(period_done)
stop when v(period_done) > 0.5
run
wrdata startup.txt v(dir) v(rst_n)
.endc
.end
