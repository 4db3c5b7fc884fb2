#!/usr/bin/env tclsh
# Ladder tc1 at the lowest, centre and highest codes, worst of the three, and
# the resistance to code 76 at 27 C

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here post.tcl]

post::main ladder_post {
    set rows [linefit::readTable [file join [post::folder] ladder.txt] 5]

    # Columns: scale, temperature, then R at codes 0, 76 and 127
    set temperatures {}
    foreach row $rows {
        lappend temperatures [lindex $row 1]
    }
    linefit::spans $temperatures -20 100 13

    set coefficients {}
    set centre 0.0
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
        if {$column == 3} {
            set centre [lindex [linefit::polyfit $temperatures $resistances 2 27.0] 0]
        }
    }
    list [format "tc1_ppm = %.2f" [linefit::worst $coefficients]] \
        [format "r76_kohm = %.3f" [expr {$centre / 1000.0}]]
}
