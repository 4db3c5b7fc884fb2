# Gain over the trim codes: slope, rotation average, reach and step

namespace eval trimcodes {
    namespace export gains reach steps stepMax difference
    variable codes 128
}

# Rows of {code rotation temperature current} to a list of gains indexed
# by code. A code's gain is its slope between the two temperatures that the
# rows hold, as the mean over the rotation states in $states (both, as a
# conversion window sees them, unless told). Every code must appear once in
# each of those states at each temperature, and in no other state.
proc trimcodes::gains {rows {states {0 1}}} {
    variable codes
    set temperatures {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "row '$row' is not {code rotation temperature current}"
        }
        lassign $row code rotation temperature current
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "code $code is not one of 0 to [expr {$codes - 1}]"
        }
        if {[lsearch -exact -real $states $rotation] < 0} {
            error "rotation $rotation is not one of $states"
        }
        if {$current <= 0.0} {
            error "code $code, rotation $rotation: current $current is not positive"
        }
        set index [lsearch -exact -real $temperatures $temperature]
        if {$index < 0} {
            lappend temperatures $temperature
        } else {
            set temperature [lindex $temperatures $index]
        }
        set key [expr {round($code)}],[expr {round($rotation)}],$temperature
        if {[info exists seen($key)]} {
            error "code $code, rotation $rotation at $temperature C appears twice"
        }
        set seen($key) $current
    }
    if {[llength $temperatures] != 2} {
        error "the rows hold [llength $temperatures] temperatures, not 2"
    }
    lassign [lsort -real $temperatures] cold hot

    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        set slope 0.0
        foreach rotation $states {
            foreach temperature [list $cold $hot] {
                if {![info exists seen($code,$rotation,$temperature)]} {
                    error "code $code, rotation $rotation at $temperature C is missing"
                }
            }
            set slope [expr {$slope + ($seen($code,$rotation,$hot) - $seen($code,$rotation,$cold)) / ($hot - $cold) / [llength $states]}]
        }
        if {$slope <= 0.0} {
            error "code $code: slope $slope is not positive"
        }
        lappend result $slope
    }
    return $result
}

# Gain at one code against another, in percent
proc trimcodes::reach {gains code reference} {
    set gain [lindex $gains $code]
    set base [lindex $gains $reference]
    if {$gain eq "" || $base eq ""} {
        error "code $code or $reference is out of range"
    }
    return [expr {100.0 * ($gain / $base - 1.0)}]
}

# Steps between adjacent codes, in percent of the lower gain; a fall counts
# by its magnitude
proc trimcodes::steps {gains} {
    if {[llength $gains] < 2} {
        error "fewer than two codes"
    }
    set result {}
    set previous [lindex $gains 0]
    foreach gain [lrange $gains 1 end] {
        set lower [expr {min($gain, $previous)}]
        lappend result [expr {100.0 * abs($gain - $previous) / $lower}]
        set previous $gain
    }
    return $result
}

# Largest step between adjacent codes, in percent of the lower gain
proc trimcodes::stepMax {gains} {
    tcl::mathfunc::max {*}[steps $gains]
}

# Largest difference, in percentage points, between two sweeps of the same
# codes in any step or in either reach against the reference code
proc trimcodes::difference {gains other reference} {
    if {[llength $gains] != [llength $other]} {
        error "the sweeps hold [llength $gains] and [llength $other] codes"
    }
    set largest 0.0
    foreach step [steps $gains] otherStep [steps $other] {
        set largest [expr {max($largest, abs($step - $otherStep))}]
    }
    foreach code {0 end} {
        set change [expr {[reach $gains $code $reference] - [reach $other $code $reference]}]
        set largest [expr {max($largest, abs($change))}]
    }
    return $largest
}
