package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root tcl conversion_post.tcl]

# A waveform file as wrdata writes it: a header line, then one row per time
proc writeWave {folder name columns rows} {
    set stream [open [file join $folder $name] w]
    puts $stream " [join $columns {  }]"
    foreach row $rows {
        puts $stream " [join $row {  }]"
    }
    close $stream
}

# Rows of a square wave between 0 and level, toggling at the given times
proc squareRows {toggles stop level {first 1}} {
    set value [expr {$first ? $level : 0.0}]
    set rows [list [list 0.0 $value]]
    foreach time $toggles {
        lappend rows [list $time $value]
        set value [expr {$value > 0 ? 0.0 : $level}]
        lappend rows [list [expr {$time + 1e-9}] $value]
    }
    lappend rows [list $stop $value]
    return $rows
}

# Toggles from start, at least 1 us before stop
proc evenToggles {start step stop} {
    set times {}
    for {set t $start} {$t < $stop - 1e-6} {set t [expr {$t + $step}]} {
        lappend times $t
    }
    return $times
}

proc runPost {bench folder {temperature 27}} {
    set command [list env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 SIGNOFF_TEMP=$temperature tclsh $::post $bench]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        return [list [expr {$kind eq "CHILDSTATUS" ? $status : -1}] $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return $value
}

# The whole bench: DIR every 16 us, VALID at 521.5 us with a given DOUT,
# OFFSET on its pins, and the core's ROT toggling at the given times
proc wholeCase {folder spacing dout offset {rotToggles {146e-6 396e-6}} {extraToggles {}}} {
    file mkdir $folder
    set stop 560e-6
    set dirRows [squareRows [lsort -real [concat [evenToggles 10e-6 $spacing $stop] $extraToggles]] $stop 1.8]
    set rotRows [squareRows $rotToggles $stop 1.8]
    set dirTimes [lmap row $dirRows {lindex $row 0}]
    set rotTimes [lmap row $rotRows {lindex $row 0}]
    set times [lsort -real -unique [concat $dirTimes $rotTimes {521.5e-6 521.501e-6 522.5e-6 522.501e-6}]]
    set word [expr {$dout & 0x1fff}]
    set rows {}
    foreach t $times {
        set dir [wave::at $dirTimes [lmap row $dirRows {lindex $row 1}] $t]
        set valid [expr {$t >= 521.501e-6 && $t <= 522.5e-6 ? 1.8 : 0.0}]
        set rot [wave::at $rotTimes [lmap row $rotRows {lindex $row 1}] $t]
        set row [list $t $dir $valid $rot]
        for {set bit 0} {$bit < 13} {incr bit} {
            lappend row [expr {($word >> $bit) & 1 ? 1.8 : 0.0}]
        }
        for {set bit 0} {$bit < 12} {incr bit} {
            lappend row [expr {($offset >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    set columns {time v(dir) v(valid) v(xanalog.xcore.rotb)}
    for {set bit 0} {$bit < 13} {incr bit} {
        lappend columns v(dout$bit)
    }
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend columns v(off$bit)
    }
    writeWave $folder whole.txt $columns $rows
}

proc figures {output name} {
    return [lmap line [split $output \n] {
        if {![regexp "^$name = (\\S+)$" $line -> value]} continue
        set value
    }]
}

source [file join $root tcl wave.tcl]

# Edges at 10 + 16k us; the window read at 521.5 us with three clocks of latency is [268.5, 518.5) us
set wholeEdges [llength [lmap t [evenToggles 10e-6 16e-6 560e-6] {expr {$t >= 268.5e-6 && $t < 518.5e-6 ? 1 : [continue]}}]]

# DOUT of a count less 20, through the design's own curvature constant
source [file join $root tcl curvature.tcl]
proc doutOf {count} {
    lassign [curvature::constant [file join $::root rtl thermo_ctrl.sv]] numerator shift
    return [curvature::reading $count 20 $numerator $shift]
}

test post-whole-1 {DOUT below zero plus OFFSET gives the exact count} -body {
    set folder [makeDirectory post_whole_exact]
    wholeCase $folder 16e-6 [doutOf $wholeEdges] 20
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error] [figure $output count] [expr {[figure $output dout] == [doutOf $wholeEdges]}] \
        [figure $output offset]
} -result [list 0 0 $wholeEdges 1 20]

# A dropped or added OFFSET of 20 is off by about 20 or 40 counts, less the
# few counts of correction at these small D
test post-whole-2 {a dropped OFFSET is caught} -body {
    set folder [makeDirectory post_whole_dropped]
    wholeCase $folder 16e-6 $wholeEdges 20
    lassign [runPost whole $folder] code output
    set error [figure $output count_error]
    list $code [expr {$error >= 15 && $error <= 25}]
} -result {0 1}

test post-whole-3 {an OFFSET added instead of subtracted is caught} -body {
    set folder [makeDirectory post_whole_sign]
    wholeCase $folder 16e-6 [expr {$wholeEdges + 20}] 20
    lassign [runPost whole $folder] code output
    set error [figure $output count_error]
    list $code [expr {$error >= 35 && $error <= 45}]
} -result {0 1}

test post-whole-4 {a doubled count is caught} -body {
    set folder [makeDirectory post_whole_double]
    wholeCase $folder 16e-6 [doutOf [expr {2 * $wholeEdges}]] 20
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result [list 0 $wholeEdges]

test post-whole-5 {the frequency follows the count, so 40% of it reads 40%} -body {
    set fast [makeDirectory post_whole_fast]
    wholeCase $fast 16e-6 [doutOf $wholeEdges] 20
    set slow [makeDirectory post_whole_slow]
    wholeCase $slow 40e-6 [doutOf [expr {int($wholeEdges * 0.4)}]] 20
    set f1 [figure [lindex [runPost whole $fast] 1] freq_hz]
    set f2 [figure [lindex [runPost whole $slow] 1] freq_hz]
    list [format %.0f $f1] [format %.0f $f2]
} -result [list [format %.0f [expr {0.5 * $wholeEdges / 250e-6}]] [format %.0f [expr {0.5 * int($wholeEdges * 0.4) / 250e-6}]]]

# Two more edges, 17.8 and 16.6 clocks before VALID: the logic counts the
# first in this window and the second in the next, so a latency of 16 or 18
# clocks reads one edge off
test post-whole-latency {the window closes 17 clocks before VALID} -body {
    set folder [makeDirectory post_whole_latency]
    wholeCase $folder 16e-6 [doutOf [expr {$wholeEdges + 1}]] 20 {146e-6 396e-6} {503.7e-6 504.9e-6}
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error] [figure $output count]
} -result [list 0 0 [expr {$wholeEdges + 1}]]

test post-whole-6 {ROT toggles once in each window} -body {
    set folder [makeDirectory post_whole_rot]
    wholeCase $folder 16e-6 [doutOf $wholeEdges] 20
    figures [lindex [runPost whole $folder] 1] rot_toggles
} -result {1 1}

test post-whole-7 {ROT that never reaches the core or toggles twice is seen} -body {
    set still [makeDirectory post_whole_rot_still]
    wholeCase $still 16e-6 [doutOf $wholeEdges] 20 {}
    set twice [makeDirectory post_whole_rot_twice]
    wholeCase $twice 16e-6 [doutOf $wholeEdges] 20 {146e-6 396e-6 400e-6}
    list [figures [lindex [runPost whole $still] 1] rot_toggles] [figures [lindex [runPost whole $twice] 1] rot_toggles]
} -result {{0 0} {1 2}}

test post-whole-8 {too few edges print no figure} -body {
    set folder [makeDirectory post_whole_few]
    wholeCase $folder 100e-6 2 0
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result {1 none}

test post-whole-9 {a missing file fails} -body {
    set folder [makeDirectory post_whole_missing]
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result {1 none}

test post-whole-10 {a file without the core's ROT fails} -body {
    set folder [makeDirectory post_whole_no_rot]
    wholeCase $folder 16e-6 [doutOf $wholeEdges] 20
    set stream [open [file join $folder whole.txt]]
    set text [read $stream]
    close $stream
    set stream [open [file join $folder whole.txt] w]
    puts -nonewline $stream [string map {v(xanalog.xcore.rotb) v(rot)} $text]
    close $stream
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error] [string match {*has no column v(xanalog.xcore.rotb)*} $output]
} -result {1 none 1}

# Rows of DIR toggling every half of 1/hertz, high first as out of reset
proc dirRows {hertz stop level} {
    return [squareRows [evenToggles 5e-6 [expr {0.5 / $hertz}] $stop] $stop $level]
}

# The supply bench's files, one for each supply and ROT state at the corner's
# temperature, and two at 1.98 V 5 C either side of it
proc supplyCase {folder frequencies} {
    file mkdir $folder
    foreach {name hertz} $frequencies {
        set level [expr {[string match low* $name] ? 1.62 : 1.98}]
        writeWave $folder supply_$name.txt {time v(dir)} [dirRows $hertz 120e-6 $level]
    }
}

# 30 Hz between the supplies, the two ROT states 40 Hz either side of their
# mean, and 96 Hz/K
set supplyFrequencies {
    low_0 29960.0 low_1 30040.0 high_0 29990.0 high_1 30070.0
    high_minus_0 29550.0 high_plus_0 30510.0
}

test post-supply-1 {known shift from the measured slope} -body {
    set folder [makeDirectory post_supply_up]
    supplyCase $folder $supplyFrequencies
    lassign [runPost supply $folder] code output
    list $code [format %.4f [figure $output shift_c]] [format %.3f [figure $output slope_hz_per_k]] \
        [format %.1f [figure $output freq_low_hz]] [format %.1f [figure $output freq_high_hz]]
} -result {0 0.3125 96.000 30000.0 30030.0}

test post-supply-2 {the faster supply on either side gives the same positive shift} -body {
    set folder [makeDirectory post_supply_down]
    supplyCase $folder [string map {low_ high_ high_0 low_0 high_1 low_1 high_minus high_minus high_plus high_plus} $supplyFrequencies]
    lassign [runPost supply $folder] code output
    list $code [format %.4f [figure $output shift_c]] [format %.1f [figure $output freq_low_hz]]
} -result {0 0.3125 30030.0}

test post-supply-3 {a slope with the wrong sign gives no figure} -body {
    set folder [makeDirectory post_supply_swapped]
    supplyCase $folder [string map {minus plus plus minus} $supplyFrequencies]
    lassign [runPost supply $folder] code output
    list $code [figure $output shift_c] [string match {*the slope must be positive*} $output]
} -result {1 none 1}

test post-supply-4 {a chattering DIR gives no figure} -body {
    set folder [makeDirectory post_supply_chatter]
    supplyCase $folder $supplyFrequencies
    set stream [open [file join $folder supply_low_1.txt] a]
    puts $stream " 1.21e-04  1.62"
    puts $stream " 1.2101e-04  0.0"
    puts $stream " 1.2102e-04  1.62"
    close $stream
    lassign [runPost supply $folder] code output
    list $code [figure $output shift_c]
} -result {1 none}

test post-supply-5 {a missing point fails} -body {
    set folder [makeDirectory post_supply_missing]
    supplyCase $folder [lrange $supplyFrequencies 0 9]
    lassign [runPost supply $folder] code output
    list $code [figure $output shift_c]
} -result {1 none}

proc spreadCase {folder frequencies} {
    file mkdir $folder
    foreach {name hertz} $frequencies {
        writeWave $folder $name.txt {time v(dir)} [dirRows $hertz 140e-6 1.8]
    }
}

test post-spread-1 {4 percent below the target} -body {
    set folder [makeDirectory post_spread]
    spreadCase $folder {spread_7_0 28000.0 spread_7_1 28000.0 spread_47_0 31840.0 spread_47_1 31840.0}
    lassign [runPost spread $folder] code output
    list $code [format %.3f [figure $output slope_hz_per_k]] [format %.3f [figure $output slope_error_pct]]
} -result {0 96.000 -4.000}

test post-spread-2 {both rotation states are averaged} -body {
    set folder [makeDirectory post_spread_states]
    spreadCase $folder {spread_7_0 27900.0 spread_7_1 28100.0 spread_47_0 31940.0 spread_47_1 31740.0}
    lassign [runPost spread $folder] code output
    list $code [format %.3f [figure $output slope_error_pct]]
} -result {0 -4.000}

test post-spread-3 {temperatures swapped read a falling slope} -body {
    set folder [makeDirectory post_spread_swapped]
    spreadCase $folder {spread_47_0 28000.0 spread_47_1 28000.0 spread_7_0 31840.0 spread_7_1 31840.0}
    lassign [runPost spread $folder] code output
    list $code [format %.3f [figure $output slope_hz_per_k]]
} -result {0 -96.000}

test post-spread-4 {a missing state fails} -body {
    set folder [makeDirectory post_spread_missing]
    spreadCase $folder {spread_7_0 28000.0 spread_7_1 28000.0 spread_47_0 31840.0}
    lassign [runPost spread $folder] code output
    list $code [figure $output slope_error_pct]
} -result {1 none}

test post-spread-5 {fewer edges than one whole period fail} -body {
    set folder [makeDirectory post_spread_short]
    spreadCase $folder {spread_7_0 28000.0 spread_7_1 28000.0 spread_47_0 31840.0 spread_47_1 31840.0}
    writeWave $folder spread_47_1.txt {time v(dir)} [squareRows {20e-6 36e-6} 40e-6 1.8]
    lassign [runPost spread $folder] code output
    list $code [figure $output slope_error_pct] [string match {*only 0 whole DIR periods*} $output]
} -result {1 none 1}

test post-reach-1 {slopes at both end codes, each its own} -body {
    set folder [makeDirectory post_reach]
    spreadCase $folder {
        reach0_7_0 17000.0 reach0_7_1 17000.0 reach0_47_0 19400.0 reach0_47_1 19400.0
        reach127_7_0 40000.0 reach127_7_1 40100.0 reach127_47_0 45300.0 reach127_47_1 45200.0
    }
    lassign [runPost spread_reach $folder] code output
    list $code [format %.3f [figure $output slope_code0_hz_per_k]] [format %.3f [figure $output slope_code127_hz_per_k]]
} -result {0 60.000 130.000}

test post-reach-2 {a missing code fails} -body {
    set folder [makeDirectory post_reach_missing]
    spreadCase $folder {reach0_7_0 17000.0 reach0_7_1 17000.0 reach0_47_0 19400.0 reach0_47_1 19400.0}
    lassign [runPost spread_reach $folder] code output
    list $code [figure $output slope_code0_hz_per_k] [figure $output slope_code127_hz_per_k]
} -result {1 none none}

# Breakpoints of a word's bit that takes values at changes ({time value} pairs,
# value 0 before the first), each change a 1 ns ramp
proc bitBreaks {changes bit stop} {
    set value 0
    set breaks [list [list 0.0 0.0]]
    foreach change $changes {
        lassign $change t word
        set next [expr {(($word >> $bit) & 1) ? 1.8 : 0.0}]
        lappend breaks [list $t $value] [list [expr {$t + 1e-9}] $next]
        set value $next
    }
    lappend breaks [list $stop $value]
    return $breaks
}

# The current bench's file: DIR toggling at dirToggles (high first), the clock
# rising every 1 us from clockStart, the window counter rising one a clock and
# the DIR count rising at the second rising edge after the first that follows
# each DIR edge, each 1 ns after its clock edge, and a supply current of 2 uA
# to 30 us, 4 uA to 58 us and 9 uA after. skip adds one to the window counter
# from that clock on, as a flop that latched wrong would.
proc currentRows {dirToggles clockStart {skip -1} {stop 100e-6}} {
    set rising {}
    for {set k 0} {$clockStart + $k * 1e-6 < $stop - 0.6e-6} {incr k} {
        lappend rising [expr {$clockStart + $k * 1e-6}]
    }
    set columns [dict create]
    dict set columns v(dir) [squareRows $dirToggles $stop 1.8]
    set clock [list [list 0.0 0.0]]
    foreach r $rising {
        lappend clock [list $r 0.0] [list [expr {$r + 1e-9}] 1.8] \
            [list [expr {$r + 0.5e-6}] 1.8] [list [expr {$r + 0.5e-6 + 1e-9}] 0.0]
    }
    lappend clock [list $stop 0.0]
    dict set columns v(clk) $clock
    set cycles {}
    set cycle 0
    foreach r $rising k [lsearch -all $rising *] {
        incr cycle [expr {$k == $skip ? 2 : 1}]
        lappend cycles [list $r $cycle]
    }
    set counts {}
    set count 0
    set counted {}
    foreach edge $dirToggles {
        set first [lsearch -bisect -real $rising $edge]
        set at [lindex $rising [expr {$first + 3}]]
        if {$at ne ""} {
            lappend counted $at
        }
    }
    foreach at [lsort -real $counted] {
        lappend counts [list $at [incr count]]
    }
    for {set bit 0} {$bit < 15} {incr bit} {
        dict set columns v(xlogic.cycle_$bit) [bitBreaks $cycles $bit $stop]
    }
    for {set bit 0} {$bit < 12} {incr bit} {
        dict set columns v(xlogic.count_$bit) [bitBreaks $counts $bit $stop]
    }
    set current {}
    foreach point {{0.0 -2e-6} {30e-6 -2e-6} {30.001e-6 -4e-6} {58.001e-6 -4e-6} {58.002e-6 -9e-6}} {
        if {[lindex $point 0] < $stop} {
            lappend current $point
        }
    }
    dict set columns i(vdd) [lappend current [list $stop [lindex $current end 1]]]

    set times {}
    dict for {name breaks} $columns {
        lappend times {*}[lmap point $breaks {lindex $point 0}]
    }
    set times [lsort -real -unique $times]
    set names {v(dir) i(vdd) v(clk)}
    foreach prefix {cycle count} bits {15 12} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend names v(xlogic.${prefix}_$bit)
        }
    }
    set rows {}
    foreach t $times {
        set row [list $t]
        foreach name $names {
            set breaks [dict get $columns $name]
            lappend row [wave::at [lmap point $breaks {lindex $point 0}] [lmap point $breaks {lindex $point 1}] $t]
        }
        lappend rows $row
    }
    return [list [concat time $names] $rows]
}

# DIR edges at 6, 20, 38, 58 and 70 us and the clock from 5.5 us: the period
# that starts four clocks after the clock's first rising edge runs from 20 to
# 58 us and holds 38 rising clock edges, and the clocks from 9.5 to 98.5 us
# are checked.
proc currentCase {folder {skip -1}} {
    file mkdir $folder
    lassign [currentRows {6e-6 20e-6 38e-6 58e-6 70e-6} 5.5e-6 $skip] columns rows
    writeWave $folder current.txt $columns $rows
}

test post-current-1 {supply current over the one period after the settle, with every clock checked} -body {
    set folder [makeDirectory post_current]
    currentCase $folder
    lassign [runPost current $folder] code output
    list $code [format %.3f [figure $output idd_ua]] [format %.2f [figure $output period_us]] \
        [figure $output clocks_checked]
} -result [list 0 [format %.3f [expr {(2.0 * 10 + 4.0 * 28) / 38}]] 38.00 90]

test post-current-2 {a garbled current fails} -body {
    set folder [makeDirectory post_current_garbled]
    lassign [currentRows {6e-6 20e-6 38e-6 58e-6 70e-6} 5.5e-6] columns rows
    lset rows 40 2 garbled
    writeWave $folder current.txt $columns $rows
    lassign [runPost current $folder] code output
    list $code [figure $output idd_ua]
} -result {1 none}

test post-current-3 {a period holding fewer than 32 rising clock edges fails} -body {
    set folder [makeDirectory post_current_short]
    lassign [currentRows {6e-6 20e-6 35e-6 50e-6} 5.5e-6 -1 60e-6] columns rows
    writeWave $folder current.txt $columns $rows
    lassign [runPost current $folder] code output
    list $code [figure $output idd_ua] [string match {*holds 30 rising clock edges, fewer than 32*} $output]
} -result {1 none 1}

test post-current-4 {a window counter that skipped a value voids the figure} -body {
    set folder [makeDirectory post_current_skip]
    currentCase $folder 30
    lassign [runPost current $folder] code output
    list $code [figure $output idd_ua] [string match {*window counter went from 30 to 32*} $output]
} -result {1 none 1}

test post-current-5 {a file without the clock and the logic's counters fails} -body {
    set folder [makeDirectory post_current_old]
    writeWave $folder current.txt {time v(dir) i(vdd)} [lmap row [squareRows {6e-6 20e-6 38e-6 58e-6} 60e-6 1.8] {list {*}$row -3e-6}]
    lassign [runPost current $folder] code output
    list $code [figure $output idd_ua]
} -result {1 none}

test post-usage-1 {an unknown bench fails} -body {
    lindex [runPost nobench [temporaryDirectory]] 0
} -result 2

cleanupTests
