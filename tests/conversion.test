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
# edges at 6, 20, 38, 58 and 70 us and rising clock edges every 1 us from
# 0.5 us. After a 10 us settle the period runs from 20 to 58 us, holds 38
# rising clock edges and averages (2*10 + 4*28)/38 uA. Averaging from 6 us,
# over half a period or over the next period gives another answer.
proc clockEdges {first last} {
    set edges {}
    for {set t $first} {$t <= $last + 1e-9} {set t [expr {$t + 1.0}]} {
        lappend edges [expr {$t * 1e-6}]
    }
    return $edges
}

proc currentCase {} {
    set times {0 30e-6 30.001e-6 58e-6 58.001e-6 100e-6}
    set currents {2e-6 2e-6 4e-6 4e-6 9e-6 9e-6}
    return [list $times $currents {6e-6 20e-6 38e-6 58e-6 70e-6} [clockEdges 0.5 99.5]]
}

test conversion-current-1 {mean over exactly one period after the settle} -body {
    lassign [currentCase] times currents edges clocks
    lassign [conversion::meanOverPeriod $times $currents $edges 10e-6 32 $clocks] mean period
    list [near $mean [expr {(2e-6 * 10 + 4e-6 * 28) / 38}] 1e-4] [near $period 38e-6]
} -result {1 1}

test conversion-current-2 {a period holding fewer clocks than asked for fails} -body {
    lassign [currentCase] times currents edges clocks
    conversion::meanOverPeriod $times $currents $edges 10e-6 40 $clocks
} -returnCodes error -result {the DIR period holds 38 rising clock edges, fewer than 40}

test conversion-current-4 {a period 3 ns short of 32 us that holds 32 rising clock edges passes, and fails where the clock starts late} -body {
    set times {0 100e-6}
    set currents {3e-6 3e-6}
    set dir {16.6165e-6 32.654e-6 48.6132e-6}
    lassign [conversion::meanOverPeriod $times $currents $dir 15.5e-6 32 [clockEdges 11.5 60.5]] mean period
    list [near $mean 3e-6 1e-12] [near $period 31.9967e-6] \
        [catch {conversion::meanOverPeriod $times $currents $dir 15.5e-6 32 [clockEdges 20.5 60.5]} message] $message
} -result {1 1 1 {the DIR period holds 29 rising clock edges, fewer than 32}}

test conversion-current-3 {no whole period after the settle fails} -body {
    lassign [currentCase] times currents edges clocks
    conversion::meanOverPeriod $times $currents $edges 40e-6 32 $clocks
} -returnCodes error -match glob -result {no whole DIR period after*}

# Clock rising edges at 0.5 to 10.5 us, the window counter from 100, DIR edges
# at 3.2 and 6.7 us. The edge at 3.2 us is first sampled at 3.5 us and
# counted at 5.5 us, the one at 6.7 us at 7.5 and 9.5 us.
proc countingCase {} {
    set rising {}
    set cycles {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend rising [expr {0.5e-6 + $k * 1e-6}]
        lappend cycles [expr {100 + $k}]
    }
    set counts {0 0 0 0 0 1 1 1 1 2 2}
    return [list $rising $cycles $counts {3.2e-6 6.7e-6}]
}

test conversion-settle-1 {the settle is counted from the clock's first rising edge} -body {
    near [conversion::clockedSettle {11.5e-6 12.5e-6} 4 1e-6] 15.5e-6
} -result 1

test conversion-settle-2 {a clock that never rose fails} -body {
    conversion::clockedSettle {} 4 1e-6
} -returnCodes error -result {the clock never rose}

test conversion-counting-1 {a logic that counted every clock and edge passes on all 11 clocks} -body {
    lassign [countingCase] rising cycles counts dir
    conversion::checkCounting $rising $cycles $counts $dir 0 1e-6
} -result 11

test conversion-counting-2 {only the clocks from the settle on are checked} -body {
    lassign [countingCase] rising cycles counts dir
    conversion::checkCounting $rising $cycles $counts $dir 4e-6 1e-6
} -result 7

test conversion-counting-3 {a window counter that skipped a value fails} -body {
    lassign [countingCase] rising cycles counts dir
    lset cycles 6 107
    conversion::checkCounting $rising $cycles $counts $dir 0 1e-6
} -returnCodes error -result {the window counter went from 105 to 107 at the clock at 6.500 us}

test conversion-counting-4 {a count one clock ahead of the synchronizer fails} -body {
    lassign [countingCase] rising cycles counts dir
    lset counts 4 1
    conversion::checkCounting $rising $cycles $counts $dir 0 1e-6
} -returnCodes error -result {the DIR count rose by 1 by the clock at 4.500 us, where the DIR edges allow 0 to 0}

test conversion-counting-5 {a missed DIR edge fails} -body {
    lassign [countingCase] rising cycles counts dir
    lset counts 9 1
    lset counts 10 1
    conversion::checkCounting $rising $cycles $counts $dir 0 1e-6
} -returnCodes error -result {the DIR count rose by 1 by the clock at 10.500 us, where the DIR edges allow 2 to 2}

test conversion-counting-6 {an edge counted twice fails} -body {
    lassign [countingCase] rising cycles counts dir
    set counts {0 0 0 0 0 2 2 2 2 4 4}
    conversion::checkCounting $rising $cycles $counts $dir 0 1e-6
} -returnCodes error -result {the DIR count rose by 2 by the clock at 5.500 us, where the DIR edges allow 0 to 1}

test conversion-counting-7 {a garbled sample, a short sample list or too few clocks fail} -body {
    lassign [countingCase] rising cycles counts dir
    set garbled $counts
    lset garbled 3 x
    list [catch {conversion::checkCounting $rising $cycles $garbled $dir 0 1e-6} message] $message \
        [catch {conversion::checkCounting $rising [lrange $cycles 1 end] $counts $dir 0 1e-6} message] $message \
        [catch {conversion::checkCounting $rising $cycles $counts $dir 10e-6 1e-6} message] $message
} -result {1 {a counter sample is not an integer: '103', 'x'} 1 {11 clock edges against 10 counter and 11 count samples} 1 {fewer than two clocks to check after 10.0 us}}

cleanupTests
