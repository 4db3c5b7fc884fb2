#!/usr/bin/env tclsh
# I_OUT nonlinearity from the core bench's temperature sweeps

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here post.tcl]

post::main core_post {
    set rows [linefit::readTable [file join [post::folder] core.txt] 4]

    # Drop the sweep's scale column
    set triples {}
    foreach row $rows {
        lappend triples [lrange $row 1 end]
    }
    lassign [linefit::rotationMean $triples] temperatures currents
    linefit::spans $temperatures -20 100 13
    foreach current $currents {
        if {$current <= 0.0} {
            error "current $current is not positive"
        }
    }
    list [format "nonlinearity_c = %.4f" [linefit::nonlinearity $temperatures $currents]]
}
