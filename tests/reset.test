# Tests of the reset bench, tcl/reset.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reset.tcl]

proc figure {lines name} {
    if {![regexp -line "^$name = (\\S+)$" [join $lines \n] -> value]} {
        return none
    }
    return $value
}

# The bench's output with the design as it is, run once
set goodOutput ""
test reset-good {the design leaves no output bit unknown, and all 15 are checked} -body {
    set folder [makeDirectory reset_good]
    set goodOutput [reset::simulate [file join $root rtl thermo_ctrl.sv] $folder]
    set lines [reset::figures $goodOutput]
    list [figure $lines unknown_bits] [figure $lines checked_bits] [expr {[figure $lines reports] >= 2}]
} -result {0 15 1}

test reset-planted {rot left out of the reset is counted as unknown} -body {
    set folder [makeDirectory reset_planted]
    file mkdir [file join $folder rtl]
    file copy -force [file join $root rtl thermo_ctrl.sv] [file join $folder rtl thermo_ctrl.sv]
    exec patch -s -p1 -d $folder < [file join $root tests faults reset_rot_not_cleared.patch]
    set lines [reset::figures [reset::simulate [file join $folder rtl thermo_ctrl.sv] $folder]]
    list [expr {[figure $lines unknown_bits] >= 1}] [figure $lines checked_bits]
} -result {1 15}

test reset-garbled {an unparsed line in the bits fails} -body {
    reset::figures [string map {"bit valid checks" "bit valid chekcs"} $goodOutput]
} -returnCodes error -match glob -result {unparsed line 'bit valid chekcs *'}

test reset-cut {output that stops before the end of the bits fails} -body {
    reset::figures [string range $goodOutput 0 [string first "bit rot" $goodOutput]-1]
} -returnCodes error -result {no reset bits in the simulator's output}

test reset-empty {no output at all fails} -body {
    reset::figures ""
} -returnCodes error -result {no reset bits in the simulator's output}

test reset-no-reports {a run that saw fewer than two reports fails} -body {
    reset::figures [regsub -line {^reports \d+$} $goodOutput "reports 1"]
} -returnCodes error -result {only 1 reports after release, fewer than 2}

test reset-unknown-name {a bit that is no output fails} -body {
    reset::figures [string map {"bit rot " "bit rotate "} $goodOutput]
} -returnCodes error -result {no output bit named 'rotate'}

test reset-twice {a bit listed twice fails} -body {
    reset::figures [string map {"bit rot " "bit valid "} $goodOutput]
} -returnCodes error -result {bit valid is listed twice}

test reset-missing-bit {a bit left out is not counted as checked} -body {
    set lines [reset::figures [regsub -line {^bit dout\[12\] .*$\n} $goodOutput ""]]
    list [figure $lines unknown_bits] [figure $lines checked_bits]
} -result {0 14}

test reset-missing-rtl {a missing design file fails} -body {
    set folder [makeDirectory reset_missing]
    reset::simulate [file join $folder nothing.sv] $folder
} -returnCodes error -match glob -result {*nothing.sv*}

test reset-command {the bench run as signoff runs it prints both figures} -body {
    set folder [makeDirectory reset_command]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root tcl reset.tcl]]
    list [figure [split $output \n] unknown_bits] [figure [split $output \n] checked_bits]
} -result {0 15}

test reset-command-no-folder {without SIGNOFF_DIR the bench fails and prints no figure} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root tcl reset.tcl] 2>@1} output]
    list $code [figure [split $output \n] unknown_bits]
} -result {1 none}

foreach folder {reset_good reset_planted reset_missing reset_command} {
    removeDirectory $folder
}
cleanupTests
