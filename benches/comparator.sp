* comparator: both comparators on a converter-rate ramp, each loaded by the latch, at 1.62 V and 1.98 V

* VINT slope of the converter at tt (115 nA into 4.86 pF)
.param slope=23.7k
.param vlow=1.62
.param vhigh=1.98

* supplies
vddlo vdd_lo 0 {vlow}
vddhi vdd_hi 0 {vhigh}

* VREFC through its source resistance, VL from the divider
vrefsrc vrefsrc 0 0.8
rrefc vrefsrc vh 1k
xdiv 0 vh vl thermo_divider

* ramp up through VH, then down through VL
vramp ramp 0 pwl(0 0.75 1u 0.75 {1u+0.08/slope} 0.83 {1u+0.54/slope} 0.37)
rramp ramp vint 10k
cvint vint 0 4.86p

* reset for the first half microsecond
vrstlo rstlo 0 pwl(0 0 0.5u 0 {0.5u+5n} {vlow})
rrstlo rstlo rst_n_lo 1k
vrsthi rsthi 0 pwl(0 0 0.5u 0 {0.5u+5n} {vhigh})
rrsthi rsthi rst_n_hi 1k

* 50 nA bias sinks
ibhlo ibh_lo 0 50n
ibllo ibl_lo 0 50n
ibhhi ibh_hi 0 50n
iblhi ibl_hi 0 50n

* comparators and latch at 1.62 V
xcmphlo vdd_lo 0 vint vh ibh_lo reset_n_lo thermo_comparator_vh
xcmpllo vdd_lo 0 vint vl ibl_lo set_n_lo thermo_comparator_vl
xlatchlo vdd_lo 0 set_n_lo reset_n_lo rst_n_lo dir_lo chg_lo dsc_lo thermo_latch

* comparators and latch at 1.98 V
xcmphhi vdd_hi 0 vint vh ibh_hi reset_n_hi thermo_comparator_vh
xcmplhi vdd_hi 0 vint vl ibl_hi set_n_hi thermo_comparator_vl
xlatchhi vdd_hi 0 set_n_hi reset_n_hi rst_n_hi dir_hi chg_hi dsc_hi thermo_latch

* latch loads, the integrator switch gates and the synchronizer D input
cchglo chg_lo 0 2f
cdsclo dsc_lo 0 2f
cdirlo dir_lo 0 2f
cchghi chg_hi 0 2f
cdschi dsc_hi 0 2f
cdirhi dir_hi 0 2f

.tran 1n {1u+0.54/slope} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let dh = v(vint)-v(vh)
let dl = v(vint)-v(vl)
let vh_out_lo = v(reset_n_lo)
let vh_out_hi = v(reset_n_hi)
let vl_out_lo = v(set_n_lo)
let vl_out_hi = v(set_n_hi)
let supply_lo = v(vdd_lo)
let supply_hi = v(vdd_hi)
wrdata comparator_wave.txt dh dl vh_out_lo vh_out_hi vl_out_lo vl_out_hi supply_lo supply_hi
.endc
.end
