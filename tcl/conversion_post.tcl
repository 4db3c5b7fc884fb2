#!/usr/bin/env tclsh
# Figures of the whole-circuit benches from their wrdata files
# usage: tclsh tcl/conversion_post.tcl whole|supply|startup|spread|spread_reach|current

source [file join [file dirname [info script]] conversion.tcl]
source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] curvature.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set clockPeriod 1e-6
set windowCycles 250
# A DIR edge before one clock is counted two clocks later, through the
# synchronizer and the edge register, and VALID rises 15 clocks after the
# window's last clock, behind the serial product, so the window closes 17
# clocks before VALID.
set latencyCycles 17
set minimumEdges 6
# DIR edges closer than this are chatter
set minimumSpacing 1e-6

# Whole periods a frequency is read from, starting at the first DIR edge
set periods 1
set spreadTarget 100.0
set spreadTemperatures {7 47}

# The supply bench reads the slope at its corner's temperature +-5 C
set supplyStep 5

# The current bench averages one DIR period that starts at least this many
# clocks after its late clock's first rising edge, past the trim restart
# three clocks in, and checks the logic's window counter and DIR count
set currentSettleClocks 4
set currentClocks 32
set cycleBits 15
set countBits 12

proc runFile {name} {
    return [file join [post::folder] $name]
}

proc environment {name} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc threshold {} {
    return [expr {[environment SIGNOFF_VDD] / 2.0}]
}

proc edgesOf {data column level {direction both}} {
    return [wave::cross [dict get $data time] [wave::column $data $column] $level $direction]
}

# Both DIR edges, after checking that DIR never chattered
proc dirEdges {data column level} {
    set edges [edgesOf $data $column $level]
    conversion::checkSpacing $edges $::minimumSpacing
    return $edges
}

proc frequencyOf {data column level} {
    return [conversion::wholePeriods [dirEdges $data $column $level] 0 $::periods]
}

# Unsigned or two's complement word from bit columns sampled at time t
proc wordAt {data prefix bits t level {signed 1}} {
    set times [dict get $data time]
    set word 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[wave::at $times [wave::column $data "v($prefix$bit)"] $t] > $level} {
            incr word [expr {1 << $bit}]
        }
    }
    if {$signed && $word >= (1 << ($bits - 1))} {
        incr word [expr {-(1 << $bits)}]
    }
    return $word
}

proc wordColumns {prefix bits} {
    set columns {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend columns "v($prefix$bit)"
    }
    return $columns
}

proc whole {} {
    set level [threshold]
    set wanted [list v(dir) v(valid) v(xanalog.xcore.rotb) {*}[wordColumns dout 13] {*}[wordColumns off 12]]
    set data [wave::read [runFile whole.txt] $wanted]
    set edges [dirEdges $data v(dir) $level]
    set valids [edgesOf $data v(valid) $level rise]
    set window [expr {$::windowCycles * $::clockPeriod}]

    # DOUT is the corrected count - OFFSET. The count is the one nearest the
    # deck's own that gives this DOUT with the OFFSET on the pins, through
    # the design's own curvature constant.
    set latency [expr {$::latencyCycles * $::clockPeriod}]
    set deckCounts [conversion::windowEdges $edges $valids $window $latency $::minimumEdges]
    lassign [curvature::constant [file join $::root rtl thermo_ctrl.sv]] numerator shift
    set counts {}
    set lines {}
    foreach t $valids deckCount $deckCounts {
        set sample [expr {$t + 0.5 * $::clockPeriod}]
        set offset [wordAt $data off 12 $sample $level 0]
        set dout [wordAt $data dout 13 $sample $level]
        lappend counts [curvature::count $dout $offset $numerator $shift $deckCount]
        lappend lines "dout = $dout" "offset = $offset"
    }
    set errors [conversion::countErrors $edges $valids $counts $window $latency $::minimumEdges]
    foreach error $errors count $counts {
        lappend lines "count_error = $error" "count = $count" "freq_hz = [expr {0.5 * $count / $window}]"
    }

    # ROT as the core sees it, in the reported window and the one before
    set rotEdges [edgesOf $data v(xanalog.xcore.rotb) $level]
    set ends {}
    foreach t $valids {
        lappend ends [expr {$t - $window}] $t
    }
    foreach toggles [conversion::togglesPerWindow $rotEdges [lsort -real -unique $ends] $window] {
        lappend lines "rot_toggles = $toggles"
    }
    return $lines
}

proc supply {} {
    set lines {}
    foreach side {low high} level {0.81 0.99} {
        set mean($side) 0.0
        foreach state {0 1} {
            set data [wave::read [runFile supply_${side}_$state.txt] {v(dir)}]
            set frequency [frequencyOf $data v(dir) $level]
            lappend lines "freq_${side}_${state}_hz = $frequency"
            set mean($side) [expr {$mean($side) + 0.5 * $frequency}]
        }
    }

    # df/dT at 1.98 V, centred on the corner's temperature
    foreach name {minus plus} {
        set data [wave::read [runFile supply_high_${name}_0.txt] {v(dir)}]
        set slopePoint($name) [frequencyOf $data v(dir) 0.99]
        lappend lines "freq_high_${name}_0_hz = $slopePoint($name)"
    }
    set temperature [environment SIGNOFF_TEMP]
    set slope [conversion::slope [expr {$temperature - $::supplyStep}] $slopePoint(minus) \
        [expr {$temperature + $::supplyStep}] $slopePoint(plus)]
    lappend lines "freq_low_hz = $mean(low)" "freq_high_hz = $mean(high)" "slope_hz_per_k = $slope" \
        "shift_c = [conversion::shiftCelsius $mean(low) $mean(high) $slope]"
    return $lines
}

proc startup {} {
    set level [threshold]
    set data [wave::read [runFile startup.txt] {v(dir) v(rst_n)}]
    set release [lindex [edgesOf $data v(rst_n) $level rise] 0]
    if {$release eq ""} {
        error "RST_N never rose"
    }
    set edges [dirEdges $data v(dir) $level]
    set delay [conversion::toggleDelay $edges $release 2]
    return [list "first_toggle_us = [expr {$delay * 1e6}]"]
}

# Slope from the files PREFIX_T_STATE.txt at both temperatures, each
# temperature's frequency the mean of both ROT states
proc slopeFrom {prefix lines} {
    upvar 1 $lines output
    set level [threshold]
    foreach temperature $::spreadTemperatures {
        set mean($temperature) 0.0
        foreach state {0 1} {
            set data [wave::read [runFile ${prefix}_${temperature}_$state.txt] {v(dir)}]
            set frequency [frequencyOf $data v(dir) $level]
            lappend output "freq_${prefix}_${temperature}_${state}_hz = $frequency"
            set mean($temperature) [expr {$mean($temperature) + 0.5 * $frequency}]
        }
    }
    lassign $::spreadTemperatures cold hot
    return [conversion::slope $cold $mean($cold) $hot $mean($hot)]
}

proc spread {} {
    set lines {}
    set slope [slopeFrom spread lines]
    lappend lines "slope_hz_per_k = $slope" \
        "slope_error_pct = [expr {100.0 * ($slope / $::spreadTarget - 1.0)}]"
    return $lines
}

proc spread_reach {} {
    set lines {}
    foreach code {0 127} {
        lappend lines "slope_code${code}_hz_per_k = [slopeFrom reach$code lines]"
    }
    return $lines
}

proc current {} {
    set level [threshold]
    set columns [concat {v(dir) i(vdd) v(clk)} [wordColumns xlogic.cycle_ $::cycleBits] \
        [wordColumns xlogic.count_ $::countBits]]
    set data [wave::read [runFile current.txt] $columns]
    set times [dict get $data time]
    set edges [dirEdges $data v(dir) $level]
    set clocks [edgesOf $data v(clk) $level rise]
    set settle [conversion::clockedSettle $clocks $::currentSettleClocks $::clockPeriod]

    # The logic's window counter and DIR count half a clock after each rising
    # edge, so that a flop that latched wrong voids the figure
    set sampled {}
    set cycles {}
    set counts {}
    foreach clock $clocks {
        set t [expr {$clock + $::clockPeriod / 2}]
        if {$t > [lindex $times end]} {
            break
        }
        lappend sampled $clock
        lappend cycles [wordAt $data xlogic.cycle_ $::cycleBits $t $level 0]
        lappend counts [wordAt $data xlogic.count_ $::countBits $t $level 0]
    }
    set checked [conversion::checkCounting $sampled $cycles $counts $edges $settle $::clockPeriod]

    lassign [conversion::meanOverPeriod $times [wave::column $data i(vdd)] \
        $edges $settle $::currentClocks $clocks] mean period
    # ngspice's source current flows into the positive node
    return [list "period_us = [expr {$period * 1e6}]" "idd_ua = [expr {-$mean * 1e6}]" \
        "clocks_checked = $checked"]
}

set bench [lindex $argv 0]
if {$bench ni {whole supply startup spread spread_reach current}} {
    puts stderr "usage: conversion_post.tcl whole|supply|startup|spread|spread_reach|current"
    exit 2
}
post::main $bench $bench
