# Tests of tcl/conv_chop.tcl and the comparator bench post script

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set post [file join $root tcl conv_comparator_post.tcl]
source [file join $root tcl conv_chop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc runPost {folder args} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] $::post {*}$args 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

proc figureLines {output} {
    regexp -all -line -inline {^\w+ = \S+$} $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name"
    }
    return $value
}

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set folderCount 0

# A copy of a case folder that a test may change
proc caseFolder {name} {
    set folder [file join $::scratch run_[incr ::folderCount]]
    file copy [file join $::cases $name] $folder
    return $folder
}

# Replace the first match of pattern in one file of a folder
proc spoil {folder file pattern replacement} {
    set path [file join $folder $file]
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regsub $pattern $text $replacement text]} {
        error "no $pattern in $path"
    }
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $folder
}

# a ramp from -2 to 2 over 4 s, and an output that falls through 0.9 at t = 3
set times {0 1 2 2.9 3.1 4}
set ramp {-2 -1 0 0.9 1.1 2}
set output {1.8 1.8 1.8 1.8 0 0}

test conv-5.1 {trip is the ramp value where the output falls} -body {
    near [conv::trip $times $ramp $output 1.8] 1.0 1e-12
} -result 1

test conv-5.2 {an output already low at the start fails} -body {
    conv::trip $times $ramp $output 1.8 3.5
} -returnCodes error -match glob -result {output is low at 3.5*}

test conv-5.3 {an output that never falls fails} -body {
    conv::trip $times $ramp {1.8 1.8 1.8 1.8 1.8 1.8} 1.8
} -returnCodes error -match glob -result {no fall through 0.9*}

test conv-6.1 {falls are counted after the start only} -body {
    set pulses {1.8 0 1.8 0 1.8 0 1.8}
    list [conv::falls {0 1 2 3 4 5 6} $pulses 1.8] [conv::falls {0 1 2 3 4 5 6} $pulses 1.8 2.2]
} -result {3 2}

test conv-6.2 {an output that stays high has no falls} -body {
    conv::falls {0 1 2} {1.8 1.8 1.8} 1.8
} -result 0

test conv-7.1 {slope of a rising input over its last span} -body {
    # 20 mV/us, crossing zero at 2 us
    near [conv::slope {0 1e-6 2e-6 3e-6} {-0.04 -0.02 0 0.02} 0.02 rise] 2e4 1e-6
} -result 1

test conv-7.2 {a falling input gives the size of its slope} -body {
    near [conv::slope {0 1e-6 2e-6 3e-6} {0.01 0.005 0 -0.005} 0.005 fall] 5e3 1e-6
} -result 1

test conv-7.3 {a span that is not positive fails} -body {
    conv::slope {0 1 2} {-1 0 1} 0 rise
} -returnCodes error -match glob -result {span must be positive}

test conv-8.1 {signed worst keeps the sign, both orders} -body {
    list [conv::signed_worst {0.6e-3 -0.8e-3}] [conv::signed_worst {-0.8e-3 0.6e-3}]
} -result {-0.8e-3 -0.8e-3}

test conv-8.2 {signed worst of nothing fails} -body {
    conv::signed_worst {}
} -returnCodes error -result {no values}

test conv-8.3 {mean of values} -body {
    conv::mean_of {0.25 -0.75 1.25}
} -result 0.25

test conv-9.1 {delay bench: every figure of a known case} -body {
    # delays 100, 110, 103 and 112 ns (VH) and 120, 125, 121 and 131 ns (VL)
    lassign [runPost [caseFolder conv_comparator_good] delay] code output
    list $code [figureLines $output]
} -result {0 {{delay_vh_lo_ns = 110.00} {delay_vh_hi_ns = 112.00} {delay_vh_ns = 112.00} {ramp_vh_mv_us = 20.00} {delay_vl_lo_ns = 125.00} {delay_vl_hi_ns = 131.00} {delay_vl_ns = 131.00} {ramp_vl_mv_us = 20.00} {delay_shift_ns = 6.00}}}

test conv-9.2 {trip bench: every figure of a known case} -body {
    # trips +0.4/+0.2 and +0.5/+0.7 mV (VH), -1.0/-0.6 and -0.2/-0.4 mV (VL);
    # planted pairs moved by +10.1/-9.7 mV (VH) and -10.1/+10.2 mV (VL)
    lassign [runPost [caseFolder conv_comparator_good] trip] code output
    list $code [figureLines $output]
} -result {0 {{trip_vh_rot0_mv = 0.500} {trip_vh_rot1_mv = 0.700} {trip_vh_mv = 0.600} {trip_vl_rot0_mv = -1.000} {trip_vl_rot1_mv = -0.600} {trip_vl_mv = -0.800} {trip_offset_mv = -0.800} {planted_vh_rot0_mv = 10.100} {planted_vh_rot1_mv = -9.700} {chop_residual_vh_mv = 0.200} {planted_vl_rot0_mv = -10.100} {planted_vl_rot1_mv = 10.200} {chop_residual_vl_mv = 0.050} {chop_residual_mv = 0.200}}}

test conv-9.3 {toggle bench: every figure of a known case} -body {
    lassign [runPost [caseFolder conv_comparator_good] toggle] code output
    list $code [figureLines $output]
} -result {0 {{spurious_trips = 0} {rot_edges = 4} {hold_mv = 3.00} {idd_vh_ua = 0.4500} {idd_vl_ua = 0.4800} {idd_ua = 0.4800}}}

test conv-9.4 {a fall of a held output during the toggles is counted} -body {
    lassign [runPost [caseFolder conv_comparator_glitch] toggle] code output
    list $code [figure $output spurious_trips]
} -result {0 1}

test conv-9.5 {a planted offset that moves nothing fails} -body {
    lassign [runPost [caseFolder conv_comparator_inert] trip] code output
    list [expr {$code != 0}] [figureLines $output] [string match {*planted offset moved the vh trip*} $output]
} -result {1 {} 1}

test conv-9.6 {a bench's missing file fails with no figure, another bench's does not matter} -body {
    set folder [caseFolder conv_comparator_good]
    file delete [file join $folder comparator_hold.txt]
    lassign [runPost $folder toggle] code output
    lassign [runPost $folder trip] tripCode tripOutput
    list [expr {$code != 0}] [figureLines $output] $tripCode [llength [figureLines $tripOutput]]
} -result {1 {} 0 14}

test conv-9.7 {a missing planted file fails the trip bench} -body {
    set folder [caseFolder conv_comparator_good]
    file delete [file join $folder comparator_planted.txt]
    lassign [runPost $folder trip] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test conv-9.8 {a garbled number fails with no figure} -body {
    set folder [spoil [caseFolder conv_comparator_good] comparator_trip.txt {1\.6200000000e\+00} 1.62e+0x]
    lassign [runPost $folder trip] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test conv-9.9 {a short file fails with no figure} -body {
    set folder [caseFolder conv_comparator_good]
    set path [file join $folder comparator_idd.txt]
    set stream [open $path]
    set lines [lrange [split [read $stream] \n] 0 3]
    close $stream
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    lassign [runPost $folder toggle] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test conv-9.10 {ROT that never toggles fails} -body {
    set folder [caseFolder conv_comparator_good]
    set path [file join $folder comparator_hold.txt]
    set stream [open $path]
    set rows [split [string trim [read $stream]] \n]
    close $stream
    set stream [open $path w]
    puts $stream [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        puts $stream [lreplace $row 1 1 0.0]
    }
    close $stream
    lassign [runPost $folder toggle] code output
    list [expr {$code != 0}] [figureLines $output] [string match {*ROT toggled*} $output]
} -result {1 {} 1}

test conv-9.11 {a comparator whose output starts low fails} -body {
    set folder [caseFolder conv_comparator_good]
    set path [file join $folder comparator_delay.txt]
    set stream [open $path]
    set rows [split [string trim [read $stream]] \n]
    close $stream
    set stream [open $path w]
    puts $stream [lindex $rows 0]
    # v(dh_lo0) low from the start to the end of the settling, 2 us
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] <= 2e-6} {
            set row [lreplace $row 5 5 0.0]
        }
        puts $stream $row
    }
    close $stream
    lassign [runPost $folder delay] code output
    list [expr {$code != 0}] [figureLines $output] [string match {*output starts low*} $output]
} -result {1 {} 1}

test conv-9.12 {post fails when SIGNOFF_DIR is not set} -body {
    lassign [runPost "" delay] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test conv-9.13 {post fails without the bench's name} -body {
    lassign [runPost [caseFolder conv_comparator_good]] code output
    list [expr {$code != 0}] [figureLines $output] [string match {*usage*} $output]
} -result {1 {} 1}

test conv-9.14 {post fails on an unknown bench name} -body {
    lassign [runPost [caseFolder conv_comparator_good] delays] code output
    list [expr {$code != 0}] [figureLines $output] [string match {*not "delays"*} $output]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
