#!/usr/bin/env tclsh
# I_OUT nonlinearity from the core bench's temperature sweeps

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [linefit::readTable [file join $::env(SIGNOFF_DIR) core.txt] 4]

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
    set nonlinearity [linefit::nonlinearity $temperatures $currents]
} message]} {
    puts stderr "core_post: $message"
    exit 1
}

puts [format "nonlinearity_c = %.4f" $nonlinearity]
