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

# Logic count against DIR edges for each reported window. A window ends at
# a VALID rise; the logic saw each DIR edge latency seconds after it
# happened, so the deck's window is shifted back by that much. Returns the
# list of (logic count - deck count).
proc conversion::countErrors {edges validTimes counts window latency minimumEdges} {
    if {[llength $validTimes] == 0} {
        error "the logic reported no window"
    }
    if {[llength $validTimes] != [llength $counts]} {
        error "[llength $validTimes] VALID pulses against [llength $counts] counts"
    }
    set errors {}
    foreach end $validTimes count $counts {
        set stop [expr {$end - $latency}]
        set seen [llength [edgesIn $edges [expr {$stop - $window}] $stop]]
        if {$seen < $minimumEdges} {
            error "only $seen DIR edges in the window ending at $end s, fewer than $minimumEdges"
        }
        lappend errors [expr {$count - $seen}]
    }
    return $errors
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

# Pulse frequency from rising DIR edges, after dropping the first skip.
proc conversion::steadyFrequency {risingEdges skip} {
    set kept [lrange $risingEdges $skip end]
    if {[llength $kept] < 2} {
        error "no whole period of DIR after the first $skip"
    }
    return [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
}

# Frequency change between two supplies as an equivalent temperature, for a
# frequency proportional to absolute temperature. Always positive.
proc conversion::shiftCelsius {frequencyLow frequencyHigh temperature} {
    if {$frequencyLow <= 0 || $frequencyHigh <= 0} {
        error "frequencies must be positive"
    }
    set mean [expr {0.5 * ($frequencyLow + $frequencyHigh)}]
    return [expr {abs($frequencyHigh - $frequencyLow) / $mean * ($temperature + 273.15)}]
}

# Slope between two temperatures against a target in Hz/K, in percent.
proc conversion::slopeErrorPercent {temperature1 frequency1 temperature2 frequency2 target} {
    if {$temperature2 == $temperature1} {
        error "equal temperatures"
    }
    set slope [expr {($frequency2 - $frequency1) / double($temperature2 - $temperature1)}]
    return [expr {100.0 * ($slope / $target - 1.0)}]
}

# Time from release to the count-th DIR edge after it, in seconds.
proc conversion::toggleDelay {edges release count} {
    set after [edgesIn $edges $release Inf]
    if {[llength $after] < $count} {
        error "only [llength $after] DIR edges after release, not $count"
    }
    return [expr {[lindex $after [expr {$count - 1}]] - $release}]
}

# Mean of a supply current over the last periods whole DIR periods.
proc conversion::meanOverPeriods {times currents risingEdges periods} {
    if {[llength $risingEdges] < $periods + 1} {
        error "only [llength $risingEdges] rising DIR edges, fewer than $periods whole periods"
    }
    set to [lindex $risingEdges end]
    set from [lindex $risingEdges end-$periods]
    return [wave::mean $times $currents $from $to]
}
