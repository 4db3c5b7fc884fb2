# thermo_ctrl onto sky130_fd_sc_hd, run as yosys -c synth/thermo_ctrl.tcl from the project root
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/synth
file mkdir $output

# Delay, tie, tap, filler and low-power cells stay out of the mapping
set excluded {
    *lpflow* *probe* *clkdly* *dlygate* *dlymetal* *macro* *tap* *fill* *decap* *diode* *conb*
}
set dontUse {}
foreach pattern $excluded {
    lappend dontUse -dont_use $pattern
}

read_liberty -lib $liberty
read_verilog -sv rtl/thermo_ctrl.sv
hierarchy -check -top thermo_ctrl
synth -top thermo_ctrl -flatten

dfflibmap -liberty $liberty {*}$dontUse
abc -liberty $liberty {*}$dontUse
opt_clean -purge

# One clock buffer from VPWR drives every flop, so the clock load is drawn
# from the supply and not from the clock pin's source
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge

# Constants come from tie cells, and a port never shares a net with another port
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets -ports
opt_clean -purge

check -assert
tee -o $output/thermo_ctrl.stat stat -liberty $liberty
write_verilog -noattr $output/thermo_ctrl.v
write_json $output/thermo_ctrl.json
