# The trim bench's post script on inputs with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimcodes.tcl]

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

# Slopes of $ratio a code, 1e-9 A/K at code 76, with the step into each
# code of $steps (code and ratio pairs) set to its own ratio
proc slopes {ratio {steps {}}} {
    set result {}
    for {set code 0} {$code < 128} {incr code} {
        lappend result [expr {1e-9 * $ratio ** ($code - 76)}]
    }
    foreach {code step} $steps {
        set factor [expr {$step * [lindex $result [expr {$code - 1}]] / [lindex $result $code]}]
        for {set k $code} {$k < 128} {incr k} {
            lset result $k [expr {[lindex $result $k] * $factor}]
        }
    }
    set base [lindex $result 76]
    lmap slope $result {expr {$slope * 1e-9 / $base}}
}

# A bench file as the deck writes it: sweep scale, code, rotation,
# temperature and current, one sweep of the codes for each of $states and
# each temperature. Each current runs through zero at its own temperature and
# the states differ by a code-dependent share, so neither the currents at
# one temperature nor one state alone give the gains.
proc benchFile {path slopes {states {0 1}}} {
    set stream [open $path w]
    foreach rotation $states {
        set sign [expr {$rotation ? -1 : 1}]
        foreach celsius {0 85} {
            set code 0
            foreach slope $slopes {
                set share [expr {0.004 * ($code % 5 - 2)}]
                set zero [expr {-250.0 - 0.5 * $code}]
                set current [expr {$slope * (1 + $sign * $share) * ($celsius - $zero)}]
                puts $stream [format "%.10e %.10e %.10e %.10e %.10e" $code $code $rotation $celsius $current]
                incr code
            }
        }
    }
    close $stream
}

proc caseFolder {name slopes {loose {}}} {
    set folder [makeDirectory $name]
    benchFile [file join $folder trim.txt] $slopes
    if {![llength $loose]} {
        set loose $slopes
    }
    benchFile [file join $folder trim_loose.txt] $loose 0
    return $folder
}

# 0.6% a code: 1.006^-76 - 1 and 1.006^51 - 1
test trimpost-good {0.6% a code, the loose sweep the same} -body {
    lassign [post [caseFolder good [slopes 1.006]]] code output
    list $code [figures $output]
} -result {0 {{reach_down_pct = -36.5322} {reach_up_pct = 35.6741} {step_max_pct = 0.6000} {resolution_pct = 0.00000}}}

test trimpost-steps {a 1% fall at code 21 beats a 0.9% rise at code 101} -body {
    set gains [slopes 1.006 {21 0.990099 101 1.009}]
    lassign [post [caseFolder steps $gains]] code output
    list $code [figures $output]
} -result {0 {{reach_down_pct = -35.5129} {reach_up_pct = 36.0787} {step_max_pct = 1.0000} {resolution_pct = 0.00000}}}

test trimpost-resolution {the loose sweep 0.002% higher at code 100 moves its steps by 0.00202 points in the loose state} -body {
    set gains [slopes 1.006]
    set loose [lreplace $gains 100 100 [expr {[lindex $gains 100] * 1.00002}]]
    lassign [post [caseFolder resolution $gains $loose]] code output
    list $code [figures $output]
} -result {0 {{reach_down_pct = -36.5322} {reach_up_pct = 35.6741} {step_max_pct = 0.6000} {resolution_pct = 0.00202}}}

test trimpost-resolution-swapped {the same sweeps, the moved one as the bench's own} -body {
    set gains [slopes 1.006]
    set moved [lreplace $gains 100 100 [expr {[lindex $gains 100] * 1.00002}]]
    lassign [post [caseFolder swapped $moved $gains]] code output
    lindex [figures $output] end
} -result {resolution_pct = 0.00202}

test trimpost-short {a sweep cut off after 400 rows fails} -body {
    set folder [caseFolder short [slopes 1.006]]
    set stream [open [file join $folder trim.txt]]
    set lines [lrange [split [read $stream] \n] 0 399]
    close $stream
    set stream [open [file join $folder trim.txt] w]
    puts $stream [join $lines \n]
    close $stream
    lassign [post $folder] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-garbled {a garbled current fails} -body {
    set folder [caseFolder garbled [slopes 1.006]]
    set stream [open [file join $folder trim.txt]]
    set text [read $stream]
    close $stream
    set stream [open [file join $folder trim.txt] w]
    puts -nonewline $stream [regsub {(\n\S+ \S+ \S+ \S+) \S+} $text {\1 1.2x-07}]
    close $stream
    lassign [post $folder] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-loose-states {a loose sweep in both rotation states fails} -body {
    set folder [caseFolder loose_states [slopes 1.006]]
    benchFile [file join $folder trim_loose.txt] [slopes 1.006]
    lassign [post $folder] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-no-loose {a folder without the loose sweep fails} -body {
    set folder [caseFolder no_loose [slopes 1.006]]
    file delete [file join $folder trim_loose.txt]
    lassign [post $folder] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-missing {a folder without trim.txt fails} -body {
    set folder [caseFolder missing [slopes 1.006]]
    file delete [file join $folder trim.txt]
    lassign [post $folder] code output
    list $code [figures $output]
} -result {1 {}}

test trimpost-unset {no SIGNOFF_DIR fails} -body {
    lassign [post ""] code output
    list $code [figures $output]
} -result {1 {}}

cleanupTests
