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

test conversion-periods-1 {one whole period from the first edge, halves unequal} -body {
    # Up ramps of 10 us and down ramps of 12 us: a half period doubled would read 1/20 us
    near [conversion::wholePeriods {5e-6 15e-6 27e-6 37e-6 49e-6} 0 1] [expr {1 / 22e-6}]
} -result 1

test conversion-periods-2 {two whole periods after a skipped edge} -body {
    near [conversion::wholePeriods {0 5e-6 15e-6 27e-6 37e-6 49e-6} 1 2] [expr {2 / 44e-6}]
} -result 1

test conversion-periods-3 {too few edges for the count fail} -body {
    conversion::wholePeriods {5e-6 15e-6 27e-6 37e-6} 0 2
} -returnCodes error -result {only 1 whole DIR periods after the first 0 edges, not 2}

test conversion-periods-4 {a count that is not a whole number fails} -body {
    conversion::wholePeriods {5e-6 15e-6 27e-6 37e-6} 0 1.5
} -returnCodes error -match glob -result {a whole number of periods*}

test conversion-periods-5 {edges out of order fail} -body {
    conversion::wholePeriods {27e-6 15e-6 5e-6} 0 1
} -returnCodes error -result {DIR edges are not in time order}

test conversion-slope-0 {slope in Hz/K, temperatures in either order} -body {
    list [near [conversion::slope 7 28000 47 31840] 96.0] [near [conversion::slope 47 31840 7 28000] 96.0] \
        [near [conversion::slope 7 31840 47 28000] -96.0]
} -result {1 1 1}

test conversion-shift-1 {known shift from the measured slope} -body {
    # f/T at 27 C would give 30 Hz / 30015 Hz * 300.15 K = 0.300 C
    near [conversion::shiftCelsius 30000 30030 96] 0.3125
} -result 1

test conversion-shift-2 {either supply order gives the same positive shift} -body {
    list [near [conversion::shiftCelsius 30030 30000 96] 0.3125] [near [conversion::shiftCelsius 30000 30030 48] 0.625]
} -result {1 1}

test conversion-shift-3 {a slope that is not positive fails} -body {
    list [catch {conversion::shiftCelsius 30000 30030 -96} message] $message [catch {conversion::shiftCelsius 30000 30030 0}]
} -result {1 {the slope must be positive, not -96} 1}

test conversion-shift-4 {a frequency that is not positive fails} -body {
    conversion::shiftCelsius 0 30030 96
} -returnCodes error -result {frequencies must be positive}

test conversion-toggle-1 {second edge after release} -body {
    near [conversion::toggleDelay {1e-6 12e-6 30e-6 60e-6} 10e-6 2] 20e-6
} -result 1

test conversion-toggle-2 {too few edges fail} -body {
    conversion::toggleDelay {1e-6 12e-6} 10e-6 2
} -returnCodes error -match glob -result {only 1 DIR edges*}

test conversion-rot-1 {toggles in each window} -body {
    conversion::togglesPerWindow {125e-6 375e-6 380e-6 700e-6} {250e-6 500e-6 750e-6} 250e-6
} -result {1 2 1}

test conversion-rot-2 {a window with no toggle reads zero} -body {
    conversion::togglesPerWindow {125e-6} {250e-6 500e-6} 250e-6
} -result {1 0}

test conversion-rot-3 {no window fails} -body {
    conversion::togglesPerWindow {125e-6} {} 250e-6
} -returnCodes error -result {no window to look in}

# Supply current of 2 uA to 30 us, 4 uA to 58 us and 9 uA after, with DIR
# edges at 6, 20, 38, 58 and 70 us. After a 10 us settle the period runs
# from 20 to 58 us and averages (2*10 + 4*28)/38 uA. Averaging from 6 us,
# over half a period or over the next period gives another answer.
proc currentCase {} {
    set times {0 30e-6 30.001e-6 58e-6 58.001e-6 100e-6}
    set currents {2e-6 2e-6 4e-6 4e-6 9e-6 9e-6}
    return [list $times $currents {6e-6 20e-6 38e-6 58e-6 70e-6}]
}

test conversion-current-1 {mean over exactly one period after the settle} -body {
    lassign [currentCase] times currents edges
    lassign [conversion::meanOverPeriod $times $currents $edges 10e-6 32 1e-6] mean period
    list [near $mean [expr {(2e-6 * 10 + 4e-6 * 28) / 38}] 1e-4] [near $period 38e-6]
} -result {1 1}

test conversion-current-2 {a period shorter than the clocks asked for fails} -body {
    lassign [currentCase] times currents edges
    conversion::meanOverPeriod $times $currents $edges 10e-6 40 1e-6
} -returnCodes error -result {the DIR period holds 38.0 clocks, fewer than 40}

test conversion-current-4 {a period 11 ps short of the clocks asked for passes, one 2 ns short fails} -body {
    set times {0 100e-6}
    set currents {3e-6 3e-6}
    lassign [conversion::meanOverPeriod $times $currents {16.584738e-6 32.584736e-6 48.584727e-6} 10e-6 32 1e-6] mean period
    list [near $mean 3e-6 1e-12] [near $period 32e-6] \
        [catch {conversion::meanOverPeriod $times $currents {16.5847e-6 32.5847e-6 48.5827e-6} 10e-6 32 1e-6}]
} -result {1 1 1}

test conversion-current-3 {no whole period after the settle fails} -body {
    lassign [currentCase] times currents edges
    conversion::meanOverPeriod $times $currents $edges 40e-6 32 1e-6
} -returnCodes error -match glob -result {no whole DIR period after*}

cleanupTests
