# Converter figures from integrator direction (DIR) edges

source [file join [file dirname [info script]] wave.tcl]

namespace eval conversion {}

# Edges of DIR at or after from and before to.
proc conversion::edgesIn {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge < $to} {
            lappend inside $edge
        }
    }
    return $inside
}

# DIR edges in each reported window. A window ends at a VALID rise; the
# logic saw each DIR edge latency seconds after it happened, so the deck's
# window is shifted back by that much.
proc conversion::windowEdges {edges validTimes window latency minimumEdges} {
    if {[llength $validTimes] == 0} {
        error "the logic reported no window"
    }
    set counts {}
    foreach end $validTimes {
        set stop [expr {$end - $latency}]
        set seen [llength [edgesIn $edges [expr {$stop - $window}] $stop]]
        if {$seen < $minimumEdges} {
            error "only $seen DIR edges in the window ending at $end s, fewer than $minimumEdges"
        }
        lappend counts $seen
    }
    return $counts
}

# Logic count against DIR edges for each reported window. Returns the list
# of (logic count - deck count).
proc conversion::countErrors {edges validTimes counts window latency minimumEdges} {
    set seen [windowEdges $edges $validTimes $window $latency $minimumEdges]
    if {[llength $validTimes] != [llength $counts]} {
        error "[llength $validTimes] VALID pulses against [llength $counts] counts"
    }
    return [lmap count $counts deck $seen {expr {$count - $deck}}]
}

# Fail where two DIR edges lie closer than minimum seconds: DIR chattered,
# and no frequency read from it means anything.
proc conversion::checkSpacing {edges minimum} {
    set last -Inf
    foreach edge $edges {
        if {$edge - $last < $minimum} {
            error "DIR edges at $last and $edge s are closer than $minimum s"
        }
        set last $edge
    }
    return [llength $edges]
}

# Frequency from exactly count whole periods of DIR. edges holds both
# directions in time order. The first skip edges are dropped, and a period
# runs from one edge to the next edge of the same direction, two edges on.
proc conversion::wholePeriods {edges skip count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a whole number of periods is needed, not '$count'"
    }
    set last [expr {$skip + 2 * $count}]
    if {[llength $edges] <= $last} {
        set whole [expr {max(0, ([llength $edges] - $skip - 1) / 2)}]
        error "only $whole whole DIR periods after the first $skip edges, not $count"
    }
    set span [expr {[lindex $edges $last] - [lindex $edges $skip]}]
    if {$span <= 0} {
        error "DIR edges are not in time order"
    }
    return [expr {$count / $span}]
}

# Slope between two temperatures, in the frequency's unit per kelvin.
proc conversion::slope {temperature1 frequency1 temperature2 frequency2} {
    if {$temperature2 == $temperature1} {
        error "equal temperatures"
    }
    return [expr {($frequency2 - $frequency1) / double($temperature2 - $temperature1)}]
}

# Slope between two temperatures against a target in Hz/K, in percent.
proc conversion::slopeErrorPercent {temperature1 frequency1 temperature2 frequency2 target} {
    set slope [slope $temperature1 $frequency1 $temperature2 $frequency2]
    return [expr {100.0 * ($slope / $target - 1.0)}]
}

# Frequency change between two supplies as an equivalent temperature, from
# the measured slope df/dT. Always positive.
proc conversion::shiftCelsius {frequencyLow frequencyHigh slope} {
    if {$frequencyLow <= 0 || $frequencyHigh <= 0} {
        error "frequencies must be positive"
    }
    if {$slope <= 0} {
        error "the slope must be positive, not $slope"
    }
    return [expr {abs(double($frequencyHigh) - $frequencyLow) / $slope}]
}

# Time from release to the count-th DIR edge after it, in seconds.
proc conversion::toggleDelay {edges release count} {
    set after [edgesIn $edges $release Inf]
    if {[llength $after] < $count} {
        error "only [llength $after] DIR edges after release, not $count"
    }
    return [expr {[lindex $after [expr {$count - 1}]] - $release}]
}

# Toggles of a signal in each window that ends at one of ends and lasts
# window seconds.
proc conversion::togglesPerWindow {edges ends window} {
    if {[llength $ends] == 0} {
        error "no window to look in"
    }
    return [lmap end $ends {llength [edgesIn $edges [expr {$end - $window}] $end]}]
}

# Mean supply current over exactly one DIR period, the first that starts
# after settle. edges holds both directions in time order. The period must
# hold at least minimumClocks clocks. Returns the mean and the period.
proc conversion::meanOverPeriod {times currents edges settle minimumClocks clockPeriod} {
    set after [edgesIn $edges $settle Inf]
    if {[llength $after] < 3} {
        error "no whole DIR period after [expr {$settle * 1e6}] us"
    }
    set from [lindex $after 0]
    set to [lindex $after 2]
    # In the current bench DIR switches on the steps that the clock edges
    # force, so a period of 32 clocks can read a few ps short. A shortfall of
    # up to 1 ns counts as whole clocks.
    set clocks [expr {($to - $from) / $clockPeriod}]
    if {($to - $from) + 1e-9 < $minimumClocks * $clockPeriod} {
        error "the DIR period holds [format %.1f $clocks] clocks, fewer than $minimumClocks"
    }
    return [list [wave::mean $times $currents $from $to] [expr {$to - $from}]]
}
