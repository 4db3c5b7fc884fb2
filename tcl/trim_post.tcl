#!/usr/bin/env tclsh
# Trim reach and step from the trim bench's code sweeps

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here trimcodes.tcl]
source [file join $here post.tcl]

set centre 76

post::main trim_post {
    set rows [linefit::readTable [file join [post::folder] trim.txt] 4]

    # Drop the sweep's scale column
    set triples {}
    foreach row $rows {
        lappend triples [lrange $row 1 end]
    }
    set gains [trimcodes::gains $triples]

    list [format "reach_down_pct = %.4f" [trimcodes::reach $gains 0 $centre]] \
        [format "reach_up_pct = %.4f" [trimcodes::reach $gains end $centre]] \
        [format "step_max_pct = %.4f" [trimcodes::stepMax $gains]]
}
