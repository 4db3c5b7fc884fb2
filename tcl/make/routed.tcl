# The flow's final netlist as Yosys JSON, for gates.tcl
#
# usage: tclsh tcl/make/routed.tcl FINAL.v OUTPUT.json

proc fail {message} {
    puts stderr "routed: $message"
    exit 1
}

lassign $argv netlist output
if {$output eq ""} {
    fail "usage: routed.tcl FINAL.v OUTPUT.json"
}
if {![file isfile $netlist]} {
    fail "no netlist $netlist"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd__blackbox.v]
file mkdir [file dirname $output]
file delete $output

# The kit's blackboxes give the cells' pin directions
if {[catch {
    exec yosys -q -p "read_verilog -lib $cells; read_verilog $netlist; hierarchy -check -top thermo_ctrl; write_json $output" 2>@1
} message]} {
    file delete $output
    fail "yosys could not read $netlist: $message"
}
