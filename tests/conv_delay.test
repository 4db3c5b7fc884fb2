# Tests of tcl/conv_delay.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl conv_delay.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a pulse that rises through 0.5 at t = 1.25 and falls through it at t = 3.5
set times {0 1 2 3 4 5}
set pulse {0 0.4 0.8 0.8 0.2 0}

test conv-1.1 {rising crossing interpolated} -body {
    conv::crossing $times $pulse 0.5 rise
} -result 1.25

test conv-1.2 {falling crossing is the other edge} -body {
    conv::crossing $times $pulse 0.5 fall
} -result 3.5

test conv-1.3 {start time skips an earlier crossing} -body {
    conv::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.5
} -result 2.5

test conv-1.4 {no crossing fails} -body {
    conv::crossing $times $pulse 0.9 rise
} -returnCodes error -match glob -result {no rise through 0.9*}

test conv-1.5 {unknown direction fails} -body {
    conv::crossing $times $pulse 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test conv-1.6 {unequal lengths fail} -body {
    conv::crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {need two or more samples*}

test conv-2.1 {delay from input crossing to output fall} -body {
    # input crosses at 2.0, output at half of 1.8 V at 2.15
    set result [conv::delay {0 1 2 2.1 2.2 3} {-2 -1 0 0.1 0.2 1} rise {1.8 1.8 1.8 1.8 0 0} 1.8]
    near $result 0.15 1e-12
} -result 1

test conv-2.2 {early trip gives a negative delay} -body {
    set result [conv::delay {0 1 1.9 2 3} {-2 -1 -0.1 0 1} rise {1.8 1.8 0 0 0} 1.8]
    near $result -0.55 1e-12
} -result 1

test conv-2.3 {output that starts low fails} -body {
    conv::delay {0 1 2 3} {-1 0 1 2} rise {0 0 1.8 0} 1.8
} -returnCodes error -match glob -result {output starts low*}

test conv-3.1 {worst of two delays, both orders} -body {
    list [conv::worst 120e-9 150e-9] [conv::worst 150e-9 120e-9]
} -result {1.5e-7 1.5e-7}

test conv-3.2 {shift is a size, both orders} -body {
    list [near [conv::shift 120e-9 125e-9] 5e-9 1e-15] [near [conv::shift 125e-9 120e-9] 5e-9 1e-15]
} -result {1 1}

cleanupTests
