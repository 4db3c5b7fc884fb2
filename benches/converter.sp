* converter: integrator, OTA, comparators, divider and latch oscillating on a stand-in for the core

* estimated period from the MIM value, the 0.4 V window and I_OUT
.param iout=115n
.param cint=4.86p
.param tper={2*cint*0.4/iout}
.param thold=5u
.param periods=6
.csparam vhalf={vdd/2}

* supply, one ammeter a block, and a separate supply for bench parts
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vaint vdd vdd_int 0
vaota vdd vdd_ota 0
vacmph vdd vdd_cmph 0
vacmpl vdd vdd_cmpl 0
valatch vdd vdd_latch 0
vrefsrc vrefsrc 0 0.8
rrefc vrefsrc vrefc 1k

* reset, released after a short hold
vrst rstsrc 0 pwl(0 0 {thold} 0 {thold+5n} {vdd})
rrst rstsrc rst_n 1k

* core stand-in, I_OUT through a cascoded nfet mirror and 50 nA bias sinks
* A plain mirror here moved the frequency by 3% between 1.62 V and 1.98 V,
* because V(IIN) follows VDD. The core's own output is cascoded as well.
iref vbench nref {iout}
vcasc vcasc 0 0.7
xnrefc nref vcasc nrefb 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnref nrefb nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnoutc iout vcasc noutb 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnout noutb nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibota ib_ota 0 50n
ibcmph ib_cmph 0 50n
ibcmpl ib_cmpl 0 50n
ibint ib_int 0 50n

* converter
xint vdd_int 0 iout ib_int vint idle chg dsc rst_n vl thermo_integrator
xota vdd_ota 0 vint idle idle ib_ota thermo_ota
xcmph vdd_cmph 0 vint vrefc ib_cmph 0 reset_n thermo_comparator_vh
xcmpl vdd_cmpl 0 vint vl ib_cmpl 0 set_n thermo_comparator_vl
xdiv 0 vrefc vl thermo_divider
xlatch vdd_latch 0 set_n reset_n rst_n dir chg dsc thermo_latch

* D input of the logic's synchronizer flop
cdir dir 0 2f

* comparator inputs measured against their own thresholds
bdh dh 0 v=v(vint)-v(vrefc)
bdl dl 0 v=v(vint)-v(vl)

.tran 2n {thold+periods*tper}

.control
save v(vint) v(idle) v(dir) v(dh) v(dl) v(set_n) v(reset_n) v(vrefc) v(vl) i(vdd) i(vaint) i(vaota) i(vacmph) i(vacmpl) i(valatch)
run

* pulse period over three later cycles
meas tran tfirst when v(dir)=$&vhalf rise=2
meas tran tlast when v(dir)=$&vhalf rise=5
let freq_hz = 3/(tlast-tfirst)
meas tran vint_min min v(vint) from=tfirst to=tlast
meas tran vint_max max v(vint) from=tfirst to=tlast

* comparator delays, threshold crossing to output at VDD/2
meas tran tcross_vh when v(dh)=0 rise=3
meas tran tout_vh when v(reset_n)=$&vhalf fall=3
meas tran tcross_vl when v(dl)=0 fall=3
meas tran tout_vl when v(set_n)=$&vhalf fall=3
let delay_vh_ns = (tout_vh-tcross_vh)*1e9
let delay_vl_ns = (tout_vl-tcross_vl)*1e9

* supply current of each block over the same cycles
meas tran iall avg i(vdd) from=tfirst to=tlast
meas tran iint avg i(vaint) from=tfirst to=tlast
meas tran iota avg i(vaota) from=tfirst to=tlast
meas tran icmph avg i(vacmph) from=tfirst to=tlast
meas tran icmpl avg i(vacmpl) from=tfirst to=tlast
meas tran ilatch avg i(valatch) from=tfirst to=tlast
let idd_ua = -iall*1e6
let idd_integrator_ua = iint*1e6
let idd_ota_ua = iota*1e6
let idd_comparator_vh_ua = icmph*1e6
let idd_comparator_vl_ua = icmpl*1e6
let idd_latch_ua = ilatch*1e6

print freq_hz vint_min vint_max delay_vh_ns delay_vl_ns
print idd_ua idd_integrator_ua idd_ota_ua idd_comparator_vh_ua idd_comparator_vl_ua idd_latch_ua
.endc
.end
