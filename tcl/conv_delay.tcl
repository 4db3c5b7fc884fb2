# Comparator delays from sampled waveforms

source [file join [file dirname [file normalize [info script]]] phase.tcl]

namespace eval conv {
    namespace export crossing delay worst shift
}

# Time at which values cross level in the given direction (rise or fall),
# at or after time start, by linear interpolation between samples.
proc conv::crossing {times values level direction {start -inf}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "need two or more samples of time and value"
    }
    foreach time [wave::cross $times $values $level $direction] {
        if {$time >= $start} {
            return $time
        }
    }
    error "no $direction through $level after $start"
}

# Delay from the input difference crossing zero (in the input's direction) to the
# active-low output falling through half of its supply, both at or after time
# start. The output must be high at start, and its first fall counts, so a
# comparator that trips early gives a negative delay.
proc conv::delay {times difference direction output supply {start -inf}} {
    set level [expr {$supply / 2.0}]
    set first [expr {$start == -Inf ? [lindex $output 0] : [wave::at $times $output $start]}]
    if {$first <= $level} {
        error "output starts low, so no trip can be timed"
    }
    set input [conv::crossing $times $difference 0.0 $direction $start]
    set trip [conv::crossing $times $output $level fall $start]
    return [expr {$trip - $input}]
}

# Larger of two delays
proc conv::worst {first second} {
    return [expr {max($first, $second)}]
}

# Size of the change between the two supplies
proc conv::shift {low high} {
    return [expr {abs($high - $low)}]
}
