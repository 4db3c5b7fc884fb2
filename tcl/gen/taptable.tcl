# The ladder's tap table: one resistance for each of the 128 codes, in code
# order, after "#" comment lines

proc readTaps {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set taps {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign $line code resistance
        if {$code != [llength $taps] || ![string is double -strict $resistance]} {
            error "bad line '$line' in $path"
        }
        lappend taps $resistance
    }
    if {[llength $taps] != 128} {
        error "$path holds [llength $taps] taps, not 128"
    }
    return $taps
}
