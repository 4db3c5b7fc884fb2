#!/usr/bin/env tclsh
# Figures of the whole-circuit benches from their wrdata files
# usage: tclsh tcl/conversion_post.tcl whole|supply|startup|spread|current

source [file join [file dirname [info script]] conversion.tcl]
source [file join [file dirname [info script]] post.tcl]

set clockPeriod 1e-6
set windowCycles 250
# dir through two synchronizer flops and the edge register
set latencyCycles 3
set minimumEdges 6

proc runFile {name} {
    return [file join [post::folder] $name]
}

proc threshold {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return [expr {$::env(SIGNOFF_VDD) / 2.0}]
}

proc edgesOf {data column level {direction both}} {
    return [wave::cross [dict get $data time] [wave::column $data $column] $level $direction]
}

# Rising DIR edges for a frequency, after checking that DIR never chattered
proc risingEdges {data column level} {
    conversion::checkSpacing [edgesOf $data $column $level] 1e-6
    return [edgesOf $data $column $level rise]
}

# Two's complement word from bit columns sampled at time t
proc wordAt {data prefix bits t level} {
    set times [dict get $data time]
    set word 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[wave::at $times [wave::column $data "v($prefix$bit)"] $t] > $level} {
            incr word [expr {1 << $bit}]
        }
    }
    if {$word >= (1 << ($bits - 1))} {
        incr word [expr {-(1 << $bits)}]
    }
    return $word
}

proc whole {} {
    set level [threshold]
    set data [wave::read [runFile whole.txt] {v(dir) v(valid) v(dout0) v(dout12)}]
    set edges [edgesOf $data v(dir) $level]
    set valids [edgesOf $data v(valid) $level rise]
    set counts [lmap t $valids {wordAt $data dout 13 [expr {$t + 0.5 * $::clockPeriod}] $level}]
    set window [expr {$::windowCycles * $::clockPeriod}]
    set errors [conversion::countErrors $edges $valids $counts $window [expr {$::latencyCycles * $::clockPeriod}] $::minimumEdges]
    set lines {}
    foreach error $errors count $counts {
        lappend lines "count_error = $error" "count = $count" "freq_hz = [expr {0.5 * $count / $window}]"
    }
    return $lines
}

proc supply {} {
    foreach state {0 1} {
        set data [wave::read [runFile supply_$state.txt] {v(dir_low) v(dir_high)}]
        lappend low [conversion::steadyFrequency [risingEdges $data v(dir_low) 0.81] 0]
        lappend high [conversion::steadyFrequency [risingEdges $data v(dir_high) 0.99] 0]
    }
    set low [expr {([lindex $low 0] + [lindex $low 1]) / 2.0}]
    set high [expr {([lindex $high 0] + [lindex $high 1]) / 2.0}]
    return [list "freq_low_hz = $low" "freq_high_hz = $high" \
        "shift_c = [conversion::shiftCelsius $low $high $::env(SIGNOFF_TEMP)]"]
}

proc startup {} {
    set level [threshold]
    set data [wave::read [runFile startup.txt] {v(dir) v(rst_n)}]
    set release [lindex [edgesOf $data v(rst_n) $level rise] 0]
    if {$release eq ""} {
        error "RST_N never rose"
    }
    set edges [edgesOf $data v(dir) $level]
    conversion::checkSpacing $edges 1e-6
    set delay [conversion::toggleDelay $edges $release 2]
    return [list "first_toggle_us = [expr {$delay * 1e6}]"]
}

proc spread {} {
    set level [threshold]
    set lines {}
    foreach temperature {22 32} {
        set sum 0.0
        foreach state {0 1} {
            set data [wave::read [runFile spread_${temperature}_$state.txt] {v(dir)}]
            set frequency [conversion::steadyFrequency [risingEdges $data v(dir) $level] 0]
            lappend lines "freq_${temperature}_${state}_hz = $frequency"
            set sum [expr {$sum + $frequency}]
        }
        set mean($temperature) [expr {$sum / 2.0}]
    }
    lappend lines "slope_hz_per_k = [expr {($mean(32) - $mean(22)) / 10.0}]"
    lappend lines "slope_error_pct = [conversion::slopeErrorPercent 22 $mean(22) 32 $mean(32) 100.0]"
    return $lines
}

proc current {} {
    set level [threshold]
    set data [wave::read [runFile current.txt] {v(dir) i(vdd)}]
    set rising [risingEdges $data v(dir) $level]
    # ngspice's source current flows into the positive node
    set mean [conversion::meanOverPeriods [dict get $data time] [wave::column $data i(vdd)] $rising 1]
    return [list "idd_ua = [expr {-$mean * 1e6}]"]
}

set bench [lindex $argv 0]
if {$bench ni {whole supply startup spread current}} {
    puts stderr "usage: conversion_post.tcl whole|supply|startup|spread|current"
    exit 2
}
post::main $bench $bench
