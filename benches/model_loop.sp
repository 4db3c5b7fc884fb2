* model_loop: integrator, OTA, comparators, divider and latch on a current stand-in for the core
* Included by the model's block runs after the kit's header and the cells.

.param input_current=115n bias=49n
.include lib/pins.sp
.include lib/transient.sp

vsup vdd 0 {vdd}
vrefsrc vrefsrc 0 0.8
rref vrefsrc vrefc 10k

* The core's outputs, at the values that the front-end run found
iin iin 0 {input_current}
ibint ib_int 0 {bias}
ibota ib_ota 0 {bias}
ibcmph ib_cmph 0 {bias}
ibcmpl ib_cmpl 0 {bias}

vrot rot 0 0
vreset reset_source 0 pwl(0 0 2u 0 2.01u {vdd})
rreset reset_source rst_n 1k

xint vdd 0 iin ib_int vint idle chg dsc rst_n vl thermo_integrator
xota vdd 0 vint idle idle ib_ota thermo_ota
xcmph vdd 0 vint vrefc ib_cmph rot reset_n thermo_comparator_vh
xcmpl vdd 0 vint vl ib_cmpl rot set_n thermo_comparator_vl
xdiv 0 vrefc vl thermo_divider
xlatch vdd 0 set_n reset_n rst_n dir chg dsc thermo_latch
xdir_load dir 0 0 vdd vdd dir_buffered sky130_fd_sc_hd__buf_1
xstop dir period_done bench_period_stop level={vdd/2}

* Wire estimates as in thermo_analog
cwire_iout iin 0 15f
cwire_vint vint 0 20f
cwire_idle idle 0 10f
cwire_vl vl 0 10f
cwire_vrefc vrefc 0 10f
cwire_set set_n 0 5f
cwire_reset reset_n 0 5f
cwire_chg chg 0 5f
cwire_dsc dsc 0 5f
cwire_ib_ota ib_ota 0 10f
cwire_ib_cmph ib_cmph 0 10f
cwire_ib_cmpl ib_cmpl 0 10f
cwire_ib_int ib_int 0 10f
cwire_rot rot 0 10f
