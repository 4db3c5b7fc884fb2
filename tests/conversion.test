package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl conversion.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# DIR edges every 10 us from 5 us, both edges
proc evenEdges {count} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {5e-6 + 10e-6 * $i}]
    }
    return $edges
}

test conversion-count-1 {exact count gives zero} -body {
    conversion::countErrors [evenEdges 40] {202e-6} {10} 100e-6 2e-6 4
} -result 0

test conversion-count-2 {a count of both edges doubled is caught} -body {
    conversion::countErrors [evenEdges 40] {202e-6} {20} 100e-6 2e-6 4
} -result 10

test conversion-count-3 {latency shifts the window back, not forward} -body {
    # Edges at 95 and 195 us; the window for a VALID at 198 us with 5 us latency is [93, 193) us.
    conversion::countErrors {95e-6 195e-6} {198e-6} {1} 100e-6 5e-6 1
} -result 0

test conversion-count-4 {too few edges give no figure} -body {
    conversion::countErrors [evenEdges 3] {202e-6} {3} 100e-6 2e-6 4
} -returnCodes error -match glob -result {only 0 DIR edges*}

test conversion-count-5 {counts and pulses must pair up} -body {
    conversion::countErrors [evenEdges 40] {202e-6 302e-6} {10} 100e-6 2e-6 4
} -returnCodes error -match glob -result {2 VALID pulses against 1 counts}

test conversion-count-6 {no reported window fails} -body {
    conversion::countErrors [evenEdges 40] {} {} 100e-6 2e-6 4
} -returnCodes error -result {the logic reported no window}

test conversion-spacing-1 {edges far apart pass} -body {
    conversion::checkSpacing {1e-6 20e-6 40e-6} 1e-6
} -result 3

test conversion-spacing-2 {a chattering pair fails, wherever it lies} -body {
    list [catch {conversion::checkSpacing {1e-6 20e-6 20.05e-6 40e-6} 1e-6}] [catch {conversion::checkSpacing {1e-6 1.5e-6 40e-6} 1e-6}]
} -result {1 1}

test conversion-steady-1 {frequency after the settling edges} -body {
    near [conversion::steadyFrequency {0 1e-6 3e-5 6e-5 9e-5} 2] [expr {2 / 6e-5}]
} -result 1

test conversion-steady-2 {fewer than two edges left fails} -body {
    conversion::steadyFrequency {0 1e-6 3e-5} 2
} -returnCodes error -match glob -result {no whole period*}

test conversion-shift-1 {known shift at 27 C} -body {
    near [conversion::shiftCelsius 28800 28900 27] [expr {100.0 / 28850 * 300.15}]
} -result 1

test conversion-shift-2 {either supply order gives the same positive shift} -body {
    expr {[conversion::shiftCelsius 28900 28800 27] == [conversion::shiftCelsius 28800 28900 27]}
} -result 1

test conversion-slope-1 {on target gives zero} -body {
    near [conversion::slopeErrorPercent 22 29500 32 30500 100] 0.0
} -result 1

test conversion-slope-2 {4 percent low, and the temperatures in either order} -body {
    list [near [conversion::slopeErrorPercent 22 29000 32 29960 100] -4.0] [near [conversion::slopeErrorPercent 32 29960 22 29000 100] -4.0]
} -result {1 1}

test conversion-slope-3 {equal temperatures fail} -body {
    conversion::slopeErrorPercent 27 1 27 2 100
} -returnCodes error -result {equal temperatures}

test conversion-toggle-1 {second edge after release} -body {
    near [conversion::toggleDelay {1e-6 12e-6 30e-6 60e-6} 10e-6 2] 20e-6
} -result 1

test conversion-toggle-2 {too few edges fail} -body {
    conversion::toggleDelay {1e-6 12e-6} 10e-6 2
} -returnCodes error -match glob -result {only 1 DIR edges*}

test conversion-current-1 {mean over whole periods} -body {
    near [conversion::meanOverPeriods {0 1 2 3 4} {1 3 1 3 1} {0 2 4} 2] 2.0
} -result 1

test conversion-current-2 {too few periods fail} -body {
    conversion::meanOverPeriods {0 1 2} {1 1 1} {0 2} 2
} -returnCodes error -match glob -result {only 2 rising*}

cleanupTests
