#!/usr/bin/env tclsh
# Ladder tc1 at the lowest, centre and highest codes, worst of the three

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [linefit::readTable [file join $::env(SIGNOFF_DIR) ladder.txt] 5]

    # Columns: scale, temperature, then R at codes 0, 76 and 127
    set temperatures {}
    foreach row $rows {
        lappend temperatures [lindex $row 1]
    }
    linefit::spans $temperatures -20 100 13

    set coefficients {}
    foreach column {2 3 4} {
        set resistances {}
        foreach row $rows {
            set resistance [lindex $row $column]
            if {$resistance <= 0.0} {
                error "resistance $resistance is not positive"
            }
            lappend resistances $resistance
        }
        lappend coefficients [expr {1e6 * [linefit::tempco $temperatures $resistances 27.0]}]
    }
    set worst [linefit::worst $coefficients]
} message]} {
    puts stderr "ladder_post: $message"
    exit 1
}

puts [format "tc1_ppm = %.2f" $worst]
