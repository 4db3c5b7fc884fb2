* whole: conversion on transistors, thermo_ctrl in d_cosim over a short window
.include ../spice/thermo_analog.spice
.include lib/thermo_ctrl_cosim.sp
.include lib/pins.sp

.param vdd=1.8
.param reset_hold=20u
.param clock_period=1u
.param step=25n
.param window_cycles=250
* Reset, the trim restart three clocks after release, one unreported window,
* one reported window, the report 15 clocks later and two clocks to read it
.param stop_time={reset_hold + (2*window_cycles + 20)*clock_period}

vdd vdd 0 {vdd}
xrefs iref vrefc bench_refs
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={vdd}
* D is count - OFFSET, and the counts at the corners lie from 11 to 24, so
* 20 makes DOUT change sign over the corners and leaves a dropped or added
* offset far outside the row's +-1 count
xoffset off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 bench_offset code=20 level={vdd}

* Clock and reset through real source impedances
vclock clock_source 0 pulse(0 {vdd} {clock_period/2} 2n 2n {clock_period/2-2n} {clock_period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_hold} 0 {reset_hold+10n} {vdd})
rreset reset_source rst_n 1k

xanalog vdd 0 iref vrefc rst_n rot trim0 trim1 trim2 trim3 trim4 trim5 trim6 dir thermo_analog
xlogic vdd 0 clk rst_n dir trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 valid rot
+ thermo_ctrl_cosim

.include lib/transient.sp
* This bench counts DIR edges and reads no trip time, so it runs the damped
* trapezoidal rule at the default tolerances, which took 60% of the CPU time
* of the Gear settings. 200 ns steps saved little and read the frequency high.
.options method=trap xmu=0.45 trtol=7 reltol=1e-3
.tran {step} {stop_time}

.control
set wr_singlescale
set wr_vecnames
* ROT is read at the core's own inverter, not at the logic's output
save v(dir) v(valid) v(xanalog.xcore.rotb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(off0) v(off1) v(off2) v(off3)
+ v(off4) v(off5) v(off6) v(off7) v(off8) v(off9) v(off10) v(off11)
run
wrdata whole.txt v(dir) v(valid) v(xanalog.xcore.rotb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(off0) v(off1) v(off2)
+ v(off3) v(off4) v(off5) v(off6) v(off7) v(off8) v(off9) v(off10) v(off11)
.endc
.end
