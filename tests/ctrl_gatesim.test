package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl gatesim.tcl]

namespace eval ctrlGatesimTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Checks of tests/cases/ctrl_gate_tb.sv, in the order that it prints them
    variable checks {
        reset_outputs_zero   {dout, valid and rot are 0 during reset}
        outputs_known        {no output is ever unknown}
        first_window_skipped {the first window after reset is not reported}
        raw_count            {with OFFSET 0 both reported windows read the 1250 DIR edges}
        valid_one_clock      {valid is high for exactly one clock}
        valid_period         {the two reports come 20,000 clocks apart}
        rot_half_window      {rot toggles half a window before each report}
    }
}

set ctrlGatesimTest::results {}
test ctrl_gatesim-run {the routed netlist runs two full windows to the testbench's end} -body {
    set output [gatesim::run [file join $ctrlGatesimTest::root tests cases ctrl_gate_tb.sv]]
    if {![regexp -line {^done$} $output]} {
        error "the testbench did not finish: [string range $output end-300 end]"
    }
    foreach {-> name result} [regexp -all -line -inline {^check (\w+) (.*)$} $output] {
        dict set ctrlGatesimTest::results $name $result
    }
    dict size $ctrlGatesimTest::results
} -result [expr {[llength $ctrlGatesimTest::checks] / 2}]

foreach {name description} $ctrlGatesimTest::checks {
    test ctrl_gatesim-$name $description -body {
        dict get $ctrlGatesimTest::results $name
    } -result pass
}

test ctrl_gatesim-missing-netlist {a missing netlist fails} -body {
    gatesim::run [file join $ctrlGatesimTest::root tests cases ctrl_gate_tb.sv] \
        [file join [temporaryDirectory] absent.v]
} -returnCodes error -match glob -result {gatesim: no file *absent.v}

cleanupTests
