# comparator benches: delays on the corner's own ramp, trip points and planted offset, spurious trips and current

source [file join [file dirname [file normalize [info script]]] conv_chop.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval bench {
    # reset and first settling are over by then
    variable settled 2e-6
    # a planted offset that moves each state's trip by less than this did not act
    variable plantedMinimum 5e-3
}

proc bench::table {folder name} {
    return [phase::read_table [file join $folder $name] 10]
}

proc bench::times {table} {
    return [phase::column $table [lindex [dict get $table names] 0]]
}

# Level of a supply, from its last sample
proc bench::supply {table side} {
    return [lindex [phase::column $table supply_$side] end]
}

# Delays of each comparator in both ROT states at both supplies, from the
# integrator's own ramps, and the slope of each ramp before its threshold
proc bench::delays {table} {
    variable settled
    set times [bench::times $table]
    set lines {}
    set shift 0.0
    foreach {comparator prefix input direction} {vh dh up rise vl dl down fall} {
        set all {}
        foreach side {lo hi} {
            set supply [bench::supply $table $side]
            set both {}
            foreach state {0 1} {
                set output [phase::column $table v($prefix\_$side$state)]
                set delay [conv::delay $times [phase::column $table $input] $direction $output $supply $settled]
                set delays($side$state) $delay
                lappend both $delay
            }
            lappend lines [format "delay_%s_%s_ns = %.2f" $comparator $side [expr {[conv::worst {*}$both] * 1e9}]]
            lappend all {*}$both
        }
        foreach state {0 1} {
            set shift [conv::worst $shift [conv::shift $delays(lo$state) $delays(hi$state)]]
        }
        lappend lines [format "delay_%s_ns = %.2f" $comparator [expr {max(max([lindex $all 0], [lindex $all 1]), max([lindex $all 2], [lindex $all 3])) * 1e9}]]
        set slope [conv::slope $times [phase::column $table $input] 0.02 $direction]
        lappend lines [format "ramp_%s_mv_us = %.2f" $comparator [expr {$slope * 1e-3}]]
    }
    lappend lines [format "delay_shift_ns = %.2f" [expr {$shift * 1e9}]]
    return $lines
}

# Trip offsets on the slow ramp, positive when late, each the mean of the two
# ROT states at one supply
proc bench::trips {table} {
    variable settled
    set times [bench::times $table]
    set ramp [phase::column $table v(ramp)]
    set lines {}
    set worst {}
    foreach {comparator prefix} {vh th vl tl} {
        set means {}
        foreach side {lo hi} {
            set supply [bench::supply $table $side]
            foreach state {0 1} {
                set trip($side$state) [conv::trip $times $ramp [phase::column $table v($prefix\_$side$state)] $supply $settled]
            }
            lappend means [expr {($trip(${side}0) + $trip(${side}1)) / 2.0}]
        }
        foreach state {0 1} {
            lappend lines [format "trip_%s_rot%d_mv = %.3f" $comparator $state [expr {[conv::signed_worst [list $trip(lo$state) $trip(hi$state)]] * 1e3}]]
        }
        set mean [conv::signed_worst $means]
        lappend lines [format "trip_%s_mv = %.3f" $comparator [expr {$mean * 1e3}]]
        lappend worst $mean
    }
    lappend lines [format "trip_offset_mv = %.3f" [expr {[conv::signed_worst $worst] * 1e3}]]
    return $lines
}

# What the two ROT states leave of the planted offset: the planted pair's
# mean trip against the reference pair's, both on the wide ramp
proc bench::planted {table} {
    variable settled
    variable plantedMinimum
    set times [bench::times $table]
    set ramp [phase::column $table v(wide)]
    set supply [bench::supply $table lo]
    set lines {}
    set residuals {}
    foreach {comparator reference planted} {vh rh ph vl rl pl} {
        set shifts {}
        foreach state {0 1} {
            set built [conv::trip $times $ramp [phase::column $table v($reference$state)] $supply $settled]
            set moved [conv::trip $times $ramp [phase::column $table v($planted$state)] $supply $settled]
            set shift [expr {$moved - $built}]
            if {abs($shift) < $plantedMinimum} {
                error "the planted offset moved the $comparator trip in ROT state $state by only [format %.2f [expr {$shift * 1e3}]] mV"
            }
            lappend lines [format "planted_%s_rot%d_mv = %.3f" $comparator $state [expr {$shift * 1e3}]]
            lappend shifts $shift
        }
        if {[lindex $shifts 0] * [lindex $shifts 1] > 0} {
            error "the planted offset moved both $comparator states the same way, so ROT did not exchange the inputs"
        }
        set residual [conv::mean_of $shifts]
        lappend lines [format "chop_residual_%s_mv = %.3f" $comparator [expr {$residual * 1e3}]]
        lappend residuals $residual
    }
    lappend lines [format "chop_residual_mv = %.3f" [expr {[conv::signed_worst $residuals] * 1e3}]]
    return $lines
}

# Falls of the held comparators' outputs while ROT toggles both ways
proc bench::holds {table} {
    variable settled
    set times [bench::times $table]
    set rot [phase::column $table v(rot_t_nom)]
    set level [expr {[tcl::mathfunc::max {*}$rot] / 2.0}]
    set rises [llength [wave::cross $times $rot $level rise]]
    set drops [llength [wave::cross $times $rot $level fall]]
    if {$rises < 2 || $drops < 2} {
        error "ROT toggled $rises times up and $drops times down, at least twice each way is needed"
    }
    set hold {}
    foreach name {hold_h_offset hold_l_offset} {
        lappend hold [wave::mean $times [phase::column $table $name] $settled [lindex $times end]]
    }
    set hold [tcl::mathfunc::min {*}$hold]
    if {$hold <= 0} {
        error "VINT was not held on the inactive side of its threshold"
    }
    set count 0
    foreach name {hh_lo hl_lo hh_hi hl_hi} {
        set side [lindex [split $name _] 1]
        incr count [conv::falls $times [phase::column $table v($name)] [bench::supply $table $side] $settled]
    }
    return [list "spurious_trips = $count" "rot_edges = [expr {$rises + $drops}]" [format "hold_mv = %.2f" [expr {$hold * 1e3}]]]
}

# Mean supply current of each comparator after the first settling, over
# the ROT toggles
proc bench::currents {table} {
    variable settled
    set times [bench::times $table]
    set lines {}
    set all {}
    foreach comparator {vh vl} {
        set current [wave::mean $times [phase::column $table idd_$comparator] $settled [lindex $times end]]
        lappend lines [format "idd_%s_ua = %.4f" $comparator [expr {$current * 1e6}]]
        lappend all $current
    }
    lappend lines [format "idd_ua = %.4f" [expr {[tcl::mathfunc::max {*}$all] * 1e6}]]
    return $lines
}

# Figures of one bench's files: delay, trip or toggle
proc bench::figures {folder group} {
    switch -- $group {
        delay {
            return [bench::delays [bench::table $folder comparator_delay.txt]]
        }
        trip {
            set lines [bench::trips [bench::table $folder comparator_trip.txt]]
            lappend lines {*}[bench::planted [bench::table $folder comparator_planted.txt]]
            return $lines
        }
        toggle {
            set lines [bench::holds [bench::table $folder comparator_hold.txt]]
            lappend lines {*}[bench::currents [bench::table $folder comparator_idd.txt]]
            return $lines
        }
    }
    error "the bench is delay, trip or toggle, not \"$group\""
}

post::main conv_comparator_post {
    if {[llength $::argv] != 1} {
        error "usage: conv_comparator_post.tcl delay|trip|toggle"
    }
    bench::figures [post::folder] [lindex $::argv 0]
}
