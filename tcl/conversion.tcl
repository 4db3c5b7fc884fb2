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
# hold at least minimumClocks rising edges of the clock (clockEdges), so that
# the logic's activity of that many clocks is in the mean. Returns the mean
# and the period.
proc conversion::meanOverPeriod {times currents edges settle minimumClocks clockEdges} {
    set after [edgesIn $edges $settle Inf]
    if {[llength $after] < 3} {
        error "no whole DIR period after [expr {$settle * 1e6}] us"
    }
    set from [lindex $after 0]
    set to [lindex $after 2]
    set clocks [llength [edgesIn $clockEdges $from $to]]
    if {$clocks < $minimumClocks} {
        error "the DIR period holds $clocks rising clock edges, fewer than $minimumClocks"
    }
    return [list [wave::mean $times $currents $from $to] [expr {$to - $from}]]
}

# Start of the current bench's averaging: settleClocks clock periods after the
# clock's first rising edge. The bench starts its clock late, so that the
# logic runs only from a few clocks before the DIR period it averages over.
proc conversion::clockedSettle {clockEdges settleClocks clockPeriod} {
    if {[llength $clockEdges] == 0} {
        error "the clock never rose"
    }
    return [expr {[lindex $clockEdges 0] + $settleClocks * $clockPeriod}]
}

# Checks that the logic counted while its current was averaged. cycles and
# counts are the window counter and the DIR count half a clock after each
# rising clock edge. From the first edge at or after from on, the window
# counter must rise by one each clock, and the count by the DIR edges that
# reached it: an edge reaches the count at the second rising edge after the
# first one that samples it, so an edge three clocks or more before a clock
# has been counted by it, and one less than two clocks before has not.
# Returns the number of clocks checked.
proc conversion::checkCounting {risingEdges cycles counts dirEdges from clockPeriod} {
    if {[llength $cycles] != [llength $risingEdges] || [llength $counts] != [llength $risingEdges]} {
        error "[llength $risingEdges] clock edges against [llength $cycles] counter and [llength $counts] count samples"
    }
    set checked {}
    foreach edge $risingEdges cycle $cycles count $counts {
        if {![string is integer -strict $cycle] || ![string is integer -strict $count]} {
            error "a counter sample is not an integer: '$cycle', '$count'"
        }
        if {$edge >= $from} {
            lappend checked [list $edge $cycle $count]
        }
    }
    if {[llength $checked] < 2} {
        error "fewer than two clocks to check after [expr {$from * 1e6}] us"
    }
    lassign [lindex $checked 0] first previous firstCount
    foreach item [lrange $checked 1 end] {
        lassign $item edge cycle count
        set at [format %.3f [expr {$edge * 1e6}]]
        if {$cycle != $previous + 1} {
            error "the window counter went from $previous to $cycle at the clock at $at us"
        }
        set previous $cycle
        set least [llength [edgesIn $dirEdges [expr {$first - 2 * $clockPeriod}] [expr {$edge - 3 * $clockPeriod}]]]
        set most [llength [edgesIn $dirEdges [expr {$first - 3 * $clockPeriod}] [expr {$edge - 2 * $clockPeriod}]]]
        set rise [expr {$count - $firstCount}]
        if {$rise < $least || $rise > $most} {
            error "the DIR count rose by $rise by the clock at $at us, where the DIR edges allow $least to $most"
        }
    }
    return [llength $checked]
}
