# Two-pass trim

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl trim.tcl]

proc casePath {name} {
    file join $::cases $name
}

# Gain table from a "code gain" case file
proc gainTable {name} {
    set stream [open [casePath $name]]
    set table {}
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line code gain
        dict set table $code $gain
    }
    close $stream
    return $table
}

proc uneven {} {
    gainTable trim_uneven_gains.txt
}

# Geometric table over the same codes with the uneven table's mean step
proc geometric {} {
    set ratio [expr {(1.076 / 0.970) ** (1.0 / 20)}]
    set table {}
    for {set code 70} {$code <= 90} {incr code} {
        dict set table $code [expr {$ratio ** ($code - 76)}]
    }
    return $table
}

proc logReadings {name} {
    trim::readLog [casePath $name]
}

# The same readings with one window list changed by $script, which sees it as $windows
proc edited {readings index script} {
    set row [lindex $readings $index]
    set windows [lindex $row 2]
    set windows [apply [list windows $script] $windows]
    lset readings $index 2 $windows
    return $readings
}

# Reader that answers from a case log and keeps the order of its calls
proc logReader {readings code temperature} {
    lappend ::readerCalls [list $code $temperature]
    foreach row $readings {
        lassign $row rowCode rowTemperature windows
        if {$rowCode == $code && $rowTemperature == $temperature} {
            return $windows
        }
    }
    error "no reading at code $code and $temperature C"
}

# Sixteen windows summing to $sum
proc windowsOf {sum} {
    set windows {}
    for {set index 0} {$index < 16} {incr index} {
        lappend windows [expr {$sum / 16 + ($index < $sum % 16)}]
    }
    return $windows
}

# Exit status and output of the tester-log command line
proc runLog {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl trim.tcl] -table [file join $::root tests cases trim_ladder_gains.txt] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Known answers

test trim-known-codes {pass 1 on the uneven table predicts 80} -body {
    trim::secondPassCodes [uneven] [lrange [logReadings trim_uneven_known.log] 0 1]
} -result {79 80 81}

test trim-known-geometric {a geometric table with the same mean step predicts 79} -body {
    trim::secondPassCodes [geometric] [lrange [logReadings trim_uneven_known.log] 0 1]
} -result {78 79 80}

test trim-known-answer {TRIM 80 and OFFSET 1093 on the uneven table} -body {
    set result [trim::solve [uneven] [logReadings trim_uneven_known.log]]
    list [dict get $result trim] [dict get $result offset] [format %.5f [dict get $result slope]] [dict get $result predicted]
} -result {80 1093 3.99779 80}

test trim-known-neighbour {a neighbour of the predicted code wins} -body {
    set result [trim::solve [uneven] [logReadings trim_uneven_neighbour.log]]
    list [dict get $result trim] [dict get $result offset] [format %.5f [dict get $result slope]] [dict get $result predicted]
} -result {81 1100 3.99559 80}

test trim-known-tie {codes 79 and 81 tie and the lower one wins} -body {
    set result [trim::solve [uneven] [logReadings trim_uneven_tie.log]]
    list [dict get $result trim] [dict get $result offset]
} -result {79 1085}

test trim-known-run {run reads pass 1, then pass 2 from the hot point, and agrees with solve} -body {
    set ::readerCalls {}
    set readings [logReadings trim_uneven_known.log]
    set result [trim::run [list logReader $readings] [uneven]]
    list [expr {$result eq [trim::solve [uneven] $readings]}] $::readerCalls
} -result {1 {{76 0} {76 85} {79 85} {80 85} {81 85} {79 0} {80 0} {81 0}}}

test trim-known-centre {run reads code 76 once at each point when pass 2 includes it} -body {
    set ::readerCalls {}
    set readings [list [list 76 0 [windowsOf 17480]] [list 76 85 [windowsOf 22920]] \
        [list 75 0 [windowsOf 17400]] [list 75 85 [windowsOf 22800]] \
        [list 77 0 [windowsOf 17500]] [list 77 85 [windowsOf 23000]]]
    set result [trim::run [list logReader $readings] [uneven]]
    list [dict get $result trim] [dict get $result offset] $::readerCalls
} -result {76 1093 {{76 0} {76 85} {75 85} {77 85} {75 0} {77 0}}}

# Either order

test trim-order-readings {readings in reverse order give the same answer} -body {
    set readings [logReadings trim_uneven_neighbour.log]
    expr {[trim::solve [uneven] [lreverse $readings]] eq [trim::solve [uneven] $readings]}
} -result 1

test trim-order-points {trim points given hot first give the same answer} -body {
    set readings [logReadings trim_uneven_neighbour.log]
    list [expr {[trim::solve [uneven] $readings 85 0] eq [trim::solve [uneven] $readings 0 85]}] \
        [trim::secondPassCodes [uneven] [lrange $readings 0 1] 85 0]
} -result {1 {79 80 81}}

test trim-order-run {run with the trim points hot first} -body {
    set ::readerCalls {}
    set readings [logReadings trim_uneven_neighbour.log]
    list [dict get [trim::run [list logReader $readings] [uneven] 85 0] trim] $::readerCalls
} -result {81 {{76 0} {76 85} {79 85} {80 85} {81 85} {79 0} {80 0} {81 0}}}

# Readings that must fail

test trim-fail-missing {a reading of 15 windows} -body {
    trim::solve [uneven] [edited [logReadings trim_uneven_known.log] 3 {lrange $windows 1 end}]
} -returnCodes error -result {code 80 at 85 C: 15 windows, expected 16}

test trim-fail-extra {a reading of 17 windows} -body {
    trim::solve [uneven] [edited [logReadings trim_uneven_known.log] 0 {linsert $windows 0 1075}]
} -returnCodes error -result {code 76 at 0 C: 17 windows, expected 16}

test trim-fail-fraction {a window count that is not an integer} -body {
    trim::solve [uneven] [edited [logReadings trim_uneven_known.log] 2 {lreplace $windows 3 3 1423.5}]
} -returnCodes error -result {code 79 at 85 C: window count '1423.5' is not an integer}

test trim-fail-negative {a negative window count} -body {
    trim::solve [uneven] [edited [logReadings trim_uneven_known.log] 7 {lreplace $windows 0 0 -1100}]
} -returnCodes error -result {code 81 at 0 C: window count -1100 is negative}

test trim-fail-saturated {a saturated window} -body {
    trim::solve [uneven] [edited [logReadings trim_uneven_known.log] 1 {lreplace $windows end end 4095}]
} -returnCodes error -result {code 76 at 85 C: window count 4095 is saturated}

test trim-fail-pass2 {a pass-2 reading that is not there} -body {
    trim::solve [uneven] [lrange [logReadings trim_uneven_known.log] 0 end-1]
} -returnCodes error -result {code 81 has no reading at 0 C}

test trim-fail-pass1 {pass 1 with its hot reading missing} -body {
    trim::secondPassCodes [uneven] [lrange [logReadings trim_uneven_known.log] 0 0]
} -returnCodes error -result {code 76 has no reading at 85 C}

test trim-fail-twice {a reading given twice} -body {
    set readings [logReadings trim_uneven_known.log]
    trim::solve [uneven] [linsert $readings 3 [lindex $readings 3]]
} -returnCodes error -result {code 80 is read twice at 85 C}

test trim-fail-stray {a reading at a code that pass 2 did not ask for} -body {
    trim::solve [uneven] [concat [logReadings trim_uneven_known.log] [list [list 82 0 [windowsOf 17700]]]]
} -returnCodes error -match glob -result {code 82 was read but is not among the codes of pass 2*}

test trim-fail-point {a reading at neither trim point} -body {
    trim::solve [uneven] [lreplace [logReadings trim_uneven_known.log] 0 0 [list 76 25 [windowsOf 18000]]]
} -returnCodes error -match glob -result {code 76: a reading at 25 C is at neither trim point*}

test trim-fail-equal {equal trim points} -body {
    trim::secondPassCodes [uneven] [lrange [logReadings trim_uneven_known.log] 0 1] 85 85
} -returnCodes error -result {both trim points are at 85 C}

test trim-fail-run-equal {run with equal trim points reads nothing} -body {
    set ::readerCalls {}
    list [catch {trim::run [list logReader {}] [uneven] 0 0} message] $message $::readerCalls
} -result {1 {both trim points are at 0 C} {}}

test trim-fail-run-reader {run with a reader that gives 15 windows} -body {
    trim::run {apply {{code temperature} {lrange [windowsOf 17208] 1 end}}} [uneven]
} -returnCodes error -result {code 76 at 0 C: 15 windows, expected 16}

# Reach of the table, which ends half a step beyond its last codes

test trim-reach-high {a slope too low for the highest code} -body {
    trim::secondPassCodes [uneven] [logReadings trim_reach_high.log]
} -returnCodes error -result {slope 3.7059 counts/K at code 76 needs a gain of 1.07937, beyond the table's reach of 0.96700 to 1.07800}

test trim-reach-low {a slope too high for the lowest code} -body {
    trim::secondPassCodes [uneven] [logReadings trim_reach_low.log]
} -returnCodes error -result {slope 4.1397 counts/K at code 76 needs a gain of 0.96625, beyond the table's reach of 0.96700 to 1.07800}

test trim-reach-inside {ten counts less of rise is inside the reach at each end} -body {
    list [trim::secondPassCodes [uneven] [edited [logReadings trim_reach_high.log] 1 {windowsOf 22258}]] \
        [trim::secondPassCodes [uneven] [edited [logReadings trim_reach_low.log] 1 {windowsOf 22828}]]
} -result {{89 90 91} {69 70 71}}

test trim-reach-edge {pass 2 stops at code 127} -body {
    # Gain 1.4954 at code 127 needs 2.6749 counts/K, a rise of 3638
    trim::secondPassCodes [trim::gainTable [file join $root tests cases trim_ladder_gains.txt]] \
        [list [list 76 0 [windowsOf 17208]] [list 76 85 [windowsOf [expr {17208 + 3638}]]]]
} -result {126 127}

test trim-reach-sign {hot and cold readings swapped give a falling slope} -body {
    set readings [logReadings trim_uneven_known.log]
    trim::secondPassCodes [uneven] [list [list 76 0 [lindex $readings 1 2]] [list 76 85 [lindex $readings 0 2]]]
} -returnCodes error -result {slope at code 76 is -3.9375 counts/K, not positive}

test trim-offset-low {OFFSET below 0} -body {
    trim::solve [uneven] [logReadings trim_offset_low.log] 20 105
} -returnCodes error -result {OFFSET -30 at code 76 is outside 0 to 4095}

test trim-table-falling {a table whose gain falls with the code} -body {
    trim::secondPassCodes {75 1.01 76 1.0 77 1.02} [lrange [logReadings trim_uneven_known.log] 0 1]
} -returnCodes error -result {gain table: gain at code 76 does not rise above the code below}

test trim-table-centre {a table without code 76} -body {
    trim::secondPassCodes {75 0.99 77 1.01} [lrange [logReadings trim_uneven_known.log] 0 1]
} -returnCodes error -result {gain table has no code 76}

# Tester log

test trim-log-pass1 {a log of pass 1 asks for codes 77, 78 and 79} -body {
    runLog [casePath trim_log_pass1.log]
} -result {0 {READ 77 78 79}}

test trim-log-partial {a log part way through pass 2 asks for the rest} -body {
    runLog [casePath trim_log_partial.log]
} -result {0 {READ 78 79}}

test trim-log-full {a complete log gives TRIM and OFFSET} -body {
    runLog [casePath trim_log_full.log]
} -result {0 {TRIM 78
OFFSET 1092}}

test trim-log-points {the same log read with points that it lacks} -body {
    runLog [casePath trim_log_full.log] 0 90
} -result {1 {trim: code 76: a reading at 85 C is at neither trim point (0 and 90 C)}}

test trim-log-garbled {a log cut short} -body {
    runLog [casePath trim_log_garbled.log]
} -result [list 1 "trim: [casePath trim_log_garbled.log] line 3: code 76 at 85 C: 9 windows, expected 16"]

test trim-log-none {a log that is not there} -body {
    runLog [casePath trim_log_none.log]
} -result [list 1 "trim: cannot read [casePath trim_log_none.log]"]

test trim-log-empty {a log without readings} -setup {
    set empty [makeFile "# nothing read yet\n" trim_empty.log]
} -body {
    runLog $empty
} -cleanup {
    removeFile trim_empty.log
} -match glob -result {1 {trim: * holds no readings}}

# Gain tables

test trim-table-known {a gain table of 128 codes, 1 at code 76 and rising, reads back} -body {
    set table [trim::gainTable [file join $root tests cases trim_ladder_gains.txt]]
    list [dict size $table] [expr {[dict get $table 76] == 1.0}] \
        [format %.5f [dict get $table 0]] [format %.5f [dict get $table 127]]
} -result {128 1 0.56380 1.49537}

test trim-table-product {the product's table from the model reads and rises} -body {
    set table [trim::gainTable [file join $root model trim_gains_tt.txt]]
    list [dict size $table] [expr {[dict get $table 0] < 0.7}] [expr {[dict get $table 127] > 1.3}]
} -result {128 1 1}

test trim-table-missing {a table with one code missing} -setup {
    set stream [open [file join $root tests cases trim_ladder_gains.txt]]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    set short [makeFile [join [lreplace $lines 50 50] \n] trim_table_short.txt]
} -body {
    trim::gainTable $short
} -cleanup {
    removeFile trim_table_short.txt
} -returnCodes error -match glob -result {*line 51: '49 *' is not code 48 and its gain}

test trim-table-short {a table that stops early} -setup {
    set stream [open [file join $root tests cases trim_ladder_gains.txt]]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    set short [makeFile [join [lrange $lines 0 end-1] \n] trim_table_end.txt]
} -body {
    trim::gainTable $short
} -cleanup {
    removeFile trim_table_end.txt
} -returnCodes error -match glob -result {* holds 127 codes, not 128}

test trim-table-falling {a gain that falls with the code} -setup {
    set stream [open [file join $root tests cases trim_ladder_gains.txt]]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    set falling [makeFile [join [lreplace $lines 10 10 "8 0.1"] \n] trim_table_falling.txt]
} -body {
    trim::gainTable $falling
} -cleanup {
    removeFile trim_table_falling.txt
} -returnCodes error -match glob -result {*the gain does not rise with the code}

cleanupTests
