# Gain over the trim codes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimcodes.tcl]

# Rows for every code in both states; the states differ by a code-dependent
# share that the mean removes.
proc sweep {gains} {
    set rows {}
    set code 0
    foreach gain $gains {
        set share [expr {0.004 * ($code % 5 - 2)}]
        lappend rows [list $code 0 [expr {$gain * (1 + $share)}]]
        lappend rows [list $code 1 [expr {$gain * (1 - $share)}]]
        incr code
    }
    return $rows
}

proc geometric {ratio} {
    set gains {}
    for {set code 0} {$code < 128} {incr code} {
        lappend gains [expr {1e-7 * $ratio ** ($code - 76)}]
    }
    return $gains
}

# Change the step into code $code to $ratio, moving every gain above it
proc withStep {gains code ratio} {
    set factor [expr {$ratio * [lindex $gains [expr {$code - 1}]] / [lindex $gains $code]}]
    set result [lrange $gains 0 [expr {$code - 1}]]
    foreach gain [lrange $gains $code end] {
        lappend result [expr {$gain * $factor}]
    }
    return $result
}

# Gains

test trimcodes-gains-mean {each gain is the mean of its two states} -body {
    set gains [trimcodes::gains [sweep [geometric 1.006]]]
    list [llength $gains] [format %.6e [lindex $gains 76]] [format %.6e [lindex $gains 3]]
} -result {128 1.000000e-07 6.461709e-08}

test trimcodes-gains-order {rows in reverse order give the same gains} -body {
    expr {[trimcodes::gains [lreverse [sweep [geometric 1.006]]]] eq [trimcodes::gains [sweep [geometric 1.006]]]}
} -result 1

test trimcodes-gains-missing {a code missing in one state} -body {
    trimcodes::gains [lrange [sweep [geometric 1.006]] 0 end-1]
} -returnCodes error -result {code 127, rotation 1 is missing}

test trimcodes-gains-twice {a code given twice} -body {
    trimcodes::gains [concat [sweep [geometric 1.006]] {{5 0 1e-7}}]
} -returnCodes error -result {code 5, rotation 0 appears twice}

test trimcodes-gains-range {a code beyond 127} -body {
    trimcodes::gains [concat [sweep [geometric 1.006]] {{128 0 1e-7}}]
} -returnCodes error -match glob -result {code 128 is not one of 0 to 127}

test trimcodes-gains-sign {a current of the wrong sign} -body {
    trimcodes::gains [lreplace [sweep [geometric 1.006]] 10 10 {5 0 -1e-7}]
} -returnCodes error -match glob -result {code 5, rotation 0: current -1e-7 is not positive}

# Reach, 0.6% a code: 1.006^-76 - 1 and 1.006^51 - 1

test trimcodes-reach-down {lowest code against 76} -body {
    format %.4f [trimcodes::reach [geometric 1.006] 0 76]
} -result -36.5322

test trimcodes-reach-up {highest code against 76} -body {
    format %.4f [trimcodes::reach [geometric 1.006] end 76]
} -result 35.6741

test trimcodes-reach-range {a code that does not exist} -body {
    trimcodes::reach [geometric 1.006] 130 76
} -returnCodes error -match glob -result {*out of range}

# Largest step

test trimcodes-step-even {equal steps of 0.6%} -body {
    format %.4f [trimcodes::stepMax [geometric 1.006]]
} -result 0.6000

test trimcodes-step-early {a 0.9% step early beside a 0.8% one late} -body {
    format %.4f [trimcodes::stepMax [withStep [withStep [geometric 1.006] 10 1.009] 120 1.008]]
} -result 0.9000

test trimcodes-step-late {the same steps the other way round} -body {
    format %.4f [trimcodes::stepMax [withStep [withStep [geometric 1.006] 10 1.008] 120 1.009]]
} -result 0.9000

test trimcodes-step-falling {a 1% fall counts by magnitude, against the lower gain} -body {
    format %.4f [trimcodes::stepMax [withStep [geometric 1.006] 40 [expr {1 / 1.01}]]]
} -result 1.0000

test trimcodes-step-short {one code has no step} -body {
    trimcodes::stepMax {1e-7}
} -returnCodes error -result {fewer than two codes}

cleanupTests
