# Two-pass gain and offset trim from DOUT window counts
#
# usage: tclsh tcl/trim.tcl ?-table TABLE? LOG ?COLD HOT?
#
# Each line of LOG is one reading: the TRIM code, the temperature in degrees C
# and the 16 DOUT values of back-to-back windows, read with OFFSET at 0, as in
#     76 85 1410 1410 1411 1410 1410 1410 1411 1410 1410 1410 1410 1411 1410 1410 1410 1410
# A # starts a comment, and blank lines are skipped. COLD and HOT are the trim
# points (0 and 85 unless given). While readings are missing the tool prints
# "READ" and the codes still to be read at both points, and once every reading
# is in it prints "TRIM code" and "OFFSET value". Any error ends it with status
# 1 and a message. TABLE holds "code gain" lines, each code's gain against
# code 76 (model/trim_gains_tt.txt unless given).

namespace eval trim {
    namespace export gainTable readLog secondPassCodes solve run
    variable centre 76
    variable codes 128
    variable target 4.0
    variable windows 16
    variable saturated 4095
    variable offsetMax 4095
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Gain table from a file of "code gain" lines, 128 codes in order, relative
# to code 76 and rising with the code
proc trim::gainTable {path} {
    variable centre
    variable codes
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code gain
        if {[llength $fields] != 2 || $code ne [dict size $table]
                || ![string is double -strict $gain] || $gain <= 0} {
            error "$path line $number: '$line' is not code [dict size $table] and its gain"
        }
        if {[dict size $table] > 0 && $gain <= [dict get $table [expr {$code - 1}]]} {
            error "$path line $number: the gain does not rise with the code"
        }
        dict set table $code $gain
    }
    if {[dict size $table] != $codes} {
        error "$path holds [dict size $table] codes, not $codes"
    }
    if {abs([dict get $table $centre] - 1.0) > 1e-6} {
        error "$path gives code $centre a gain of [dict get $table $centre], not 1"
    }
    return $table
}

proc trim::readLog {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set readings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3} {
            error "$path line $number: '$line' is not a code, a temperature and window counts"
        }
        set values [lrange $fields 2 end]
        if {[catch {reading [lindex $fields 0] [lindex $fields 1] $values} message]} {
            error "$path line $number: $message"
        }
        lappend readings [list [lindex $fields 0] [lindex $fields 1] $values]
    }
    if {![llength $readings]} {
        error "$path holds no readings"
    }
    return $readings
}

# Sum of one reading's window counts
proc trim::reading {code temperature values} {
    variable windows
    variable saturated
    set where "code $code at $temperature C"
    if {[llength $values] != $windows} {
        error "$where: [llength $values] windows, expected $windows"
    }
    set sum 0
    foreach value $values {
        if {![regexp {^-?[0-9]+$} $value]} {
            error "$where: window count '$value' is not an integer"
        }
        scan $value %lld count
        if {$count < 0} {
            error "$where: window count $value is negative"
        }
        if {$count == $saturated} {
            error "$where: window count $value is saturated"
        }
        if {$count > $saturated} {
            error "$where: window count $value is above the count's range"
        }
        incr sum $count
    }
    return $sum
}

# Trim points, cold first
proc trim::points {cold hot} {
    foreach temperature [list $cold $hot] {
        if {![string is double -strict $temperature]} {
            error "trim point '$temperature' is not a temperature"
        }
    }
    if {$cold == $hot} {
        error "both trim points are at $cold C"
    }
    return [lsort -real [list $cold $hot]]
}

# Window sums keyed by code, then by trim point (cold or hot)
proc trim::collect {readings cold hot} {
    variable codes
    set sums {}
    foreach row $readings {
        if {[llength $row] != 3} {
            error "reading '$row' is not a code, a temperature and a list of windows"
        }
        lassign $row code temperature values
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] >= $codes} {
            error "code '$code' is not one of 0 to [expr {$codes - 1}]"
        }
        if {![string is double -strict $temperature]} {
            error "code $code: temperature '$temperature' is not a number"
        }
        if {$temperature == $cold} {
            set point cold
        } elseif {$temperature == $hot} {
            set point hot
        } else {
            error "code $code: a reading at $temperature C is at neither trim point ($cold and $hot C)"
        }
        set sum [reading $code $temperature $values]
        set code [scan $code %d]
        if {[dict exists $sums $code $point]} {
            error "code $code is read twice at $temperature C"
        }
        dict set sums $code $point $sum
    }
    return $sums
}

proc trim::complete {sums code} {
    expr {[dict exists $sums $code cold] && [dict exists $sums $code hot]}
}

# Rise of the 16-window sum from cold to hot at one code
proc trim::rise {sums code cold hot} {
    foreach point {cold hot} {
        if {![dict exists $sums $code $point]} {
            error "code $code has no reading at [set $point] C"
        }
    }
    expr {[dict get $sums $code hot] - [dict get $sums $code cold]}
}

# Counts per kelvin and window
proc trim::slope {sums code cold hot} {
    variable windows
    expr {double([rise $sums $code $cold $hot]) / ($windows * ($hot - $cold))}
}

# Gain table as {code gain} pairs in code order, relative to the centre code
proc trim::relative {table} {
    variable centre
    variable codes
    if {[catch {dict size $table} size] || 2 * $size != [llength $table]} {
        error "gain table is not a list of distinct codes and gains"
    }
    if {$size < 2} {
        error "gain table holds fewer than two codes"
    }
    set pairs {}
    dict for {code gain} $table {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] >= $codes} {
            error "gain table: code '$code' is not one of 0 to [expr {$codes - 1}]"
        }
        if {![string is double -strict $gain] || $gain <= 0} {
            error "gain table: gain '$gain' at code $code is not a positive number"
        }
        lappend pairs [list [scan $code %d] $gain]
    }
    set pairs [lsort -integer -index 0 $pairs]
    set base [lsearch -inline -integer -index 0 $pairs $centre]
    if {$base eq ""} {
        error "gain table has no code $centre"
    }

    set result {}
    set previous ""
    foreach pair $pairs {
        lassign $pair code gain
        if {$previous ne "" && $gain <= $previous} {
            error "gain table: gain at code $code does not rise above the code below"
        }
        set previous $gain
        lappend result [list $code [expr {double($gain) / [lindex $base 1]}]]
    }
    return $result
}

# Code whose table gain is nearest target/slope
proc trim::predict {table slope} {
    variable centre
    variable target
    set pairs [relative $table]
    if {$slope <= 0} {
        error [format "slope at code %d is %.4f counts/K, not positive" $centre $slope]
    }
    set needed [expr {$target / $slope}]

    # Reach goes half a step beyond each end
    set low [lindex $pairs 0 1]
    set lowest [expr {$low - ([lindex $pairs 1 1] - $low) / 2.0}]
    set high [lindex $pairs end 1]
    set highest [expr {$high + ($high - [lindex $pairs end-1 1]) / 2.0}]
    if {$needed < $lowest || $needed > $highest} {
        error [format "slope %.4f counts/K at code %d needs a gain of %.5f, beyond the table's reach of %.5f to %.5f" \
            $slope $centre $needed $lowest $highest]
    }

    # A tie goes to the lower code
    set best ""
    foreach pair $pairs {
        lassign $pair code gain
        set distance [expr {abs($gain - $needed)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }
    return $best
}

# Predicted code and the codes of pass 2
proc trim::plan {sums table cold hot} {
    variable centre
    variable codes
    set predicted [predict $table [slope $sums $centre $cold $hot]]
    set candidates {}
    foreach code [list [expr {$predicted - 1}] $predicted [expr {$predicted + 1}]] {
        if {$code >= 0 && $code < $codes} {
            lappend candidates $code
        }
    }
    return [list $predicted $candidates]
}

proc trim::secondPassCodes {table readings {cold 0} {hot 85}} {
    lassign [points $cold $hot] cold hot
    return [lindex [plan [collect $readings $cold $hot] $table $cold $hot] 1]
}

proc trim::solve {table readings {cold 0} {hot 85}} {
    variable centre
    variable target
    variable windows
    variable offsetMax
    lassign [points $cold $hot] cold hot
    set sums [collect $readings $cold $hot]
    lassign [plan $sums $table $cold $hot] predicted candidates
    foreach code [dict keys $sums] {
        if {$code != $centre && $code ni $candidates} {
            error "code $code was read but is not among the codes of pass 2 ($candidates)"
        }
    }

    # Compare rises in counts, which keeps a tie exact. A tie goes to the lower code.
    set ideal [expr {$target * $windows * ($hot - $cold)}]
    set best ""
    foreach code $candidates {
        set distance [expr {abs([rise $sums $code $cold $hot] - $ideal)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }

    # We centre OFFSET on the mid-point of the trim points rather than on the
    # cold one, so the gain step left after trim splits its error either side
    # of 42.5 C (points at 0 and 85 C) instead of growing from 0 C.
    set mean [expr {([dict get $sums $best cold] + [dict get $sums $best hot]) / (2.0 * $windows)}]
    set offset [expr {round($mean - $target * ($cold + $hot) / 2.0)}]
    if {$offset < 0 || $offset > $offsetMax} {
        error "OFFSET $offset at code $best is outside 0 to $offsetMax"
    }
    return [dict create trim $best offset $offset slope [slope $sums $best $cold $hot] predicted $predicted]
}

proc trim::run {reader table {cold 0} {hot 85}} {
    variable centre
    lassign [points $cold $hot] cold hot
    set readings {}
    foreach temperature [list $cold $hot] {
        lappend readings [list $centre $temperature [{*}$reader $centre $temperature]]
    }
    set candidates [secondPassCodes $table $readings $cold $hot]

    # Pass 2 starts at the hot point, where pass 1 ended, to save a change of
    # temperature. The centre code's readings from pass 1 are used again.
    foreach temperature [list $hot $cold] {
        foreach code $candidates {
            if {$code != $centre} {
                lappend readings [list $code $temperature [{*}$reader $code $temperature]]
            }
        }
    }
    return [solve $table $readings $cold $hot]
}

# Answer for a tester log, as printed lines
proc trim::logAnswer {tablePath path {cold 0} {hot 85}} {
    variable centre
    set table [gainTable $tablePath]
    set readings [readLog $path]
    lassign [points $cold $hot] cold hot
    set sums [collect $readings $cold $hot]
    if {![complete $sums $centre]} {
        return "READ $centre"
    }
    set missing {}
    foreach code [lindex [plan $sums $table $cold $hot] 1] {
        if {![complete $sums $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        return "READ $missing"
    }
    set result [solve $table $readings $cold $hot]
    return "TRIM [dict get $result trim]\nOFFSET [dict get $result offset]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set tablePath [file join $trim::root model trim_gains_tt.txt]
    if {[lindex $argv 0] eq "-table"} {
        set tablePath [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1 && [llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/trim.tcl ?-table TABLE? LOG ?COLD HOT?"
        exit 2
    }
    if {[catch {trim::logAnswer $tablePath {*}$argv} answer]} {
        puts stderr "trim: $answer"
        exit 1
    }
    puts $answer
}
