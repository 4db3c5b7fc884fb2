# Writes the ladder's tap table from each code's measured I_OUT slope
#
# usage: tclsh tcl/gen/taps.tcl SLOPES OUTPUT

source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

lassign $argv slopeFile output
if {$slopeFile eq "" || $output eq ""} {
    puts stderr "usage: taps.tcl SLOPES OUTPUT"
    exit 2
}

set centre 76
set codes 128

# Gain step between adjacent codes at the corner where it is largest, in
# percent, below and above the centre code. Above it the steps take nearly
# all that the 0.7% limit allows, because the reach up covers the slowest
# parts at ss_cold.
set stepDown 0.686
set stepUp 0.694

# Fit of log slope against log resistance, and its allowed residual
set order 4
set residualLimit 2e-4

# Slope table
set corners {}
set rows {}
set stream [open $slopeFile]
foreach line [split [read $stream] \n] {
    if {[regexp {^#\s*code resistance\s+(.+)$} $line -> names]} {
        set corners $names
        continue
    }
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != [llength $corners] + 2 || [lindex $line 0] != [llength $rows]} {
        puts stderr "taps: bad line '$line' in $slopeFile"
        exit 1
    }
    foreach value [lrange $line 1 end] {
        if {![string is double -strict $value] || $value <= 0.0} {
            puts stderr "taps: bad line '$line' in $slopeFile"
            exit 1
        }
    }
    lappend rows [lrange $line 1 end]
}
close $stream
if {![llength $corners] || [llength $rows] != $codes} {
    puts stderr "taps: $slopeFile holds [llength $rows] codes of [llength $corners] corners, not $codes"
    exit 1
}

# At each corner, log slope as a polynomial in log(R / R(centre)) plus each
# code's own residual. The residual follows the code's bit pattern, because
# the tap mux's leakage at 85 C moves each code by its own amount, so it
# stays with the code when the taps move.
set origin [expr {log([lindex $rows $centre 0])}]
set xs {}
foreach row $rows {
    lappend xs [expr {log([lindex $row 0]) - $origin}]
}
set column 1
foreach corner $corners {
    set ys {}
    foreach row $rows {
        lappend ys [expr {log([lindex $row $column])}]
    }
    set fit($corner) [linefit::polyfit $xs $ys $order 0.0]
    set residual($corner) {}
    foreach x $xs y $ys {
        set deviation [expr {$y - [fit::evaluate $fit($corner) $x 0.0]}]
        if {abs($deviation) > $residualLimit} {
            puts stderr "taps: the fit at $corner is $deviation off a measured slope"
            exit 1
        }
        lappend residual($corner) $deviation
    }
    incr column
}

proc logSlope {corner code x} {
    global fit residual
    expr {[fit::evaluate $fit($corner) $x 0.0] + [lindex $residual($corner) $code]}
}

# Largest log step over the corners from code lower at its tap to code
# upper at its tap
proc largestStep {lower lowerTap upper upperTap} {
    global corners
    set largest -1e9
    foreach corner $corners {
        set step [expr {[logSlope $corner $upper $upperTap] - [logSlope $corner $lower $lowerTap]}]
        set largest [expr {max($largest, $step)}]
    }
    return $largest
}

# Tap of a code beside a placed one, found by bisection so that the largest
# step between them is the target. Up the codes the resistance falls.
proc stepTo {placed placedTap code candidate} {
    if {$code > $placed} {
        return [largestStep $placed $placedTap $code $candidate]
    }
    return [largestStep $code $candidate $placed $placedTap]
}

proc nextTap {placed placedTap code target} {
    set near $placedTap
    set far [expr {$placedTap + ($code > $placed ? -0.05 : 0.05)}]
    if {[stepTo $placed $placedTap $code $far] < $target} {
        error "no tap within 5% of code $placed gives a step of $target"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($near + $far) / 2.0}]
        if {[stepTo $placed $placedTap $code $middle] < $target} {
            set near $middle
        } else {
            set far $middle
        }
    }
    return [expr {($near + $far) / 2.0}]
}

# Out from the centre code, whose tap stays
set taps [lrepeat $codes 0.0]
set up [expr {log(1 + $stepUp / 100.0)}]
set down [expr {log(1 + $stepDown / 100.0)}]
for {set code [expr {$centre + 1}]} {$code < $codes} {incr code} {
    set placed [expr {$code - 1}]
    lset taps $code [nextTap $placed [lindex $taps $placed] $code $up]
}
for {set code [expr {$centre - 1}]} {$code >= 0} {incr code -1} {
    set placed [expr {$code + 1}]
    lset taps $code [nextTap $placed [lindex $taps $placed] $code $down]
}

# Reach and steps predicted at each corner
foreach corner $corners {
    set gains {}
    set code 0
    foreach x $taps {
        lappend gains [expr {exp([logSlope $corner $code $x] - [logSlope $corner $centre 0.0])}]
        incr code
    }
    set steps {}
    for {set code 1} {$code < $codes} {incr code} {
        lappend steps [expr {100.0 * ([lindex $gains $code] / [lindex $gains [expr {$code - 1}]] - 1)}]
    }
    puts [format "taps: %-8s reach %+.3f%% %+.3f%%, steps %.4f to %.4f%%" $corner \
        [expr {100.0 * ([lindex $gains 0] - 1)}] [expr {100.0 * ([lindex $gains end] - 1)}] \
        [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
}

set stream [open $output w]
puts $stream "# Ladder taps: resistance from each code's tap down to VG1, in ohms, for the kit's"
puts $stream "# typical res_high_po at 27 C. Generated by tcl/gen/taps.tcl from"
puts $stream "# spice/thermo_ladder_slopes.txt, and tcl/gen/ladder.tcl builds thermo_ladder.spice from it."
puts $stream "# code resistance"
set code 0
foreach x $taps {
    puts $stream [format "%d %.3f" $code [expr {exp($origin + $x)}]]
    incr code
}
close $stream
