# Loop gain by Tian's double injection, and the probed copy of a subcircuit

source [file join [file dirname [file normalize [info script]]] phase.tcl]

namespace eval loopgain {}

# Complex numbers as {re im}
proc loopgain::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc loopgain::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Loop gain from the two injections at one break. tv is -v(driver side) /
# v(load side) with the series source driven, and ti is the current into the
# driver side over the current into the load side with the shunt source
# driven. Tian's return ratio is (tv*ti - 1) / (tv + ti + 2).
proc loopgain::tian {tv ti} {
    set numerator [add [multiply $tv $ti] {-1.0 0.0}]
    set denominator [add [add $tv $ti] {2.0 0.0}]
    return [divide $numerator $denominator]
}

# Loop gain points {frequency re im} from a table with complex columns tv and ti
proc loopgain::points {table} {
    set frequencies [phase::column $table [lindex [dict get $table names] 0]]
    set points {}
    foreach f $frequencies \
            tvr [phase::column $table tv 0] tvi [phase::column $table tv 1] \
            tir [phase::column $table ti 0] tii [phase::column $table ti 1] {
        lassign [tian [list $tvr $tvi] [list $tir $tii]] re im
        lappend points [list $f $re $im]
    }
    return $points
}

# Lines of one subcircuit, continuation lines joined, comments dropped
proc loopgain::subcircuit {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $name]} {
            if {$inside || [llength $body]} {
                error "subcircuit $name is defined twice"
            }
            set inside 1
            set body [list $words]
        } elseif {$inside && $first eq ".ends"} {
            return $body
        } elseif {$inside && $first ne "" && ![string match {[*$]*} $first]} {
            lappend body $words
        }
    }
    error [expr {$inside ? "subcircuit $name has no .ends" : "no subcircuit $name"}]
}

# A copy of subcircuit name under newName, in which every MOS whose drain
# and gate are on the nets of one break in breaks has its gate moved to that
# break's probe net. breaks is a list of {drain gate probe}. The gate nets and
# the probe nets become extra ports after the old ones, gates first. Every
# break must find at least one device.
proc loopgain::probed {text name newName breaks} {
    set body [subcircuit $text $name]
    set ports [lrange [lindex $body 0] 2 end]
    set extra {}
    foreach break $breaks {
        lappend extra [lindex $break 1]
    }
    foreach break $breaks {
        lappend extra [lindex $break 2]
    }
    set out [list [concat .subckt $newName $ports $extra]]
    set found [lrepeat [llength $breaks] 0]
    foreach words [lrange $body 1 end] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        set model [string tolower [lindex $words 5]]
        if {$kind in {x m} && [string match *fet* $model] && [llength $words] >= 6} {
            set drain [string tolower [lindex $words 1]]
            set gate [string tolower [lindex $words 2]]
            set index 0
            foreach break $breaks {
                lassign $break breakDrain breakGate probe
                if {$drain eq [string tolower $breakDrain] && $gate eq [string tolower $breakGate]} {
                    lset words 2 $probe
                    lset found $index [expr {[lindex $found $index] + 1}]
                }
                incr index
            }
        }
        lappend out $words
    }
    foreach break $breaks count $found {
        if {$count == 0} {
            error "no device in $name has its drain on [lindex $break 0] and its gate on [lindex $break 1]"
        }
    }
    lappend out [list .ends $newName]
    return [join [lmap words $out {join $words " "}] \n]
}
