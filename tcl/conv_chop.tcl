# Trip points, spurious trips and ramp slopes of the chopped comparators

source [file join [file dirname [file normalize [info script]]] conv_delay.tcl]

namespace eval conv {
    namespace export trip falls slope signed_worst mean_of
}

# Value of ramp where the active-low output first falls through half of its
# supply at or after time start. The output must be high at start.
proc conv::trip {times ramp output supply {start 0.0}} {
    set level [expr {$supply / 2.0}]
    if {[wave::at $times $output $start] <= $level} {
        error "output is low at $start, so no trip can be found"
    }
    set time [conv::crossing $times $output $level fall $start]
    return [wave::at $times $ramp $time]
}

# Number of falls of an active-low output through half of its supply after
# time start
proc conv::falls {times output supply {start 0.0}} {
    set count 0
    foreach time [wave::cross $times $output [expr {$supply / 2.0}] fall] {
        if {$time >= $start} {
            incr count
        }
    }
    return $count
}

# Slope of values over the last span before they cross zero in the given
# direction, in the values' unit per second. A falling input gives the size
# of its slope.
proc conv::slope {times values span direction} {
    if {$span <= 0} {
        error "span must be positive"
    }
    set sign [expr {$direction eq "fall" ? -1.0 : 1.0}]
    set end [conv::crossing $times $values 0.0 $direction]
    set begin [conv::crossing $times $values [expr {-$sign * $span}] $direction]
    if {$end <= $begin} {
        error "the input crosses zero before it crosses [expr {-$sign * $span}]"
    }
    return [expr {$span / ($end - $begin)}]
}

# Of several values, the one farthest from zero, with its sign
proc conv::signed_worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc conv::mean_of {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
