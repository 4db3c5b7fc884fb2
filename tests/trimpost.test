# The trim bench's post script on inputs with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run the post script on one folder; returns {exit-code output}
proc post {folder} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set saved $::env(SIGNOFF_DIR)
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $::root tcl trim_post.tcl] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[info exists saved]} {
        set ::env(SIGNOFF_DIR) $saved
    }
    return [list $code $output]
}

# Figures only, so a failed run shows as no lines at all
proc figures {output} {
    lsearch -all -inline -regexp [split $output \n] {^\w+ = \S+$}
}

test trimpost-good {0.6% a code with rotation states that differ} -body {
    lassign [post [file join $cases front_trim_good]] code output
    list $code [figures $output]
} -result {0 {{reach_down_pct = -36.5322} {reach_up_pct = 35.6741} {step_max_pct = 0.6000}}}

test trimpost-steps {a 1% fall at code 21 beats a 0.9% rise at code 101} -body {
    lassign [post [file join $cases front_trim_steps]] code output
    list $code [figures $output]
} -result {0 {{reach_down_pct = -35.5129} {reach_up_pct = 36.0787} {step_max_pct = 1.0000}}}

test trimpost-short {a sweep cut off after 200 rows fails} -body {
    lassign [post [file join $cases front_trim_short]] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-garbled {a garbled current fails} -body {
    lassign [post [file join $cases front_trim_garbled]] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-missing {a folder without trim.txt fails} -body {
    lassign [post [file join $cases no_such_case]] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-unset {no SIGNOFF_DIR fails} -body {
    lassign [post ""] code output
    list $code [figures $output]
} -result {1 {}}

cleanupTests
