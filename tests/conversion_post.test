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

# The whole bench: DIR every 16 us, VALID at 521.5 us with a count on DOUT
proc wholeCase {folder spacing count} {
    file mkdir $folder
    set stop 560e-6
    set dirRows [squareRows [evenToggles 10e-6 $spacing $stop] $stop 1.8]
    set times [lsort -real -unique [concat [lmap row $dirRows {lindex $row 0}] {521.5e-6 521.501e-6 522.5e-6 522.501e-6}]]
    set rows {}
    foreach t $times {
        set dir [wave::at [lmap row $dirRows {lindex $row 0}] [lmap row $dirRows {lindex $row 1}] $t]
        set valid [expr {$t >= 521.501e-6 && $t <= 522.5e-6 ? 1.8 : 0.0}]
        set row [list $t $dir $valid 0.0]
        for {set bit 0} {$bit < 13} {incr bit} {
            lappend row [expr {($count >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    set columns {time v(dir) v(valid) v(rot)}
    for {set bit 0} {$bit < 13} {incr bit} {
        lappend columns v(dout$bit)
    }
    writeWave $folder whole.txt $columns $rows
}

source [file join $root tcl wave.tcl]

# Edges at 10 + 16k us; the window read at 521.5 us with three clocks of latency is [268.5, 518.5) us
set wholeEdges [llength [lmap t [evenToggles 10e-6 16e-6 560e-6] {expr {$t >= 268.5e-6 && $t < 518.5e-6 ? 1 : [continue]}}]]

test post-whole-1 {exact count gives a zero error} -body {
    set folder [makeDirectory post_whole_exact]
    wholeCase $folder 16e-6 $wholeEdges
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error] [figure $output count]
} -result [list 0 0 $wholeEdges]

test post-whole-2 {a doubled count is caught} -body {
    set folder [makeDirectory post_whole_double]
    wholeCase $folder 16e-6 [expr {2 * $wholeEdges}]
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result [list 0 $wholeEdges]

test post-whole-3 {too few edges print no figure} -body {
    set folder [makeDirectory post_whole_few]
    wholeCase $folder 100e-6 2
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result {1 none}

test post-whole-4 {a missing file fails} -body {
    set folder [makeDirectory post_whole_missing]
    lassign [runPost whole $folder] code output
    list $code [figure $output count_error]
} -result {1 none}

proc supplyCase {folder lowHz highHz} {
    file mkdir $folder
    foreach state {0 1} {
        set stop 140e-6
        set low [squareRows [evenToggles 5e-6 [expr {0.5 / $lowHz}] $stop] $stop 1.62]
        set high [squareRows [evenToggles 5e-6 [expr {0.5 / $highHz}] $stop] $stop 1.98]
        set lowTimes [lmap row $low {lindex $row 0}]
        set highTimes [lmap row $high {lindex $row 0}]
        set rows {}
        foreach t [lsort -real -unique [concat $lowTimes $highTimes]] {
            lappend rows [list $t [wave::at $lowTimes [lmap row $low {lindex $row 1}] $t] [wave::at $highTimes [lmap row $high {lindex $row 1}] $t]]
        }
        writeWave $folder supply_$state.txt {time v(dir_low) v(dir_high)} $rows
    }
}

test post-supply-1 {known shift at 27 C} -body {
    set folder [makeDirectory post_supply_up]
    supplyCase $folder 30000.0 30030.0
    lassign [runPost supply $folder] code output
    list $code [format %.4f [figure $output shift_c]]
} -result [list 0 [format %.4f [expr {30.0 / 30015.0 * 300.15}]]]

test post-supply-2 {the faster supply on either side gives the same positive shift} -body {
    set folder [makeDirectory post_supply_down]
    supplyCase $folder 30030.0 30000.0
    lassign [runPost supply $folder] code output
    list $code [format %.4f [figure $output shift_c]]
} -result [list 0 [format %.4f [expr {30.0 / 30015.0 * 300.15}]]]

test post-supply-3 {a chattering DIR gives no figure} -body {
    set folder [makeDirectory post_supply_chatter]
    supplyCase $folder 30000.0 30030.0
    set stream [open [file join $folder supply_1.txt] a]
    puts $stream " 1.41e-04  1.62  0.0"
    puts $stream " 1.4101e-04  0.0  0.0"
    puts $stream " 1.4102e-04  1.62  0.0"
    close $stream
    lassign [runPost supply $folder] code output
    list $code [figure $output shift_c]
} -result {1 none}

test post-startup-1 {second toggle after release} -body {
    set folder [makeDirectory post_startup]
    set dir [squareRows {525e-6 541e-6 557e-6} 600e-6 1.8]
    set times [lsort -real -unique [concat [lmap row $dir {lindex $row 0}] {510e-6 510.01e-6}]]
    set rows [lmap t $times {list $t [wave::at [lmap row $dir {lindex $row 0}] [lmap row $dir {lindex $row 1}] $t] [expr {$t > 510.005e-6 ? 1.8 : 0.0}]}]
    writeWave $folder startup.txt {time v(dir) v(rst_n)} $rows
    lassign [runPost startup $folder] code output
    list $code [format %.2f [figure $output first_toggle_us]]
} -result {0 31.00}

proc spreadCase {folder frequencies} {
    file mkdir $folder
    foreach {name hertz} $frequencies {
        writeWave $folder spread_$name.txt {time v(dir)} [squareRows [evenToggles 5e-6 [expr {0.5 / $hertz}] 140e-6] 140e-6 1.8]
    }
}

test post-spread-1 {4 percent below the target} -body {
    set folder [makeDirectory post_spread]
    spreadCase $folder {22_0 29000.0 22_1 29000.0 32_0 29960.0 32_1 29960.0}
    lassign [runPost spread $folder] code output
    list $code [format %.3f [figure $output slope_error_pct]]
} -result {0 -4.000}

test post-spread-2 {both rotation states are averaged} -body {
    set folder [makeDirectory post_spread_states]
    spreadCase $folder {22_0 28900.0 22_1 29100.0 32_0 30060.0 32_1 29860.0}
    lassign [runPost spread $folder] code output
    list $code [format %.3f [figure $output slope_error_pct]]
} -result {0 -4.000}

test post-spread-3 {a missing state fails} -body {
    set folder [makeDirectory post_spread_missing]
    spreadCase $folder {22_0 29000.0 22_1 29000.0 32_0 29960.0}
    lassign [runPost spread $folder] code output
    list $code [figure $output slope_error_pct]
} -result {1 none}

test post-current-1 {supply current over one whole period} -body {
    set folder [makeDirectory post_current]
    set dir [squareRows [evenToggles 20e-6 16e-6 100e-6] 100e-6 1.8 0]
    writeWave $folder current.txt {time v(dir) i(vdd)} [lmap row $dir {list {*}$row -3e-6}]
    lassign [runPost current $folder] code output
    list $code [format %.3f [figure $output idd_ua]]
} -result {0 3.000}

test post-current-2 {a garbled current fails} -body {
    set folder [makeDirectory post_current_garbled]
    writeWave $folder current.txt {time v(dir) i(vdd)} {{0 0 -3e-6} {1e-6 1.8 garbled} {2e-6 0 -3e-6}}
    lassign [runPost current $folder] code output
    list $code [figure $output idd_ua]
} -result {1 none}

test post-usage-1 {an unknown bench fails} -body {
    lindex [runPost nobench [temporaryDirectory]] 0
} -result 2

cleanupTests
