# The core and ladder benches' post scripts on inputs with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Run one post script on one folder; returns {exit-code output}
proc post {script folder} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set saved $::env(SIGNOFF_DIR)
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $::root tcl $script] 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[info exists saved]} {
        set ::env(SIGNOFF_DIR) $saved
    }
    return [list $code $output]
}

proc figures {output} {
    lsearch -all -inline -regexp [split $output \n] {^\w+ = \S+$}
}

# Core: I = 100 nA + 0.4 nA/K T + 0.0002 nA/K^2 (T - 40)^2 on -20..100 C.
# The line is 0.4 nA/K and the largest residual 0.0002 (3600 - 1300) nA.

test linefitpost-core-good {known curvature, states differing by up to 1%} -body {
    lassign [post core_post.tcl [file join $cases front_core_good]] code output
    list $code [figures $output]
} -result {0 {{nonlinearity_c = 1.1500}}}

test linefitpost-core-short {temperatures missing in one state fail} -body {
    lassign [post core_post.tcl [file join $cases front_core_short]] code output
    list $code [figures $output]
} -result {1 {}}

test linefitpost-core-garbled {a row with an extra field fails} -body {
    lassign [post core_post.tcl [file join $cases front_core_garbled]] code output
    list $code [figures $output]
} -result {1 {}}

test linefitpost-core-missing {no core.txt fails} -body {
    lassign [post core_post.tcl [file join $cases no_such_case]] code output
    list $code [figures $output]
} -result {1 {}}

test linefitpost-core-unset {no SIGNOFF_DIR fails} -body {
    lassign [post core_post.tcl ""] code output
    list $code [figures $output]
} -result {1 {}}

# Ladder: codes at 150, -250 and 220 ppm/K, then -220, 100 and 250, with
# 80 kOhm to code 76 at 27 C in both

test linefitpost-ladder-negative {the worst is negative and in the middle} -body {
    lassign [post ladder_post.tcl [file join $cases front_ladder_good]] code output
    list $code [figures $output]
} -result {0 {{tc1_ppm = -250.00} {r76_kohm = 80.000}}}

test linefitpost-ladder-positive {the worst is positive and last} -body {
    lassign [post ladder_post.tcl [file join $cases front_ladder_order]] code output
    list $code [figures $output]
} -result {0 {{tc1_ppm = 250.00} {r76_kohm = 80.000}}}

test linefitpost-ladder-garbled {nan in a resistance fails} -body {
    lassign [post ladder_post.tcl [file join $cases front_ladder_garbled]] code output
    list $code [figures $output]
} -result {1 {}}

test linefitpost-ladder-missing {no ladder.txt fails} -body {
    lassign [post ladder_post.tcl [file join $cases no_such_case]] code output
    list $code [figures $output]
} -result {1 {}}

cleanupTests
