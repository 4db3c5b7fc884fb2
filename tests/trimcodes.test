# Gain over the trim codes, taken as each code's slope

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimcodes.tcl]

# Rows for every code in both states at 0 and 85 C. Each current runs
# through zero at its own temperature, so currents at one temperature are
# not in the ratio of the slopes. The states differ by a code-dependent
# share that the mean removes.
proc sweep {slopes {cold 0} {hot 85}} {
    set rows {}
    set code 0
    foreach slope $slopes {
        set share [expr {0.004 * ($code % 5 - 2)}]
        set zero [expr {-250.0 - 0.5 * $code}]
        foreach rotation {0 1} sign {1 -1} {
            foreach celsius [list $cold $hot] {
                set current [expr {$slope * (1 + $sign * $share) * ($celsius - $zero)}]
                lappend rows [list $code $rotation $celsius $current]
            }
        }
        incr code
    }
    return $rows
}

proc geometric {ratio} {
    set gains {}
    for {set code 0} {$code < 128} {incr code} {
        lappend gains [expr {1e-9 * $ratio ** ($code - 76)}]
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

test trimcodes-gains-slope {each gain is the slope, the mean of its two states} -body {
    set gains [trimcodes::gains [sweep [geometric 1.006]]]
    list [llength $gains] [format %.6e [lindex $gains 76]] [format %.6e [lindex $gains 3]]
} -result {128 1.000000e-09 6.461709e-10}

test trimcodes-gains-one-state {the slope of one rotation state alone} -body {
    set rows [lsearch -all -inline -index 1 [sweep [geometric 1.006]] 1]
    format %.6e [lindex [trimcodes::gains $rows 1] 3]
} -result 6.435862e-10

test trimcodes-gains-other-state {a row in a state not asked for} -body {
    trimcodes::gains [sweep [geometric 1.006]] 0
} -returnCodes error -result {rotation 1 is not one of 0}

test trimcodes-gains-order {rows in reverse order give the same gains} -body {
    expr {[trimcodes::gains [lreverse [sweep [geometric 1.006]]]] eq [trimcodes::gains [sweep [geometric 1.006]]]}
} -result 1

test trimcodes-gains-spelling {a temperature written two ways is one temperature} -body {
    set rows {}
    foreach row [sweep [geometric 1.006]] {
        lassign $row code rotation celsius current
        if {$rotation == 1 && $celsius == 85} {
            set celsius 8.5e+01
        }
        lappend rows [list $code $rotation $celsius $current]
    }
    format %.6e [lindex [trimcodes::gains $rows] 76]
} -result 1.000000e-09

test trimcodes-gains-temperatures {any two temperatures, the slope per kelvin} -body {
    format %.6e [lindex [trimcodes::gains [sweep [geometric 1.006] -20 100]] 76]
} -result 1.000000e-09

test trimcodes-gains-falling {a current that falls with temperature} -body {
    set rows {}
    foreach row [sweep [geometric 1.006]] {
        lassign $row code rotation celsius current
        if {$code == 9} {
            set celsius [expr {85 - $celsius}]
        }
        lappend rows [list $code $rotation $celsius $current]
    }
    trimcodes::gains $rows
} -returnCodes error -match glob -result {code 9: slope -* is not positive}

test trimcodes-gains-one-temperature {every row at one temperature} -body {
    set rows {}
    foreach row [sweep [geometric 1.006]] {
        lassign $row code rotation celsius current
        if {$celsius == 0} {
            lappend rows $row
        }
    }
    trimcodes::gains $rows
} -returnCodes error -result {the rows hold 1 temperatures, not 2}

test trimcodes-gains-third {a row at a third temperature} -body {
    trimcodes::gains [concat [sweep [geometric 1.006]] {{5 0 27 1e-7}}]
} -returnCodes error -result {the rows hold 3 temperatures, not 2}

test trimcodes-gains-missing {a code missing in one state at one temperature} -body {
    trimcodes::gains [lrange [sweep [geometric 1.006]] 0 end-1]
} -returnCodes error -result {code 127, rotation 1 at 85 C is missing}

test trimcodes-gains-twice {a code given twice} -body {
    trimcodes::gains [concat [sweep [geometric 1.006]] {{5 0 0 1e-7}}]
} -returnCodes error -result {code 5, rotation 0 at 0 C appears twice}

test trimcodes-gains-range {a code beyond 127} -body {
    trimcodes::gains [concat [sweep [geometric 1.006]] {{128 0 0 1e-7}}]
} -returnCodes error -match glob -result {code 128 is not one of 0 to 127}

test trimcodes-gains-sign {a current of the wrong sign} -body {
    trimcodes::gains [lreplace [sweep [geometric 1.006]] 20 20 {5 0 0 -1e-7}]
} -returnCodes error -match glob -result {code 5, rotation 0: current -1e-7 is not positive}

test trimcodes-gains-short-row {a row without its temperature} -body {
    trimcodes::gains [lreplace [sweep [geometric 1.006]] 20 20 {5 0 1e-7}]
} -returnCodes error -result {row '5 0 1e-7' is not {code rotation temperature current}}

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

# Difference between two sweeps, 1.006 a code against one whose gain at
# code 100 is 0.002% higher: the steps into and out of code 100 move by
# 0.00201 and 0.00201 points

test trimcodes-difference-step {one gain moved by 0.002%} -body {
    set gains [geometric 1.006]
    set moved [lreplace $gains 100 100 [expr {[lindex $gains 100] * 1.00002}]]
    format %.6f [trimcodes::difference $gains $moved 76]
} -result 0.002012

test trimcodes-difference-order {the same sweeps the other way round} -body {
    set gains [geometric 1.006]
    set moved [lreplace $gains 100 100 [expr {[lindex $gains 100] * 1.00002}]]
    format %.6f [trimcodes::difference $moved $gains 76]
} -result 0.002012

test trimcodes-difference-reach {a reference gain 0.01% higher moves the reach up by 0.0136 points} -body {
    set gains [geometric 1.006]
    set moved [lreplace $gains 76 76 [expr {[lindex $gains 76] * 1.0001}]]
    format %.5f [trimcodes::difference $gains $moved 76]
} -result 0.01357

test trimcodes-difference-length {sweeps of different lengths} -body {
    trimcodes::difference [geometric 1.006] [lrange [geometric 1.006] 0 end-1] 76
} -returnCodes error -result {the sweeps hold 128 and 127 codes}

cleanupTests
