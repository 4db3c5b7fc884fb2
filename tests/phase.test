# Tests of tcl/phase.tcl and the ota bench post script

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl phase.tcl]

# loop gain a0 / prod(1 + j f/p) at log-spaced frequencies
proc poleLoop {a0 poles perDecade {fmin 1e3} {fmax 1e9}} {
    set points {}
    set steps [expr {int(round(log10($fmax / $fmin) * $perDecade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$fmin * 10 ** (double($k) / $perDecade)}]
        set re $a0
        set im 0.0
        foreach p $poles {
            set b [expr {$f / $p}]
            set d [expr {1.0 + $b * $b}]
            lassign [list [expr {($re + $im * $b) / $d}] [expr {($im - $re * $b) / $d}]] re im
        }
        lappend points [list $f $re $im]
    }
    return $points
}

# exact margin of the same loop: bisect |L| = 1, then 180 - sum of pole phases
proc poleMargin {a0 poles} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude $a0
        foreach p $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $p)}]
        }
        if {$magnitude > 1.0} {set low $f} else {set high $f}
    }
    set phase 0.0
    foreach p $poles {
        set phase [expr {$phase + atan($f / $p) * 180.0 / acos(-1.0)}]
    }
    return [list [expr {180.0 - $phase}] $f]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# post script run in its own process, stdout and stderr together
proc runPost {script folder} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] $script 2>@1} output options]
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

# run folders go under the system temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc otaFolder {loopVl loopVh tail} {
    set folder [file join $::scratch ota_run_[incr ::folderCount]]
    file mkdir $folder
    foreach {source target} [list $loopVl ota_loop_vl.txt $loopVh ota_loop_vh.txt $tail ota_tail.txt] {
        if {$source ne ""} {
            file copy -force [file join $::cases $source] [file join $folder $target]
        }
    }
    return $folder
}
set folderCount 0

# known answers

test phase-1.1 {two-pole margin near 52 degrees} -body {
    lassign [poleMargin 1000.0 {1e3 1e6}] expected
    set result [phase::margin [poleLoop 1000.0 {1e3 1e6} 40]]
    list [near [dict get $result margin] $expected 0.2] [near $expected 51.8 0.5]
} -result {1 1}

test phase-1.2 {two-pole margin near 76 degrees, crossing frequency} -body {
    lassign [poleMargin 100.0 {1e4 2e6}] expected crossing
    set result [phase::margin [poleLoop 100.0 {1e4 2e6} 20]]
    list [near [dict get $result margin] $expected 0.3] \
        [near [dict get $result frequency] $crossing [expr {0.01 * $crossing}]]
} -result {1 1}

test phase-1.3 {three poles past -180 degrees need the unwrap} -body {
    lassign [poleMargin 1e4 {1e3 1e5 1e5}] expected
    set result [phase::margin [poleLoop 1e4 {1e3 1e5 1e5} 40]]
    list [expr {$expected < -20.0}] [near [dict get $result margin] $expected 0.5]
} -result {1 1}

test phase-1.4 {a factor of 2 in gain moves the answer} -body {
    set single [dict get [phase::margin [poleLoop 100.0 {1e4 2e6} 20]] margin]
    set double [dict get [phase::margin [poleLoop 200.0 {1e4 2e6} 20]] margin]
    expr {$single - $double > 5.0}
} -result 1

test phase-1.5 {headroom takes magnitudes, pfet or nfet sign} -body {
    list [near [phase::headroom 0.9 0.08] 0.82 1e-12] [near [phase::headroom -0.6 -0.07] 0.53 1e-12] \
        [near [phase::headroom 0.05 0.1] -0.05 1e-12]
} -result {1 1 1}

test phase-1.6 {headroom of a missing value fails} -body {
    phase::headroom 0.9 {}
} -returnCodes error -match glob -result {headroom needs numbers*}

# loops that must not give a margin

test phase-2.1 {inverted loop gain fails} -body {
    phase::margin [poleLoop -100.0 {1e4 2e6} 20]
} -returnCodes error -match glob -result {loop gain is inverted*}

test phase-2.2 {gain below unity fails} -body {
    phase::margin [poleLoop 0.5 {1e4 2e6} 20]
} -returnCodes error -match glob -result {*below unity*}

test phase-2.3 {sweep that stops above unity fails} -body {
    phase::margin [poleLoop 1e4 {1e3 1e6} 20 1e3 1e5]
} -returnCodes error -match glob -result {*never falls to unity*}

# tables

test phase-3.1 {complex column read from a wrdata file} -body {
    set points [phase::loop [phase::read_table [file join $cases conv_ota_loop_vl.txt] 3] loop_vl]
    list [llength $points] [lindex $points 0]
} -result {121 {1.0000000000e+03 9.9004925744e+01 -9.9504925619e+00}}

test phase-3.2 {missing file fails} -body {
    phase::read_table [file join $cases conv_no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *}

test phase-3.3 {garbled row fails} -body {
    phase::read_table [file join $cases conv_ota_loop_garbled.txt]
} -returnCodes error -match glob -result {*'garbage' is not a number}

test phase-3.4 {short table fails} -body {
    phase::read_table [file join $cases conv_ota_loop_short.txt] 3
} -returnCodes error -match glob -result {*at least 3 rows*}

test phase-3.5 {unknown column fails} -body {
    phase::column [phase::read_table [file join $cases conv_ota_tail.txt]] vds_mid
} -returnCodes error -match glob -result {*no column vds_mid}

# post script

test phase-4.1 {post prints both margins and headrooms} -body {
    set folder [otaFolder conv_ota_loop_vl.txt conv_ota_loop_vh.txt conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    lassign [poleMargin 100.0 {1e4 2e6}] vl
    lassign [poleMargin 200.0 {5e3 1e6}] vh
    set lines [figureLines $output]
    list $code [llength $lines] \
        [near [lindex [lindex $lines 0] 2] $vl 0.3] [lindex $lines 1] \
        [near [lindex [lindex $lines 2] 2] $vh 0.3] [lindex $lines 3]
} -result {0 4 1 {tail_headroom_v_vl = 0.8200} 1 {tail_headroom_v_vh = 0.5300}}

test phase-4.2 {post fails with no figure when a loop file is missing} -body {
    set folder [otaFolder conv_ota_loop_vl.txt "" conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.3 {post fails with no figure on a garbled loop file} -body {
    set folder [otaFolder conv_ota_loop_vl.txt conv_ota_loop_garbled.txt conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.4 {post fails with no figure on a short loop file} -body {
    set folder [otaFolder conv_ota_loop_short.txt conv_ota_loop_vh.txt conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.5 {post fails with no figure when unity gain is never reached} -body {
    set folder [otaFolder conv_ota_loop_vl.txt conv_ota_loop_no_crossing.txt conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.6 {post fails with no figure on an inverted loop} -body {
    set folder [otaFolder conv_ota_loop_inverted.txt conv_ota_loop_vh.txt conv_ota_tail.txt]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.7 {post fails with no figure when the tail file is missing} -body {
    set folder [otaFolder conv_ota_loop_vl.txt conv_ota_loop_vh.txt ""]
    lassign [runPost [file join $root tcl ota_post.tcl] $folder] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

test phase-4.8 {post fails when SIGNOFF_DIR is not set} -body {
    lassign [runPost [file join $root tcl ota_post.tcl] ""] code output
    list [expr {$code != 0}] [figureLines $output]
} -result {1 {}}

file delete -force $scratch
cleanupTests
