# Tests of tcl/gen/taps.tcl, the ladder's tap table from measured slopes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl gen taps.tcl]

# A slope table over taps of 0.7% a code about 80 kOhm. Each corner's slope
# goes as R to the power -$power times $scale, and $extra adds a log
# residual to one code.
proc slopeTable {name corners {extra {}}} {
    set path [makeFile {} $name]
    set lines [list "# code resistance [join [dict keys $corners]]"]
    for {set code 0} {$code < 128} {incr code} {
        set resistance [expr {80e3 * 1.007 ** (76 - $code)}]
        set line [list $code $resistance]
        dict for {corner law} $corners {
            lassign $law power scale
            set slope [expr {$scale * ($resistance / 80e3) ** (-$power)}]
            if {[dict exists $extra $corner $code]} {
                set slope [expr {$slope * exp([dict get $extra $corner $code])}]
            }
            lappend line $slope
        }
        lappend lines [join $line " "]
    }
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# Run the generator; returns {exit-code taps}, the taps as a list
proc taps {table} {
    set output [file join [temporaryDirectory] taps_out.txt]
    file delete $output
    set code [catch {exec [info nameofexecutable] $::script $table $output 2>@1} message]
    if {$code} {
        return [list $code $message]
    }
    set stream [open $output]
    set values {}
    foreach line [split [read $stream] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend values [lindex $line 1]
    }
    close $stream
    return [list 0 $values]
}

# With slope as 1/R, the steps are resistance ratios: 80 kOhm times
# 1.00686^76 at code 0 and over 1.00694^51 at code 127
test taps-inverse {slope as 1/R at one corner} -body {
    lassign [taps [slopeTable inverse {tt {1.0 2e-10}}]] code values
    list $code [llength $values] [lindex $values 76] [lindex $values 0] [lindex $values 127]
} -result {0 128 80000.000 134505.690 56222.057}

# A corner whose slope goes as R^-1.1 has the larger steps and sets the
# spacing, 1.00686^(1/1.1) a code below the centre and 1.00694^(1/1.1)
# above, in either order
test taps-worst-corner {the corner with the larger steps sets the spacing} -body {
    lassign [taps [slopeTable worst {tt {1.0 2e-10} ss_cold {1.1 1.8e-10}}]] code values
    list $code [lindex $values 0] [lindex $values 127]
} -result {0 128300.090 58054.045}

test taps-worst-corner-order {the same corners the other way round} -body {
    lassign [taps [slopeTable worst_order {ss_cold {1.1 1.8e-10} tt {1.0 2e-10}}]] code values
    list $code [lindex $values 0] [lindex $values 127]
} -result {0 128300.090 58054.045}

# A code measured 0.01% high gets a tap 0.01% higher in resistance, so its
# steps stay even, and the taps beside it do not move
test taps-residual {a code's own residual stays with it} -body {
    set plain [lindex [taps [slopeTable plain {tt {1.0 2e-10}}]] 1]
    set moved [lindex [taps [slopeTable moved {tt {1.0 2e-10}} {tt {100 1e-4}}]] 1]
    list [format %.6f [expr {[lindex $moved 100] / [lindex $plain 100]}]] \
        [format %.6f [expr {[lindex $moved 101] / [lindex $plain 101]}]] \
        [format %.6f [expr {[lindex $moved 99] / [lindex $plain 99]}]]
} -result {1.000100 1.000000 1.000000}

test taps-residual-limit {a code 0.03% off every smooth curve fails} -body {
    lindex [taps [slopeTable spike {tt {1.0 2e-10}} {tt {50 3e-4}}]] 0
} -result 1

test taps-short {a table with a code missing fails} -body {
    set path [slopeTable short {tt {1.0 2e-10}}]
    set stream [open $path]
    set lines [lrange [split [string trim [read $stream]] \n] 0 end-1]
    close $stream
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    taps $path
} -returnCodes ok -match glob -result {1 {taps: * holds 127 codes of 1 corners, not 128*}}

test taps-garbled {a slope that is not a number fails} -body {
    set path [slopeTable garbled {tt {1.0 2e-10}}]
    set stream [open $path]
    set text [read $stream]
    close $stream
    set stream [open $path w]
    puts -nonewline $stream [regsub {\n5 (\S+) \S+} $text "\n5 \\1 2.1x-10"]
    close $stream
    taps $path
} -match glob -result {1 {taps: bad line '5 * 2.1x-10' in *}}

test taps-missing {no table fails} -body {
    lindex [taps [file join [temporaryDirectory] no_such_table.txt]] 0
} -result 1

cleanupTests
