# Gain over the trim codes: rotation average, reach and step

namespace eval trimcodes {
    namespace export gains reach stepMax
    variable codes 128
}

# Rows of {code rotation current} to a list of gains indexed by code.
# Each code must appear once in each rotation state, and the gain is the
# mean of the two, as a conversion window sees it.
proc trimcodes::gains {rows} {
    variable codes
    foreach row $rows {
        lassign $row code rotation current
        if {$code != round($code) || $code < 0 || $code >= $codes} {
            error "code $code is not one of 0 to [expr {$codes - 1}]"
        }
        if {$rotation != 0 && $rotation != 1} {
            error "rotation $rotation is neither 0 nor 1"
        }
        if {$current <= 0.0} {
            error "code $code, rotation $rotation: current $current is not positive"
        }
        set key [expr {round($code)}],[expr {round($rotation)}]
        if {[info exists seen($key)]} {
            error "code $code, rotation $rotation appears twice"
        }
        set seen($key) $current
    }

    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach rotation {0 1} {
            if {![info exists seen($code,$rotation)]} {
                error "code $code, rotation $rotation is missing"
            }
        }
        lappend result [expr {($seen($code,0) + $seen($code,1)) / 2.0}]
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

# Largest step between adjacent codes, in percent of the lower gain
proc trimcodes::stepMax {gains} {
    if {[llength $gains] < 2} {
        error "fewer than two codes"
    }
    set largest 0.0
    set previous [lindex $gains 0]
    foreach gain [lrange $gains 1 end] {
        set lower [expr {min($gain, $previous)}]
        set step [expr {100.0 * abs($gain - $previous) / $lower}]
        if {$step > $largest} {
            set largest $step
        }
        set previous $gain
    }
    return $largest
}
