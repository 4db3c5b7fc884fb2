package require tcltest 2.5
namespace import ::tcltest::*

namespace eval modelTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
    file mkdir $work
}
source [file join $modelTest::root tcl model blocks.tcl]
source [file join $modelTest::root tcl model converter.tcl]
source [file join $modelTest::root tcl model.tcl]
source [file join $modelTest::root tcl agree.tcl]

proc modelTest::near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# I_OUT of an ideal core
proc modelTest::core {bias factor offset difference celsius} {
    expr {$bias / (2.0 * sinh(($difference + $offset) / ($factor * [fit::thermalVoltage $celsius])))}
}

proc modelTest::corePoints {bias factor offset celsius} {
    set points {}
    foreach difference {5.4e-3 8.1e-3 14.3e-3} {
        lappend points [list $difference [core $bias $factor $offset $difference $celsius]]
    }
    return $points
}

# Core fit
test model-core-known {an ideal core's I5, n and offset come back} -body {
    set result [fit::core [modelTest::corePoints 66e-9 1.35 0.4e-3 40] 40]
    list [modelTest::near [dict get $result factor] 1.35 0.02] \
        [expr {abs([dict get $result offset] - 0.4e-3) <= 0.02e-3}] \
        [modelTest::near [dict get $result bias] 66e-9 0.01] \
        [expr {[dict get $result residual] < 1e-3}]
} -result {1 1 1 1}

test model-core-negative-offset {a negative offset keeps its sign} -body {
    set result [fit::core [modelTest::corePoints 66e-9 1.5 -0.6e-3 -20] -20]
    expr {abs([dict get $result offset] + 0.6e-3) <= 0.02e-3}
} -result 1

test model-core-order {the points may come in any order} -body {
    set points [modelTest::corePoints 66e-9 1.35 0.4e-3 40]
    expr {[fit::core $points 40] eq [fit::core [lreverse $points] 40]}
} -result 1

test model-core-double {a doubled I5 comes back doubled, with n unchanged} -body {
    set one [fit::core [modelTest::corePoints 66e-9 1.35 0.0 40] 40]
    set two [fit::core [modelTest::corePoints 132e-9 1.35 0.0 40] 40]
    list [modelTest::near [dict get $two bias] [expr {2.0 * [dict get $one bias]}] 1e-6] \
        [modelTest::near [dict get $two factor] [dict get $one factor] 1e-6]
} -result {1 1}

test model-core-two-points {two codes fail} -body {
    fit::core [lrange [modelTest::corePoints 66e-9 1.35 0.0 40] 0 1] 40
} -returnCodes error -match glob -result {*three codes*}

test model-core-garbled {a negative current fails} -body {
    fit::core {{5.4e-3 1e-7} {8.1e-3 -1e-7} {14.3e-3 5e-8}} 40
} -returnCodes error -match glob -result {bad core point*}

test model-core-same-code {two equal gate differences fail} -body {
    fit::core {{8.1e-3 1e-7} {8.1e-3 1e-7} {14.3e-3 5e-8}} 40
} -returnCodes error -match glob -result {*distinct*}

# Polynomials
test model-polynomial-known {a quadratic comes back about its origin} -body {
    set xs {-20 10 40 70 100}
    set ys {}
    foreach x $xs {
        lappend ys [expr {2.0 + 0.01 * ($x - 40) + 3e-4 * ($x - 40) ** 2}]
    }
    set coefficients [fit::polynomial $xs $ys 40]
    list [llength $coefficients] [format %.6f [fit::evaluate $coefficients 85 40]]
} -result [list 4 [format %.6f [expr {2.0 + 0.45 + 3e-4 * 45 ** 2}]]]

# Loop run: VINT rises at 20 mV/us from 0.4 V, crosses VH = 0.8 V at 22 us and
# DIR falls 140 ns later; it falls at 16 mV/us, crosses VL at 47.14 us and DIR
# rises 110 ns later; the next fall comes one period after the first.
proc modelTest::loopData {{swap 0}} {
    set high 0.8
    set low 0.4
    set rise 20e3
    set fall 16e3
    set delayHigh 140e-9
    set delayLow 110e-9
    set start 2e-6
    set peakTime [expr {$start + ($high - $low) / $rise + $delayHigh}]
    set peak [expr {$high + $rise * $delayHigh}]
    set valleyTime [expr {$peakTime + ($peak - $low) / $fall + $delayLow}]
    set valley [expr {$low - $fall * $delayLow}]
    set againTime [expr {$valleyTime + ($high - $valley) / $rise + $delayHigh}]
    set times {}
    set vint {}
    set dir {}
    for {set step 0} {$step <= 80000} {incr step} {
        set t [expr {$step * 1e-9}]
        if {$t < $start} {
            set v $low
            set d 1.8
        } elseif {$t < $peakTime} {
            set v [expr {$low + $rise * ($t - $start)}]
            set d 1.8
        } elseif {$t < $valleyTime} {
            set v [expr {$peak - $fall * ($t - $peakTime)}]
            set d 0.0
        } elseif {$t < $againTime} {
            set v [expr {$valley + $rise * ($t - $valleyTime)}]
            set d 1.8
        } else {
            set v [expr {$peak - $fall * ($t - $againTime)}]
            set d 0.0
        }
        if {$swap} {
            set d [expr {1.8 - $d}]
        }
        lappend times $t
        lappend vint $v
        lappend dir $d
    }
    return [dict create time $times v(vint) $vint v(dir) $dir \
        v(vrefc) [lrepeat [llength $times] $high] v(vl) [lrepeat [llength $times] $low] \
        period [expr {$againTime - $peakTime}]]
}

test model-loop-known {rates, delays and period of a known loop come back} -body {
    set data [modelTest::loopData]
    set result [fit::loop $data 0.9]
    list [modelTest::near [dict get $result rise_rate] 20e3 1e-3] \
        [modelTest::near [dict get $result fall_rate] 16e3 1e-3] \
        [modelTest::near [dict get $result delay_high] 140e-9 0.02] \
        [modelTest::near [dict get $result delay_low] 110e-9 0.02] \
        [modelTest::near [dict get $result period] [dict get $data period] 1e-3]
} -result {1 1 1 1 1}

test model-loop-swapped {DIR of the wrong sense fails} -body {
    fit::loop [modelTest::loopData 1] 0.9
} -returnCodes error -match glob -result {*not a fall*}

test model-loop-missing {a run without VINT fails} -body {
    fit::loop [dict remove [modelTest::loopData] v(vint)] 0.9
} -returnCodes error -match glob -result {no column v(vint)}

# ROT exchange: 100 nA that jumps by 10 nA at each exchange and decays with
# 20 us, so each exchange adds 0.1 x 20 us = 2 us of the settled current
test model-rotation-known {the charge of each exchange comes back as a time} -body {
    set times {}
    set currents {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 0.1e-6}]
        set since [expr {$t < 20e-6 ? -1 : ($t < 220e-6 ? $t - 20e-6 : $t - 220e-6)}]
        lappend times $t
        lappend currents [expr {$since < 0 ? 100e-9 : 100e-9 + 10e-9 * exp(-$since / 20e-6)}]
    }
    set result {}
    foreach value [fit::rotationTimes $times $currents {20e-6 220e-6} 400e-6] {
        lappend result [modelTest::near $value 2e-6 0.01]
    }
    set result
} -result {1 1}

# Worst error after trim
test model-worst-order {the worse of a positive and a negative error wins in either order} -body {
    list [model::worstError {{0 2} {50 197}}] [model::worstError {{50 197} {0 2}}] \
        [model::worstError {{0 -3} {50 201}}] [model::worstError {{50 201} {0 -3}}]
} -result {-0.75 -0.75 -0.75 -0.75}

test model-worst-sign {a reading above its temperature is a positive error} -body {
    model::worstError {{25 102}}
} -result 0.5

test model-worst-garbled {a reading that is not a count fails} -body {
    model::worstError {{25 10x}}
} -returnCodes error -match glob -result {*not a count*}

test model-worst-empty {no readings fail} -body {
    model::worstError {}
} -returnCodes error -result {no readings}

# Agreement
test model-agree-sign {a model 1% fast reads +1%} -body {
    format %.3f [agree::errorPercent 30300.0 30000.0]
} -result 1.000

test model-agree-zero {a dead converter fails} -body {
    agree::errorPercent 30000.0 0.0
} -returnCodes error -match glob -result {*positive*}

# The model in Icarus against the period equation with the test parameters
proc modelTest::expectedFrequency {} {
    set current [modelTest::core 66e-9 1.3 0.0 8e-3 27]
    set source $current
    set sink [expr {0.9 * $current}]
    set period [expr {4.5e-12 * 0.4 * (1.0 / $source + 1.0 / $sink)
                      + 140e-9 * (1.0 + $source / $sink) + 110e-9 * (1.0 + $sink / $source)}]
    return [expr {1.0 / $period}]
}

set modelTest::image {}
test model-icarus-build {the model and thermo_ctrl build in Icarus} -body {
    set modelTest::image [converter::build $modelTest::work]
    file exists $modelTest::image
} -result 1

test model-icarus-frequency {the model's frequency follows its period equation} -body {
    set outputs [converter::run $modelTest::image [file join $modelTest::root tests cases model_parameters.txt] \
        {{frequency 27 76 0 20}} $modelTest::work]
    modelTest::near [dict get $outputs 0] [modelTest::expectedFrequency] 1e-5
} -result 1

test model-icarus-early {a comparator that trips before its threshold shortens the ramp} -body {
    set path [file join $modelTest::work early.txt]
    set stream [open [file join $modelTest::root tests cases model_parameters.txt]]
    set text [read $stream]
    close $stream
    set stream [open $path w]
    puts $stream [string map {"delay_high_0 140e-9" "delay_high_0 -50e-9"} $text]
    close $stream
    set outputs [converter::run $modelTest::image $path {{frequency 27 76 0 20}} $modelTest::work]
    set current [modelTest::core 66e-9 1.3 0.0 8e-3 27]
    set sink [expr {0.9 * $current}]
    set period [expr {4.5e-12 * 0.4 * (1.0 / $current + 1.0 / $sink)
                      - 50e-9 * (1.0 + $current / $sink) + 110e-9 * (1.0 + $sink / $current)}]
    modelTest::near [dict get $outputs 0] [expr {1.0 / $period}] 1e-5
} -result 1

test model-icarus-count {the logic counts both DIR edges of the model} -body {
    set outputs [converter::run $modelTest::image [file join $modelTest::root tests cases model_parameters.txt] \
        {{conversion 27 76 0 2}} $modelTest::work]
    set expected [expr {2.0 * 0.02 * [modelTest::expectedFrequency]}]
    set counts [dict get $outputs 0]
    list [llength $counts] [expr {abs([lindex $counts 0] - $expected) <= 1.0}]
} -result {2 1}

test model-icarus-missing {a missing parameter file fails} -body {
    converter::run $modelTest::image [file join $modelTest::work none.txt] {{frequency 27 76 0 20}} $modelTest::work
} -returnCodes error -match glob -result {*}

test model-icarus-garbled {a parameter file short of taps fails} -body {
    set path [file join $modelTest::work short.txt]
    set stream [open [file join $modelTest::root tests cases model_parameters.txt]]
    set lines [lrange [split [read $stream] \n] 0 end-40]
    close $stream
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    converter::run $modelTest::image $path {{frequency 27 76 0 20}} $modelTest::work
} -returnCodes error -match glob -result {*}

test model-job-garbled {a job of the wrong shape fails} -body {
    converter::run $modelTest::image [file join $modelTest::root tests cases model_parameters.txt] \
        {{frequency 27 76 0}} $modelTest::work
} -returnCodes error -match glob -result {bad job*}

# Curvature constant: readings bent by exactly K = 1e-4 come back straight
test model-curvature-known {a known bend gives its constant back, with its sign} -body {
    set readings {}
    foreach celsius {-20 0 20 40 60 85 100} {
        # D with D + K D (D - 340) = 4 T, solved for D
        set k -1e-4
        set t4 [expr {4.0 * $celsius}]
        set a $k
        set b [expr {1.0 - 340.0 * $k}]
        set difference [expr {(-$b + sqrt($b * $b + 4.0 * $a * $t4)) / (2.0 * $a)}]
        lappend readings [list $celsius $difference]
    }
    format %.3e [model::curvature $readings]
} -result -1.000e-04

test model-curvature-straight {straight readings need no correction} -body {
    expr {abs([model::curvature {{-20 -80} {40 160} {100 400}}]) < 1e-12}
} -result 1

file delete -force $modelTest::work
cleanupTests
