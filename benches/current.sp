* current: supply current of the whole circuit, logic as kit cells clocked at 1 MHz
.include ../spice/thermo_analog.spice
* The logic as the stock flow routed it, as kit cells with estimated wire loads
.include ../build/routed/thermo_ctrl_gates.spice
.include lib/pins.sp
.include lib/transient.sp
* Every clock edge costs some 40 steps across the flops, which sets this
* bench's run time. It reads a mean current, not a trip time, so it keeps the
* trapezoidal rule, and the clock's 100 ps edges let the kit's flops latch
* correctly there. Most steps end on the Newton iterations of devices carrying
* picoamperes, so the absolute tolerances are relaxed to 100 pA, 10 uV and
* 0.1 fC, far below the logic's switching currents and charges: that halved
* the run time and moved the mean current by less than 0.1%, while a larger
* reltol moved it by 3.6%. The post-script checks that the logic counted.
.options method=trap xmu=0.45 trtol=7 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
.param vdd=1.8
.param reset_hold=2u
.param clock_period=1u
.param clock_edge=100p
.param step=200n

* The analog part runs from the operating point through reset and its first
* ramp with the clock stopped, and the clock starts a few clocks before the
* first DIR toggle, past the trim restart three clocks in. The current is
* averaged over the first whole DIR period, about 32 clocks, that starts at
* least four clocks after the clock's first rising edge, and the run ends on
* the counter right after it. The limit holds 2.5 periods.
.param clock_start=11.5u
.param period_nominal=33u
.param stop_time={reset_hold + 2.5*period_nominal}

* Only the macro's supply is measured; references and words come from their own sources
vdd vdd 0 {vdd}
xrefs iref vrefc bench_refs
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={vdd}
xoffset off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 bench_offset code=1093 level={vdd}
vclock clock_source 0 pulse(0 {vdd} {clock_start} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd})
rreset reset_source rst_n 1k

xanalog vdd 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
xlogic vdd 0 clk rst_n dir trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 valid rot
+ thermo_ctrl_gates
xstop dir period_done bench_period_stop level={vdd/2}

* DOUT and VALID drive the chip's register inputs
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdout8 dout8 0 5f
cdout9 dout9 0 5f
cdout10 dout10 0 5f
cdout11 dout11 0 5f
cdout12 dout12 0 5f
cvalid valid 0 5f

.tran {step} {stop_time}

.control
set wr_singlescale
set wr_vecnames
* The logic's window counter and DIR count, which the post-script checks
save v(dir) i(vdd) v(period_done) v(clk)
+ v(xlogic.cycle_0) v(xlogic.cycle_1) v(xlogic.cycle_2) v(xlogic.cycle_3) v(xlogic.cycle_4)
+ v(xlogic.cycle_5) v(xlogic.cycle_6) v(xlogic.cycle_7) v(xlogic.cycle_8) v(xlogic.cycle_9)
+ v(xlogic.cycle_10) v(xlogic.cycle_11) v(xlogic.cycle_12) v(xlogic.cycle_13) v(xlogic.cycle_14)
+ v(xlogic.count_0) v(xlogic.count_1) v(xlogic.count_2) v(xlogic.count_3) v(xlogic.count_4)
+ v(xlogic.count_5) v(xlogic.count_6) v(xlogic.count_7) v(xlogic.count_8) v(xlogic.count_9)
+ v(xlogic.count_10) v(xlogic.count_11)
stop when v(period_done) > 0.5
run
wrdata current.txt v(dir) i(vdd) v(clk)
+ v(xlogic.cycle_0) v(xlogic.cycle_1) v(xlogic.cycle_2) v(xlogic.cycle_3) v(xlogic.cycle_4)
+ v(xlogic.cycle_5) v(xlogic.cycle_6) v(xlogic.cycle_7) v(xlogic.cycle_8) v(xlogic.cycle_9)
+ v(xlogic.cycle_10) v(xlogic.cycle_11) v(xlogic.cycle_12) v(xlogic.cycle_13) v(xlogic.cycle_14)
+ v(xlogic.count_0) v(xlogic.count_1) v(xlogic.count_2) v(xlogic.count_3) v(xlogic.count_4)
+ v(xlogic.count_5) v(xlogic.count_6) v(xlogic.count_7) v(xlogic.count_8) v(xlogic.count_9)
+ v(xlogic.count_10) v(xlogic.count_11)
.endc
.end
