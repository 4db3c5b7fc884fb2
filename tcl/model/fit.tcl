# Converter model parameters from block runs

source [file join [file dirname [file dirname [file normalize [info script]]]] linefit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] wave.tcl]

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    # Coefficients a polynomial carries in the model
    variable order 4
}

proc fit::thermalVoltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

proc fit::asinh {x} {
    return [expr {log($x + sqrt($x * $x + 1.0))}]
}

# I5, n and the path's offset voltage from I_OUT at three gate differences,
# one temperature: I = I5 / (2 sinh((dV + vos) / (n U_T))). I5 makes the middle
# point exact, and n and vos are the least-squares pair for the other two,
# with n held between the bounds. The drawn core bends less with the code than
# the sinh law of its loop devices, because the copies that form I_D2 - I_D1
# carry ratio errors that scale with x, so n here is an effective factor.
proc fit::core {points celsius {bounds {1.0 6.0}}} {
    if {[llength $points] != 3} {
        error "the core fit needs three codes, not [llength $points]"
    }
    foreach point $points {
        lassign $point difference current
        if {![string is double -strict $difference] || ![string is double -strict $current]
                || $current <= 0.0 || $difference <= 0.0} {
            error "bad core point '$point'"
        }
    }
    set points [lsort -real -index 0 $points]
    lassign $points first middle last
    if {[lindex $middle 0] - [lindex $first 0] <= 0.0 || [lindex $last 0] - [lindex $middle 0] <= 0.0} {
        error "the three codes give no three distinct gate differences"
    }
    lassign $bounds lowest highest
    set thermal [thermalVoltage $celsius]

    set best {}
    for {set step 0} {$step <= 200} {incr step} {
        set factor [expr {$lowest + ($highest - $lowest) * $step / 200.0}]
        for {set offsetStep -500} {$offsetStep <= 500} {incr offsetStep} {
            set offset [expr {$offsetStep * 1e-5}]
            if {[lindex $first 0] + $offset <= 0.0} continue
            set bias [expr {2.0 * [lindex $middle 1] * sinh(([lindex $middle 0] + $offset) / ($factor * $thermal))}]
            set sum 0.0
            set worst 0.0
            foreach point [list $first $last] {
                lassign $point difference current
                set model [expr {$bias / (2.0 * sinh(($difference + $offset) / ($factor * $thermal)))}]
                set residual [expr {$model / $current - 1.0}]
                set sum [expr {$sum + $residual * $residual}]
                set worst [expr {max($worst, abs($residual))}]
            }
            if {$best eq "" || $sum < [lindex $best 0]} {
                set best [list $sum $factor $offset $bias $worst]
            }
        }
    }
    if {$best eq ""} {
        error "no offset keeps the gate differences positive at $celsius C"
    }
    lassign $best sum factor offset bias worst
    return [dict create bias $bias factor $factor offset $offset residual $worst]
}

# I5 at one temperature from one point, with n and the offset known
proc fit::bias {difference current celsius factor offset} {
    set x [expr {($difference + $offset) / ($factor * [thermalVoltage $celsius])}]
    return [expr {2.0 * $current * sinh($x)}]
}

# Least-squares polynomial about origin, padded to the model's order
proc fit::polynomial {xs ys origin {degree 3}} {
    variable order
    set degree [expr {min($degree, [llength $xs] - 1)}]
    set coefficients [linefit::polyfit $xs $ys $degree $origin]
    while {[llength $coefficients] < $order} {
        lappend coefficients 0.0
    }
    return $coefficients
}

proc fit::evaluate {coefficients x origin} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * ($x - $origin) + $coefficient}]
    }
    return $sum
}

# One loop run on the stand-in current: the ramp slopes between two levels
# inside the window, the thresholds, the delay from each threshold crossing
# to the DIR edge that ends the ramp, and the period between the first and
# the third DIR edges. DIR falls when VINT reaches VH. A comparator's offset
# can trip it before VINT reaches its threshold, so each crossing is taken on
# the straight ramp, and a delay can come out negative.
proc fit::loop {data level} {
    set times [wave::column $data time]
    set vint [wave::column $data v(vint)]
    set dir [wave::column $data v(dir)]
    set high [lindex [wave::column $data v(vrefc)] end]
    set low [lindex [wave::column $data v(vl)] end]
    if {$high - $low < 0.1} {
        error "window of [expr {$high - $low}] V between the thresholds"
    }

    set edges [wave::cross $times $dir $level both]
    if {[llength $edges] < 3} {
        error "only [llength $edges] DIR edges in the loop run"
    }
    lassign $edges fall rise again
    set falls [wave::cross $times $dir $level fall]
    if {[lindex $falls 0] != $fall} {
        error "the first DIR edge is not a fall"
    }

    # Up ramp before the fall, down ramp between the fall and the rise
    set lower [expr {$low + 0.25 * ($high - $low)}]
    set upper [expr {$high - 0.25 * ($high - $low)}]
    set upLow [lindex [wave::cross $times $vint $lower rise] 0]
    set upHigh [lindex [wave::cross $times $vint $upper rise] 0]
    set downHigh [lsearch -inline -real -bisect [wave::cross $times $vint $upper fall] $rise]
    set downLow [lsearch -inline -real -bisect [wave::cross $times $vint $lower fall] $rise]
    foreach name {upLow upHigh downHigh downLow} {
        if {[set $name] eq ""} {
            error "VINT never made its $name crossing"
        }
    }
    if {!($upLow < $upHigh && $upHigh < $fall && $fall < $downHigh && $downHigh < $downLow && $downLow < $rise)} {
        error "the loop run's crossings are out of order"
    }

    set span [expr {$upper - $lower}]
    set riseRate [expr {$span / ($upHigh - $upLow)}]
    set fallRate [expr {$span / ($downLow - $downHigh)}]
    set highCross [expr {$upHigh + ($high - $upper) / $riseRate}]
    set lowCross [expr {$downLow + ($lower - $low) / $fallRate}]
    return [dict create \
        high $high low $low \
        rise_rate $riseRate \
        fall_rate $fallRate \
        delay_high [expr {$fall - $highCross}] \
        delay_low [expr {$rise - $lowCross}] \
        period [expr {$again - $fall}]]
}

# Charge that each ROT exchange adds, as a time of the settled current: the
# integral of the current's excess from each exchange until a microsecond
# before the next, over the value that it has settled to by then.
proc fit::rotationTimes {times currents exchanges end} {
    set results {}
    foreach start $exchanges stop [concat [lrange $exchanges 1 end] $end] {
        set settle [expr {$stop - 1e-6}]
        set settled [wave::at $times $currents $settle]
        if {$settled <= 0.0} {
            error "no integrator current before [expr {$stop * 1e6}] us"
        }
        set mean [wave::mean $times $currents $start $settle]
        lappend results [expr {($mean - $settled) * ($settle - $start) / $settled}]
    }
    return $results
}
