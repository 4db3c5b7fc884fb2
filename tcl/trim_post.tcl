#!/usr/bin/env tclsh
# Trim reach and step from the trim bench's slopes, and their resolution

set here [file dirname [file normalize [info script]]]
source [file join $here linefit.tcl]
source [file join $here trimcodes.tcl]
source [file join $here post.tcl]

set centre 76

# Rows {code rotation temperature current} of one of the bench's files, in
# the given rotation states
proc rowsOf {name states} {
    set rows {}
    foreach row [linefit::readTable [file join [post::folder] $name] 5] {
        set row [lrange $row 1 end]
        if {[lsearch -exact -real $states [lindex $row 1]] >= 0} {
            lappend rows $row
        }
    }
    return $rows
}

post::main trim_post {
    set gains [trimcodes::gains [rowsOf trim.txt {0 1}]]

    # The loose sweep has one rotation state
    set tight [trimcodes::gains [rowsOf trim.txt 0] 0]
    set loose [trimcodes::gains [rowsOf trim_loose.txt {0 1}] 0]

    list [format "reach_down_pct = %.4f" [trimcodes::reach $gains 0 $centre]] \
        [format "reach_up_pct = %.4f" [trimcodes::reach $gains end $centre]] \
        [format "step_max_pct = %.4f" [trimcodes::stepMax $gains]] \
        [format "resolution_pct = %.5f" [trimcodes::difference $tight $loose $centre]]
}
