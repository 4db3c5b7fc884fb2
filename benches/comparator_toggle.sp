* comparator_toggle: both chopped comparators while ROT toggles, held near their thresholds and mid-window

.param vdd=1.8
.param vlow=1.62
.param vhigh=1.98
* largest time step, halved to show that the counts and currents have settled
.param step_max=20n
.param stop_time=20u
* latches released at 1.5 us
.param release=1.5u
* VINT held this far on the inactive side while ROT toggles
.param hold=3m

* Supplies
vddlo vdd_lo 0 {vlow}
vddhi vdd_hi 0 {vhigh}
vddnom vdd_nom 0 {vdd}

* References, VREFC through its source resistance and VL from the divider
vrefsrc vrefsrc 0 0.8
rrefc vrefsrc vh_c 1k
xdivc 0 vh_c vl_c thermo_divider

* Bias sinks of the comparators
.subckt bench_sink n
i n 0 50n
.ends

* Latch reset until the release
vrstlo rstlo 0 pwl(0 0 {release} 0 {release+5n} {vlow})
rrstlo rstlo rst_lo 1k
vrsthi rsthi 0 pwl(0 0 {release} 0 {release+5n} {vhigh})
rrsthi rsthi rst_hi 1k
vrstnom rstnom 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rrstnom rstnom rst_nom 1k

* ROT toggling, up at 5 us, down at 9 us, up at 13 us and down at 17 us
.subckt bench_toggle rot params: level=1.8
v source 0 pwl(0 0 5u 0 5.002u {level} 9u {level} 9.002u 0 13u 0 13.002u {level} 17u {level} 17.002u 0)
r source rot 1k
.ends
xrtlo rot_t_lo bench_toggle level={vlow}
xrthi rot_t_hi bench_toggle level={vhigh}
xrtnom rot_t_nom bench_toggle level={vdd}

* Spurious trips
* VINT held just on the inactive side of each threshold while ROT toggles
bholdh hold_h_source 0 v=v(vh_c)-{hold}
rholdh hold_h_source hold_h 10k
choldh hold_h 0 5p
bholdl hold_l_source 0 v=v(vl_c)+{hold}
rholdl hold_l_source hold_l 10k
choldl hold_l 0 5p
xbeh0 ihah bench_sink
xbel0 ihal bench_sink
xbeh1 ihbh bench_sink
xbel1 ihbl bench_sink
xhh_lo vdd_lo 0 hold_h vh_c ihah rot_t_lo hh_lo thermo_comparator_vh
xhl_lo vdd_lo 0 hold_l vl_c ihal rot_t_lo hl_lo thermo_comparator_vl
xhq_lo vdd_lo 0 hl_lo hh_lo rst_lo dir_hlo chg_hlo dsc_hlo thermo_latch
xhh_hi vdd_hi 0 hold_h vh_c ihbh rot_t_hi hh_hi thermo_comparator_vh
xhl_hi vdd_hi 0 hold_l vl_c ihbl rot_t_hi hl_hi thermo_comparator_vl
xhq_hi vdd_hi 0 hl_hi hh_hi rst_hi dir_hhi chg_hhi dsc_hhi thermo_latch

* Supply current
* Each comparator at the corner's supply with VINT mid-window, over the four
* ROT toggles. The toggles' charge weighs far more here than in a 20 ms
* window, which has two.
vmid mid_source 0 0.6
rmid mid_source mid 10k
cmid mid 0 5p
vaih vdd_nom vdd_ih 0
vail vdd_nom vdd_il 0
xbih iih bench_sink
xbil iil bench_sink
xih vdd_ih 0 mid vh_c iih rot_t_nom ih thermo_comparator_vh
xil vdd_il 0 mid vl_c iil rot_t_nom il thermo_comparator_vl
xiq vdd_nom 0 il ih rst_nom dir_i chg_i dsc_i thermo_latch

* Latch loads, the integrator switch gates and the synchronizer D input
.subckt bench_latch_load chg dsc dir
cchg chg 0 2f
cdsc dsc 0 2f
cdir dir 0 2f
.ends
xld13 chg_hlo dsc_hlo dir_hlo bench_latch_load
xld14 chg_hhi dsc_hhi dir_hhi bench_latch_load
xld15 chg_i dsc_i dir_i bench_latch_load

* Gear integration with trtol = 1 and reltol = 1e-4, as in the converter's
* benches, but on the Sparse 1.3 solver. With KLU the time step of these
* decks fell below a nanosecond and stayed there (see the note "Comparator
* benches did not finish at ss_cold").
.options sparse method=gear trtol=1 reltol=1e-4
.tran 1n {stop_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
save v(vdd_lo) v(vdd_hi) v(vh_c) v(vl_c) v(hold_h) v(hold_l) v(rot_t_nom)
+ v(hh_lo) v(hh_hi) v(hl_lo) v(hl_hi) i(vaih) i(vail)
run

let supply_lo = v(vdd_lo)
let supply_hi = v(vdd_hi)
let hold_h_offset = v(vh_c)-v(hold_h)
let hold_l_offset = v(hold_l)-v(vl_c)
wrdata comparator_hold.txt v(rot_t_nom) supply_lo supply_hi hold_h_offset hold_l_offset
+ v(hh_lo) v(hh_hi) v(hl_lo) v(hl_hi)
let idd_vh = i(vaih)
let idd_vl = i(vail)
wrdata comparator_idd.txt idd_vh idd_vl
.endc
.end
