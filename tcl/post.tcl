# Shared frame of the benches' post scripts

namespace eval post {}

# The run folder that signoff gives a post script
proc post::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# Run body, which returns the figure lines. Any error is printed under name
# and exits 1, so that a run with bad input prints no figure at all.
proc post::main {name body} {
    if {[catch {uplevel #0 $body} lines]} {
        puts stderr "$name: $lines"
        exit 1
    }
    puts [join $lines \n]
}
