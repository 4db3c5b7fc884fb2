package require tcltest 2.5
namespace import ::tcltest::*

namespace eval logicTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_test_[pid]]
    file mkdir $work
}
source [file join $logicTest::root tcl logic.tcl]

test logic-figures-known {failed checks and conversions come from the testbench's lines} -body {
    logic::figures "check report_value fail (dout 1, expected 2)\ncheck valid_only_when_due fail (x)\nconversion 1 dout 5\nconversions 18\nfailures 2\ndone"
} -result {{failures = 2} {conversions_checked = 18}}

test logic-figures-clean {a clean run reads zero failures} -body {
    logic::figures "conversion 1 dout 5\nconversions 17\nfailures 0\ndone"
} -result {{failures = 0} {conversions_checked = 17}}

test logic-figures-unfinished {a run that stops early fails} -body {
    logic::figures "conversion 1 dout 5\nconversions 1\nfailures 0"
} -returnCodes error -result {the logic testbench did not finish}

test logic-figures-tally {a fail line beyond the testbench's tally fails} -body {
    logic::figures "check report_value fail (x)\nconversions 18\nfailures 0\ndone"
} -returnCodes error -match glob -result {1 failed checks printed against a tally of 0}

test logic-figures-garbled {a garbled count of conversions fails} -body {
    logic::figures "conversions many\nfailures 0\ndone"
} -returnCodes error -result {the logic testbench printed no count of conversions}

# The logic bench on the routed netlist and the kit's cell models
set logicTest::routed [file join $logicTest::root build flow results sky130hd thermo_ctrl base 6_final.v]
test logic-gates {the logic bench passes on the routed netlist} -body {
    set lines [logic::run $logicTest::work $logicTest::routed]
    list [lindex $lines 2] [expr {[lindex [lindex $lines 3] 2] >= 16}]
} -result {{failures = 0} 1}

test logic-gates-missing {a missing netlist fails} -body {
    logic::run $logicTest::work [file join $logicTest::work none.v]
} -returnCodes error -match glob -result {gatesim: no file *}

file delete -force $logicTest::work
cleanupTests
