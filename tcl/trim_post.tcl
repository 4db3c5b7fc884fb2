#!/usr/bin/env tclsh
# Trim reach and step from the trim bench's code sweeps

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here trimcodes.tcl]

set centre 76

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [linefit::readTable [file join $::env(SIGNOFF_DIR) trim.txt] 4]

    # Drop the sweep's scale column
    set triples {}
    foreach row $rows {
        lappend triples [lrange $row 1 end]
    }
    set gains [trimcodes::gains $triples]

    set down [trimcodes::reach $gains 0 $centre]
    set up [trimcodes::reach $gains end $centre]
    set step [trimcodes::stepMax $gains]
} message]} {
    puts stderr "trim_post: $message"
    exit 1
}

puts [format "reach_down_pct = %.4f" $down]
puts [format "reach_up_pct = %.4f" $up]
puts [format "step_max_pct = %.4f" $step]
