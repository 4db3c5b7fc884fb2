# Waveform files from ngspice's wrdata, and their edges

namespace eval wave {
    namespace export read cross column
}

# The numbers of one line of a table, or an error naming the line. ngspice
# prints nan and inf where a simulation went wrong, so those fail too.
proc wave::fields {path number line width} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
        error "$path line $number: [llength $fields] fields where $width were expected"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
            error "$path line $number: '$field' is not a number"
        }
    }
    return $fields
}

# Read a file written with wr_singlescale and wr_vecnames set. Returns a dict
# of column name to list of numbers, the first column being the scale.
proc wave::read {path {wanted {}}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set stream [open $path]
    set lines [split [string trim [::read $stream]] \n]
    close $stream
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [lindex $lines 0]
    foreach name $wanted {
        if {$name ni $names} {
            error "$path has no column $name"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set index 0
        foreach field [fields $path $row $line $width] {
            lset columns $index end+1 $field
            incr index
        }
    }
    set result {}
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name"
    }
    return [dict get $data $name]
}

# Times where values cross level, by linear interpolation. direction is
# rise, fall or both.
proc wave::cross {times values level {direction both}} {
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both, not $direction"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $lastTime} {
            error "time runs backwards at $time"
        }
        set rising [expr {$lastValue < $level && $value >= $level}]
        set falling [expr {$lastValue > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            lappend found [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Value at time t, by linear interpolation.
proc wave::at {times values t} {
    set count [llength $times]
    if {$count == 0 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean of values over [from, to], by the trapezoid rule.
proc wave::mean {times values from to} {
    if {$to <= $from} {
        error "empty interval $from to $to"
    }
    set area 0.0
    set previousTime $from
    set previousValue [at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime $time
        set previousValue $value
    }
    set last [at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previousValue) * ($to - $previousTime)}]
    return [expr {$area / ($to - $from)}]
}
