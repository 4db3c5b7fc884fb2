* comparator_trip: trip points of both chopped comparators on slow ramps, as built and with a planted offset

.param vdd=1.8
.param vlow=1.62
.param vhigh=1.98
* largest time step, halved to show that the trip points have settled
.param step_max=20n
.param stop_time=20u
* latches and ramps released at 1.5 us
.param release=1.5u
* slow ramp for the trip points, 0.27 mV/us across +-2.5 mV
.param trip_span=2.5m
* wider ramp for the planted offset and its reference pair, 1.6 mV/us
.param planted_span=15m

* Supplies
vddlo vdd_lo 0 {vlow}
vddhi vdd_hi 0 {vhigh}

* References
* VREFC through its source resistance and VL from the divider, one pair for
* the trip points and one for the planted offset
vrefsrc vrefsrc 0 0.8
rrefb vrefsrc vh_b 1k
rrefd vrefsrc vh_d 1k
xdivb 0 vh_b vl_b thermo_divider
xdivd 0 vh_d vl_d thermo_divider

* Bias sinks of the comparators
.subckt bench_sink n
i n 0 50n
.ends

* Latch reset until the release
vrstlo rstlo 0 pwl(0 0 {release} 0 {release+5n} {vlow})
rrstlo rstlo rst_lo 1k
vrsthi rsthi 0 pwl(0 0 {release} 0 {release+5n} {vhigh})
rrsthi rsthi rst_hi 1k

* ROT levels, each through 1 kOhm
vrot1lo rot1lo_source 0 {vlow}
rrot1lo rot1lo_source rot1_lo 1k
vrot1hi rot1hi_source 0 {vhigh}
rrot1hi rot1hi_source rot1_hi 1k

* Slow ramps
* ramp is the input's distance past the threshold, so the trip offset is
* ramp at the trip, positive when late
vslow ramp 0 pwl(0 {-trip_span} {release} {-trip_span} {stop_time} {trip_span})
bslowh slow_h_source 0 v=v(vh_b)+v(ramp)
rslowh slow_h_source slow_h 10k
cslowh slow_h 0 5p
bslowl slow_l_source 0 v=v(vl_b)-v(ramp)
rslowl slow_l_source slow_l 10k
cslowl slow_l 0 5p
vwide wide 0 pwl(0 {-planted_span} {release} {-planted_span} {stop_time} {planted_span})
bwideh wide_h_source 0 v=v(vh_d)+v(wide)
rwideh wide_h_source wide_h 10k
cwideh wide_h 0 5p
bwidel wide_l_source 0 v=v(vl_d)-v(wide)
rwidel wide_l_source wide_l 10k
cwidel wide_l 0 5p

* Trip points: each comparator in each ROT state at each supply
xbch0 icah0 bench_sink
xbcl0 ical0 bench_sink
xbch1 icah1 bench_sink
xbcl1 ical1 bench_sink
xbdh0 icbh0 bench_sink
xbdl0 icbl0 bench_sink
xbdh1 icbh1 bench_sink
xbdl1 icbl1 bench_sink
xth_lo0 vdd_lo 0 slow_h vh_b icah0 0 th_lo0 thermo_comparator_vh
xtl_lo0 vdd_lo 0 slow_l vl_b ical0 0 tl_lo0 thermo_comparator_vl
xtq_lo0 vdd_lo 0 tl_lo0 th_lo0 rst_lo dir_tlo0 chg_tlo0 dsc_tlo0 thermo_latch
xth_lo1 vdd_lo 0 slow_h vh_b icah1 rot1_lo th_lo1 thermo_comparator_vh
xtl_lo1 vdd_lo 0 slow_l vl_b ical1 rot1_lo tl_lo1 thermo_comparator_vl
xtq_lo1 vdd_lo 0 tl_lo1 th_lo1 rst_lo dir_tlo1 chg_tlo1 dsc_tlo1 thermo_latch
xth_hi0 vdd_hi 0 slow_h vh_b icbh0 0 th_hi0 thermo_comparator_vh
xtl_hi0 vdd_hi 0 slow_l vl_b icbl0 0 tl_hi0 thermo_comparator_vl
xtq_hi0 vdd_hi 0 tl_hi0 th_hi0 rst_hi dir_thi0 chg_thi0 dsc_thi0 thermo_latch
xth_hi1 vdd_hi 0 slow_h vh_b icbh1 rot1_hi th_hi1 thermo_comparator_vh
xtl_hi1 vdd_hi 0 slow_l vl_b icbl1 rot1_hi tl_hi1 thermo_comparator_vl
xtq_hi1 vdd_hi 0 tl_hi1 th_hi1 rst_hi dir_thi1 chg_thi1 dsc_thi1 thermo_latch

* Planted offset
* On the wide ramp at 1.62 V, a reference pair as built and a pair whose
* VINT-side input device in ROT state 0 is made 10 mV harder to turn on, as
* a 10 mV source in series with its gate would (see the control section)
xbrh0 irah0 bench_sink
xbrl0 iral0 bench_sink
xbrh1 irah1 bench_sink
xbrl1 iral1 bench_sink
xrh0 vdd_lo 0 wide_h vh_d irah0 0 rh0 thermo_comparator_vh
xrl0 vdd_lo 0 wide_l vl_d iral0 0 rl0 thermo_comparator_vl
xrq0 vdd_lo 0 rl0 rh0 rst_lo dir_r0 chg_r0 dsc_r0 thermo_latch
xrh1 vdd_lo 0 wide_h vh_d irah1 rot1_lo rh1 thermo_comparator_vh
xrl1 vdd_lo 0 wide_l vl_d iral1 rot1_lo rl1 thermo_comparator_vl
xrq1 vdd_lo 0 rl1 rh1 rst_lo dir_r1 chg_r1 dsc_r1 thermo_latch
xbph0 ipah0 bench_sink
xbpl0 ipal0 bench_sink
xbph1 ipah1 bench_sink
xbpl1 ipal1 bench_sink
xph0 vdd_lo 0 wide_h vh_d ipah0 0 ph0 thermo_comparator_vh
xpl0 vdd_lo 0 wide_l vl_d ipal0 0 pl0 thermo_comparator_vl
xpq0 vdd_lo 0 pl0 ph0 rst_lo dir_p0 chg_p0 dsc_p0 thermo_latch
xph1 vdd_lo 0 wide_h vh_d ipah1 rot1_lo ph1 thermo_comparator_vh
xpl1 vdd_lo 0 wide_l vl_d ipal1 rot1_lo pl1 thermo_comparator_vl
xpq1 vdd_lo 0 pl1 ph1 rst_lo dir_p1 chg_p1 dsc_p1 thermo_latch

* Latch loads, the integrator switch gates and the synchronizer D input
.subckt bench_latch_load chg dsc dir
cchg chg 0 2f
cdsc dsc 0 2f
cdir dir 0 2f
.ends
xld5 chg_tlo0 dsc_tlo0 dir_tlo0 bench_latch_load
xld6 chg_tlo1 dsc_tlo1 dir_tlo1 bench_latch_load
xld7 chg_thi0 dsc_thi0 dir_thi0 bench_latch_load
xld8 chg_thi1 dsc_thi1 dir_thi1 bench_latch_load
xld9 chg_p0 dsc_p0 dir_p0 bench_latch_load
xld10 chg_p1 dsc_p1 dir_p1 bench_latch_load
xld11 chg_r0 dsc_r0 dir_r0 bench_latch_load
xld12 chg_r1 dsc_r1 dir_r1 bench_latch_load

* Gear integration with trtol = 1 and reltol = 1e-4, as in the converter's
* benches, but on the Sparse 1.3 solver. With KLU the time step of these
* decks fell below a nanosecond and stayed there (see the note "Comparator
* benches did not finish at ss_cold").
.options sparse method=gear trtol=1 reltol=1e-4
.tran 1n {stop_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames

* planted offset on the input device that takes VINT in ROT state 0
let nominal = @m.xph0.xmb.msky130_fd_pr__nfet_01v8_lvt[delvto]
alter @m.xph0.xmb.msky130_fd_pr__nfet_01v8_lvt[delvto] = nominal + 0.01
let nominal = @m.xph1.xmb.msky130_fd_pr__nfet_01v8_lvt[delvto]
alter @m.xph1.xmb.msky130_fd_pr__nfet_01v8_lvt[delvto] = nominal + 0.01
let nominal = @m.xpl0.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xpl0.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto] = nominal + 0.01
let nominal = @m.xpl1.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xpl1.xmb.msky130_fd_pr__pfet_01v8_lvt[delvto] = nominal + 0.01

save v(vdd_lo) v(vdd_hi) v(ramp) v(wide)
+ v(th_lo0) v(th_lo1) v(th_hi0) v(th_hi1) v(tl_lo0) v(tl_lo1) v(tl_hi0) v(tl_hi1)
+ v(rh0) v(rh1) v(rl0) v(rl1) v(ph0) v(ph1) v(pl0) v(pl1)
run

let supply_lo = v(vdd_lo)
let supply_hi = v(vdd_hi)
wrdata comparator_trip.txt v(ramp) supply_lo supply_hi v(th_lo0) v(th_lo1) v(th_hi0) v(th_hi1)
+ v(tl_lo0) v(tl_lo1) v(tl_hi0) v(tl_hi1)
wrdata comparator_planted.txt v(wide) supply_lo v(rh0) v(rh1) v(rl0) v(rl1) v(ph0) v(ph1) v(pl0) v(pl1)
.endc
.end
