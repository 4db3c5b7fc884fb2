# Loop-gain phase margin and tail headroom from ngspice wrdata tables

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval phase {
    namespace export read_table column loop margin headroom
}

# Read a wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict with the header names and the rows, each a list of numbers.
proc phase::read_table {path {minimumRows 1}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 1 + $minimumRows} {
        error "$path: expected a header and at least $minimumRows rows, found [llength $lines] lines"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: first line is not a header"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lappend rows [wave::fields $path $number $line [llength $names]]
    }
    return [dict create names $names rows $rows path $path]
}

# Values of one named column. A complex vector takes two columns under one name,
# so part 1 picks its second (imaginary) column.
proc phase::column {table name {part 0}} {
    set names [dict get $table names]
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "[dict get $table path]: no column $name"
    }
    incr index $part
    if {$index >= [llength $names] || [lindex $names $index] ne $name} {
        error "[dict get $table path]: column $name has no part $part"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Frequency, real and imaginary parts of a complex loop gain from an AC table
proc phase::loop {table name} {
    set frequency [phase::column $table [lindex [dict get $table names] 0]]
    set real [phase::column $table $name 0]
    set imaginary [phase::column $table $name 1]
    if {[llength $frequency] < 3} {
        error "[dict get $table path]: too few frequency points"
    }
    set previous 0
    set points {}
    foreach f $frequency re $real im $imaginary {
        if {$f <= $previous} {
            error "[dict get $table path]: frequency not positive and rising at $f"
        }
        set previous $f
        lappend points [list $f $re $im]
    }
    return $points
}

# Phase margin in degrees of a loop gain given as {frequency re im} points.
# The loop gain is taken with the sign that makes it positive at low frequency,
# so the margin is 180 degrees plus its unwrapped phase at the unity crossing.
proc phase::margin {points} {
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set phases {}
    set last {}
    foreach point $points {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0.0} {
            error "loop gain is zero at $f Hz"
        }
        set angle [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last ne ""} {
            while {$angle - $last > 180.0} {set angle [expr {$angle - 360.0}]}
            while {$angle - $last < -180.0} {set angle [expr {$angle + 360.0}]}
        }
        set last $angle
        lappend magnitudes $magnitude
        lappend phases $angle
    }

    if {abs([lindex $phases 0]) >= 90.0} {
        error "loop gain is inverted at the lowest frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain is below unity at the lowest frequency"
    }

    # first fall through unity, interpolated on log frequency and log magnitude
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $magnitudes $k] < 1.0} {
            set x0 [expr {log([lindex $points $k-1 0])}]
            set x1 [expr {log([lindex $points $k 0])}]
            set y0 [expr {log([lindex $magnitudes $k-1])}]
            set y1 [expr {log([lindex $magnitudes $k])}]
            set share [expr {$y0 / ($y0 - $y1)}]
            set phase [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
            set crossing [expr {exp($x0 + $share * ($x1 - $x0))}]
            return [dict create margin [expr {180.0 + $phase}] frequency $crossing]
        }
    }
    error "loop gain never falls to unity in the sweep"
}

# Saturation headroom of a device: |VDS| - |VDSAT|
proc phase::headroom {vds vdsat} {
    foreach value [list $vds $vdsat] {
        if {![string is double -strict $value]} {
            error "headroom needs numbers, got '$value'"
        }
    }
    return [expr {abs($vds) - abs($vdsat)}]
}
