# The logic's reading of a window: D = count - OFFSET, corrected for curvature

namespace eval curvature {}

# K_NUMERATOR and K_SHIFT as thermo_ctrl declares them
proc curvature::constant {rtl} {
    set stream [open $rtl]
    set text [read $stream]
    close $stream
    set values {}
    foreach name {K_NUMERATOR K_SHIFT} {
        set matches [regexp -all -inline "parameter\\s+int\\s+$name\\s*=\\s*(\[^,\\s)\]+)" $text]
        if {[llength $matches] != 2} {
            error "$rtl declares no single parameter $name"
        }
        set value [lindex $matches 1]
        if {![string is entier -strict $value]} {
            error "$name in $rtl is '$value', not an integer"
        }
        lappend values $value
    }
    return $values
}

# DOUT for a count and an offset: D + floor(K*D*(D - 340) + 1/2), saturated
# to 13 bits, or the raw count while the offset is 0. Tcl's integer division
# rounds toward minus infinity, which is the floor wanted here.
proc curvature::reading {count offset numerator shift} {
    foreach {name value low high} [list count $count 0 4095 offset $offset 0 4095 shift $shift 0 40] {
        if {![string is entier -strict $value] || $value < $low || $value > $high} {
            error "$name '$value' is not an integer from $low to $high"
        }
    }
    if {![string is entier -strict $numerator]} {
        error "K_NUMERATOR '$numerator' is not an integer"
    }
    if {$offset == 0} {
        return $count
    }
    set d [expr {$count - $offset}]
    set value [expr {$d + (2 * $numerator * $d * ($d - 340) + (1 << $shift)) / (1 << ($shift + 1))}]
    return [expr {min(4095, max(-4096, $value))}]
}

# The count nearest to near whose reading is dout. A reading that no count
# gives is an error.
proc curvature::count {dout offset numerator shift near} {
    set best {}
    for {set count 0} {$count <= 4095} {incr count} {
        if {[reading $count $offset $numerator $shift] == $dout
                && ($best eq "" || abs($count - $near) < abs($best - $near))} {
            set best $count
        }
    }
    if {$best eq ""} {
        error "no count gives DOUT $dout with OFFSET $offset"
    }
    return $best
}
