# thermo_ctrl through the Verilator libraries of make cosim, in d_cosim alone

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval cosimTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The clock's enable rises at 5.7 us, while the 1 MHz oscillator is low
    variable start 5.7e-6
    variable period 1e-6
    # DIR toggles every 10 clocks in the deck
    variable clocksPerEdge 10
    # Clocks from a window's last clock to its report, through the serial product
    variable reportDelay 15
}
source [file join $cosimTest::root tcl curvature.tcl]

proc cosimTest::writeText {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc cosimTest::readText {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# One stimulus row: time, RST_N, the clock's enable, TRIM 0 and OFFSET
proc cosimTest::row {time reset run offset} {
    set states [list [format %.4e $time] ${reset}s ${run}s]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend states 0s
    }
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend states [expr {($offset >> $bit) & 1}]s
    }
    return [join $states " "]
}

# Run the deck on a library with one OFFSET for each reported window. Each
# OFFSET after the first is set half a window before the end that it is read at. Returns the
# time of the first clock edge and a list of {time dout} for each VALID.
proc cosimTest::run {library window offsets folder} {
    variable root
    variable start
    variable period
    file delete -force $folder
    file mkdir $folder

    set rows [list [row 0 0 0 [lindex $offsets 0]] [row 3e-6 1 0 [lindex $offsets 0]] \
        [row $start 1 1 [lindex $offsets 0]]]
    for {set report 1} {$report < [llength $offsets]} {incr report} {
        set time [expr {$start + (($report + 1) * $window + $window / 2) * $period}]
        lappend rows [row $time 1 1 [lindex $offsets $report]]
    }
    writeText [file join $folder stimulus.txt] [join $rows \n]\n

    set stop [expr {$start + (([llength $offsets] + 1) * $window + $cosimTest::reportDelay + 2) * $period}]
    set deck [string map [list @LIBRARY@ $library @STOP@ [format %.6e $stop]] \
        [readText [file join $root tests cases ctrl_cosim.sp]]]
    writeText [file join $folder ctrl_cosim.sp] $deck
    writeText [file join $folder .spiceinit] "set num_threads=1\n"

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b ctrl_cosim.sp >& ctrl_cosim.log} message]
    cd $here
    set log [readText [file join $folder ctrl_cosim.log]]
    if {$failed} {
        error "ngspice failed: $message"
    }
    if {[regexp -line {^.*(failed to load|[Ee]rror).*$} $log line]} {
        error "ngspice reported: $line"
    }
    return [outputs [file join $folder outputs.txt]]
}

# First clock edge and each VALID rise with its DOUT, from eprint's table
proc cosimTest::outputs {path} {
    set firstEdge ""
    set reports {}
    set lastValid 0
    set rows 0
    foreach line [split [readText $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != 16} {
            error "a row of [llength $fields] fields, not 16: '$line'"
        }
        set states [lmap field [lrange $fields 1 end] {
            if {![regexp {^([01])[srz]$} $field -> state]} {
                error "state '$field' at [lindex $fields 0] s is not 0 or 1"
            }
            set state
        }]
        incr rows
        set time [lindex $fields 0]
        lassign $states clock valid
        if {$clock && $firstEdge eq ""} {
            set firstEdge $time
        }
        if {$valid && !$lastValid} {
            set word 0
            foreach state [lrange $states 2 end] {
                set word [expr {2 * $word + $state}]
            }
            if {$word >= 4096} {
                incr word -8192
            }
            lappend reports [list $time $word]
        }
        set lastValid $valid
    }
    if {$rows == 0 || $firstEdge eq ""} {
        error "no clock in $path"
    }
    return [list $firstEdge $reports]
}

# Compare the reports with the count of window/10 edges less each OFFSET,
# corrected with the design's own K. The first window is never reported, so
# report r comes reportDelay clocks after the window that ends on clock (r + 1) * window.
proc cosimTest::check {result window count offsets} {
    variable root
    variable period
    lassign $result firstEdge reports
    lassign [curvature::constant [file join $root rtl thermo_ctrl.sv]] numerator shift
    if {[llength $reports] != [llength $offsets]} {
        error "[llength $reports] reports, not [llength $offsets]"
    }
    set report 0
    foreach pair $reports offset $offsets {
        incr report
        lassign $pair time dout
        set wanted [curvature::reading $count $offset $numerator $shift]
        set due [expr {$firstEdge + (($report + 1) * $window + $cosimTest::reportDelay - 1) * $period}]
        if {abs($time - $due) > 5e-9} {
            error "report $report at $time s, not at $due s"
        }
        if {$dout != $wanted} {
            error "report $report read $dout with OFFSET $offset, not $wanted"
        }
    }
    return [llength $reports]
}

set cosimTest::short [file join $cosimTest::root build cosim thermo_ctrl_short.so]
set cosimTest::full [file join $cosimTest::root build cosim thermo_ctrl.so]
set cosimTest::shortResult {}

# 250-clock windows hold 25 edges: D = 0, then D = -1000 with a correction, then the bypass
test cosim-short {the short library reads 25 edges less OFFSET, corrected} -body {
    set cosimTest::shortResult [cosimTest::run $cosimTest::short 250 {25 1025 0} [file join [temporaryDirectory] cosim_short]]
    cosimTest::check $cosimTest::shortResult 250 25 {25 1025 0}
} -result 3

test cosim-short-zero {the short library's first report reads exactly 0} -body {
    lindex $cosimTest::shortResult 1 0 1
} -result 0

# 20,000-clock windows hold 2,000 edges: D = 340, then D = 1000 with a correction
test cosim-full {the full library reads 2,000 edges less OFFSET, corrected} -body {
    set result [cosimTest::run $cosimTest::full 20000 {1660 1000} [file join [temporaryDirectory] cosim_full]]
    list [cosimTest::check $result 20000 2000 {1660 1000}] [lindex $result 1 0 1]
} -result {2 340}

test cosim-wrong-count {a count one edge off fails} -body {
    cosimTest::check $cosimTest::shortResult 250 26 {25 1025 0}
} -returnCodes error -result {report 1 read 0 with OFFSET 25, not 1}

test cosim-wrong-window {reports expected a window later fail} -body {
    lassign $cosimTest::shortResult firstEdge reports
    cosimTest::check [list [expr {$firstEdge - 250e-6}] $reports] 250 25 {25 1025 0}
} -returnCodes error -match glob -result {report 1 at * s, not at * s}

test cosim-missing-library {a missing library fails} -body {
    cosimTest::run [file join [temporaryDirectory] nothing.so] 250 {25} [file join [temporaryDirectory] cosim_missing]
} -returnCodes error -match glob -result {ngspice reported: *}

test cosim-garbled {an unknown state in the outputs fails} -body {
    set path [file join [temporaryDirectory] cosim_short outputs.txt]
    set text [cosimTest::readText $path]
    set garbled [file join [temporaryDirectory] cosim_garbled.txt]
    cosimTest::writeText $garbled [regsub {(\n\S+\s+\S+\s+)1s} $text {\1Us}]
    cosimTest::outputs $garbled
} -returnCodes error -match glob -result {state 'Us' at * s is not 0 or 1}

foreach folder {cosim_short cosim_full cosim_missing} {
    file delete -force [file join [temporaryDirectory] $folder]
}
file delete -force [file join [temporaryDirectory] cosim_garbled.txt]
cleanupTests
