package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ctrlGatesTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Scratch space outside the project, removed at the end
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ctrl_gates_test_[pid]]
    file mkdir $work
}

# Runs gates.tcl on a case. Returns {exit code, whether the netlist was written}.
proc ctrlGatesTest::convert {case {order ""}} {
    variable root
    variable work
    set output [file join $work tiny.spice]
    set status [catch {
        exec tclsh [file join $root tcl make gates.tcl] [file join $root tests cases ctrl_gates_$case.json] \
            tiny tiny_gates $output {*}[expr {$order eq "" ? "" : [list $order]}] 2>@1
    }]
    return [list $status [file exists $output]]
}

proc ctrlGatesTest::contents {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

test ctrl_gates-known {a small netlist comes out with the kit's pin order and wire estimates} -body {
    ctrlGatesTest::convert tiny
    string equal [ctrlGatesTest::contents [file join $ctrlGatesTest::work tiny.spice]] \
        [ctrlGatesTest::contents [file join $ctrlGatesTest::root tests cases ctrl_gates_tiny.spice]]
} -result 1

test ctrl_gates-flop-pins {the flop's pins follow the kit's order CLK D RESET_B, not the JSON's} -body {
    ctrlGatesTest::convert tiny
    regexp -line {^x1 CLK a_n RST_N VGND VGND VPWR VPWR Y0 sky130_fd_sc_hd__dfrtp_1$} \
        [ctrlGatesTest::contents [file join $ctrlGatesTest::work tiny.spice]]
} -result 1

test ctrl_gates-missing {a missing netlist fails and writes nothing} -body {
    ctrlGatesTest::convert absent
} -result {1 0}

test ctrl_gates-garbled {a cut-off netlist fails and writes nothing} -body {
    ctrlGatesTest::convert garbled
} -result {1 0}

test ctrl_gates-unknown-cell {a cell that the kit lacks fails} -body {
    ctrlGatesTest::convert unknown_cell
} -result {1 0}

test ctrl_gates-constant {a constant on a cell pin fails} -body {
    ctrlGatesTest::convert constant
} -result {1 0}

test ctrl_gates-shared-port {two ports on one net fail} -body {
    ctrlGatesTest::convert shared_port
} -result {1 0}

test ctrl_gates-routed {a routed netlist keeps the given port order, splits its buses, leaves out fill and tap cells and keeps decap cells} -body {
    ctrlGatesTest::convert routed "clk a y"
    string equal [ctrlGatesTest::contents [file join $ctrlGatesTest::work tiny.spice]] \
        [ctrlGatesTest::contents [file join $ctrlGatesTest::root tests cases ctrl_gates_routed.spice]]
} -result 1

test ctrl_gates-open-output {a clock load with its output open gets a node of its own} -body {
    ctrlGatesTest::convert routed "clk a y"
    regexp -line {^x5 CLK VGND VGND VPWR VPWR open1 sky130_fd_sc_hd__clkinvlp_4$} \
        [ctrlGatesTest::contents [file join $ctrlGatesTest::work tiny.spice]]
} -result 1

test ctrl_gates-open-input {a cell with an input left open fails} -body {
    ctrlGatesTest::convert open_input "clk a y"
} -result {1 0}

test ctrl_gates-order-short {a port order that leaves out a port fails} -body {
    ctrlGatesTest::convert routed "clk a"
} -result {1 0}

test ctrl_gates-order-extra {a port order that names a port the netlist lacks fails} -body {
    ctrlGatesTest::convert routed "clk a y rot"
} -result {1 0}

test ctrl_gates-built-ports {the routed logic has the ports in the order that the current bench wires them} -body {
    set text [ctrlGatesTest::contents [file join $ctrlGatesTest::root build routed thermo_ctrl_gates.spice]]
    regexp {\n\.subckt ((?:[^\n]|\n\+)*)} $text -> header
    string map {"\n+" ""} $header
} -result [join [list thermo_ctrl_gates VPWR VGND CLK RST_N DIR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 \
    OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET9 OFFSET10 OFFSET11 \
    DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 VALID ROT]]

file delete -force $ctrlGatesTest::work
cleanupTests
