* comparator: delays of both chopped comparators with the latch, on the corner's own integrator ramps, at 1.62 V and 1.98 V
.include lib/pins.sp
.include lib/core_nodeset.sp

.param vdd=1.8
.param vlow=1.62
.param vhigh=1.98
* largest time step, halved to show that the delays have settled
.param step_max=20n
* the last trips come at about 5.2 us, at ss_cold
.param stop_time=8u
* latches and ramps released at 1.5 us
.param release=1.5u

* Supplies
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vlow}
vddhi vdd_hi 0 {vhigh}

* References, VREFC through its source resistance and VL from the divider
iref 0 iref 100n
cref iref 0 1p
vrefsrc vrefsrc 0 0.8
rrefa vrefsrc vh_a 1k
xdiva 0 vh_a vl_a thermo_divider

* Core at code 76, unrotated
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 bench_trim code=76 level={vdd}
vcrot core_rot_source 0 0
rcrot core_rot_source core_rot 1k
xladder iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91
+ t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 vg1 0
+ thermo_ladder
xtapmux vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102
+ t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121
+ t122 t123 t124 t125 t126 t127 vg2 thermo_tapmux
xcore vdd 0 vg1 vg2 core_rot iout ib_ota ib_cmph ib_cmpl ib_int thermo_core

* The core's bias sinks end in pfet diodes, as in the blocks they feed. The
* comparators here take their own 50 nA sinks, so that their figures do not
* depend on the core's bias.
xotaload ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmphload ib_cmph ib_cmph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmplload ib_cmpl ib_cmpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Corner's own ramps
* The integrator's source copy charges VINT through VH, and its sink copy
* discharges IDLE, here on a capacitor of the same size, through VL. Until
* the release a switch holds VINT 60 mV below VH, and a kit nfet holds IDLE
* 60 mV above VL. The integrator's own reset clamp is not enough for VINT:
* with its source at 0.74 V, body effect leaves that nfet nearly off at
* ss_cold, and VINT then rested 40 mV above VH.
vcharge charge_source 0 {vdd}
rcharge charge_source chg 1k
vdischarge dsc 0 0
vrelease release_source 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rrelease release_source int_rst_n 1k
vstartup startup_source 0 0.74
rstartup startup_source start_up 1k
vstartdown startdown_source 0 0.46
rstartdown startdown_source start_down 1k
vclamp clamp_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rclamp clamp_source clamp 1k
xint vdd 0 iout ib_int ramp_up ramp_down chg dsc int_rst_n start_up thermo_integrator
xcdown ramp_down 0 sky130_fd_pr__cap_mim_m3_1 w=47.37 l=47.37
xclampdown ramp_down clamp start_down 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
sclampup ramp_up start_up clamp 0 bench_switch
.model bench_switch sw(vt={vdd/2} vh=0 ron=1k roff=1e12)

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

* Delay: each comparator in each ROT state at each supply, with its latch
xbah0 ibah0 bench_sink
xbal0 ibal0 bench_sink
xbah1 ibah1 bench_sink
xbal1 ibal1 bench_sink
xbbh0 ibbh0 bench_sink
xbbl0 ibbl0 bench_sink
xbbh1 ibbh1 bench_sink
xbbl1 ibbl1 bench_sink
xdh_lo0 vdd_lo 0 ramp_up vh_a ibah0 0 dh_lo0 thermo_comparator_vh
xdl_lo0 vdd_lo 0 ramp_down vl_a ibal0 0 dl_lo0 thermo_comparator_vl
xdq_lo0 vdd_lo 0 dl_lo0 dh_lo0 rst_lo dir_dlo0 chg_dlo0 dsc_dlo0 thermo_latch
xdh_lo1 vdd_lo 0 ramp_up vh_a ibah1 rot1_lo dh_lo1 thermo_comparator_vh
xdl_lo1 vdd_lo 0 ramp_down vl_a ibal1 rot1_lo dl_lo1 thermo_comparator_vl
xdq_lo1 vdd_lo 0 dl_lo1 dh_lo1 rst_lo dir_dlo1 chg_dlo1 dsc_dlo1 thermo_latch
xdh_hi0 vdd_hi 0 ramp_up vh_a ibbh0 0 dh_hi0 thermo_comparator_vh
xdl_hi0 vdd_hi 0 ramp_down vl_a ibbl0 0 dl_hi0 thermo_comparator_vl
xdq_hi0 vdd_hi 0 dl_hi0 dh_hi0 rst_hi dir_dhi0 chg_dhi0 dsc_dhi0 thermo_latch
xdh_hi1 vdd_hi 0 ramp_up vh_a ibbh1 rot1_hi dh_hi1 thermo_comparator_vh
xdl_hi1 vdd_hi 0 ramp_down vl_a ibbl1 rot1_hi dl_hi1 thermo_comparator_vl
xdq_hi1 vdd_hi 0 dl_hi1 dh_hi1 rst_hi dir_dhi1 chg_dhi1 dsc_dhi1 thermo_latch

* Latch loads, the integrator switch gates and the synchronizer D input
.subckt bench_latch_load chg dsc dir
cchg chg 0 2f
cdsc dsc 0 2f
cdir dir 0 2f
.ends
xld1 chg_dlo0 dsc_dlo0 dir_dlo0 bench_latch_load
xld2 chg_dlo1 dsc_dlo1 dir_dlo1 bench_latch_load
xld3 chg_dhi0 dsc_dhi0 dir_dhi0 bench_latch_load
xld4 chg_dhi1 dsc_dhi1 dir_dhi1 bench_latch_load

* Gear integration with trtol = 1 and reltol = 1e-4, as in the converter's
* benches, but on the Sparse 1.3 solver. With KLU the time step of these
* decks fell below a nanosecond and stayed there (see the note "Comparator
* benches did not finish at ss_cold").
.options sparse method=gear trtol=1 reltol=1e-4
.tran 1n {stop_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
save v(ramp_up) v(ramp_down) v(vh_a) v(vl_a) v(vdd_lo) v(vdd_hi)
+ v(dh_lo0) v(dh_lo1) v(dh_hi0) v(dh_hi1) v(dl_lo0) v(dl_lo1) v(dl_hi0) v(dl_hi1)
run

let up = v(ramp_up)-v(vh_a)
let down = v(ramp_down)-v(vl_a)
let supply_lo = v(vdd_lo)
let supply_hi = v(vdd_hi)
wrdata comparator_delay.txt up down supply_lo supply_hi v(dh_lo0) v(dh_lo1) v(dh_hi0) v(dh_hi1)
+ v(dl_lo0) v(dl_lo1) v(dl_hi0) v(dl_hi1)
.endc
.end
