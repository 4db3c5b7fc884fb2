# Verilator build of thermo_ctrl for d_cosim
#
# usage: tclsh tcl/make/cosim.tcl WINDOW_CYCLES OUTPUT.so

proc fail {message} {
    puts stderr "cosim: $message"
    exit 1
}

lassign $argv window output
if {![string is integer -strict $window] || $window < 2 || $output eq ""} {
    fail "usage: cosim.tcl WINDOW_CYCLES OUTPUT.so"
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set sources [list $root/rtl/thermo_ctrl_cosim.v $root/rtl/thermo_ctrl.sv]
set output [file normalize $output]

# vlnggen refuses to run beside an inputs.h and names its library after the
# first .v file, so each build gets a folder of its own.
set work [file rootname $output].work
file delete -force $work
file mkdir $work
file delete $output

# An asynchronous reset acts only on a clock edge in Verilator's default
# model, so a bench whose clock starts after reset release would report its
# first window. --x-initial-edge makes the reset act at once.
set command [list ngspice vlnggen -- -GWINDOW_CYCLES=$window --top-module thermo_ctrl_cosim \
    --x-initial-edge --build-jobs 2 {*}$sources]
set log $work/build.log
cd $work
catch {exec {*}$command >& $log}

# vlnggen exits 0 on a failed build, so the library itself is the test.
set built $work/thermo_ctrl_cosim.so
if {![file exists $built]} {
    fail "no library from vlnggen; see $log"
}
file rename $built $output
puts "cosim: $output (WINDOW_CYCLES $window)"
