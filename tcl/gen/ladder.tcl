# Writes the tapped res_high_po ladder, with its metal links, from its tap table
#
# usage: tclsh tcl/gen/ladder.tcl TAPS OUTPUT

lassign $argv tapFile output
if {$tapFile eq "" || $output eq ""} {
    puts stderr "usage: ladder.tcl TAPS OUTPUT"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] taptable.tcl]
if {[catch {readTaps $tapFile} taps]} {
    puts stderr "ladder: $taps"
    exit 1
}
lappend taps 0.0

# Segment at 27 C from the kit's res_high_po model: 325 ohm/sq body with
# +514 ppm/K about 30 C, heads of 345.8 ohm*um with no coefficient.
set effectiveWidth 5.729
set bodyFactor [expr {1 + 0.514e-3 * (27 - 30) + 1.22e-6 * 9}]
proc segment {length} {
    global effectiveWidth bodyFactor
    expr {325 * ($length + 0.247) / $effectiveWidth * $bodyFactor + 345.8312 / ($effectiveWidth + 0.1558)}
}
set perMicron [expr {325 / $effectiveWidth * $bodyFactor}]

# Magic's rules want at least 0.35 um of drawn body (P+ poly.1a), which is
# l = 0.51, and its grid puts l on 0.01 um.
set shortest 0.51
set unit [segment $shortest]

# Metal1 at 27 C from the kit's res_generic_m1 model
set metalFactor [expr {1 + 3.179e-3 * (27 - 30) + 3.094e-7 * 9}]
proc metal {width length} {
    global metalFactor
    expr {0.124 * $length / $width * $metalFactor}
}

# Floorplan, shared with layout/thermo_ladder.tcl: columns 6.21 um apart, pads
# 0.52 um apart within a row, rows 0.9 um apart
set pitch 6.21
set padGap 0.52
set padHeight 4.54
set rowGap 0.9
set rowSlots 63
set linkOhms [metal $padHeight $padGap]
proc turnWidth {columns} {
    global pitch padGap
    expr {$columns * $pitch - $padGap}
}

# Element kinds: a single 0.51 um segment, two or three in parallel, and the
# lengthened single that sets the tap
set value(single) $unit
set value(pair) [expr {$unit / 2.0}]
set value(triple) [expr {$unit / 3.0}]
set slots(single) 1
set slots(pair) 2
set slots(triple) 3
set slots(long) 1

# A span keeps at least 1 ohm for its lengthened segment, so that rounding
# to the 0.01 um grid never asks for one shorter than the shortest.
set margin 1.0

# Compositions of a span, least lengthening first. Each is {residual kinds}.
proc compositions {target last} {
    global unit value margin linkOhms
    set found {}
    foreach {pairs triples} {0 0 1 0 0 1 0 2 1 1 1 2} {
        set multiple [expr {$pairs * $value(pair) + $triples * $value(triple)}]
        set singles [expr {int(floor(($target - $multiple - $unit) / $unit))}]
        while {$singles >= 0} {
            set links [expr {$singles + $pairs + $triples + 1 - $last}]
            set residual [expr {$target - $multiple - ($singles + 1) * $unit - $links * $linkOhms}]
            if {$residual >= $margin} break
            incr singles -1
        }
        if {$singles < 0} continue
        set kinds [concat [lrepeat $pairs pair] [lrepeat $triples triple] [lrepeat $singles single] long]
        lappend found [list $residual $kinds]
    }
    lsort -real -index 0 $found
}

# Spans from IREF down. The first holds one segment and sets no tap.
set spans [list [list "Above code 0" 0 {single}]]
for {set k 0} {$k < 128} {incr k} {
    set target [expr {[lindex $taps $k] - [lindex $taps [expr {$k + 1}]]}]
    set label [expr {$k < 127 ? "Code $k to [expr {$k + 1}]" : "Code 127 to VG1"}]
    lappend spans [list $label $target [compositions $target [expr {$k == 127}]]]
}

# Rows of rowSlots columns. A row runs an odd count of elements, so that it
# ends on the side of the next row, and a span that crosses the end of a row
# is split there. A depth-first search picks each span's composition and
# split, and remembers the states that led nowhere.

# Ways to place a span at a row position: {first closes middle rest}
proc options {span used count} {
    global rowSlots slots
    lassign $span label target choices
    if {$target == 0} {
        set choices [list [list 0 $choices]]
    }
    set found {}
    foreach choice $choices {
        set kinds [lindex $choice 1]
        set multis [lsearch -all -inline -not -regexp $kinds {^(single|long)$}]
        set singles [expr {[llength $kinds] - [llength $multis]}]
        set width 0
        foreach kind $kinds {
            incr width $slots($kind)
        }
        if {$used + $width < $rowSlots} {
            set order [concat $multis [lrepeat [expr {$singles - 1}] single] long]
            if {$target == 0} {
                set order $kinds
            }
            lappend found [list $order 0 {} {}]
            continue
        }

        # Kinds before the row end fill it exactly
        set room [expr {$rowSlots - $used}]
        set pairs [llength [lsearch -all $multis pair]]
        set triples [llength [lsearch -all $multis triple]]
        for {set p 0} {$p <= $pairs} {incr p} {
            for {set t 0} {$t <= $triples} {incr t} {
                set before [expr {$room - 2 * $p - 3 * $t}]
                if {$before < 0 || $before > $singles} continue
                if {($count + $p + $t + $before) % 2 == 0} continue
                set first [concat [lrepeat $p pair] [lrepeat $t triple] [lrepeat $before single]]
                set rest [concat [lrepeat [expr {$pairs - $p}] pair] \
                    [lrepeat [expr {$triples - $t}] triple] \
                    [lrepeat [expr {$singles - $before}] single]]

                # Whole rows of singles for a span longer than a row, which
                # keeps the count odd because rowSlots is odd
                set middle {}
                while {[llength $rest] >= $rowSlots && [lindex $rest end-[expr {$rowSlots - 1}]] eq "single"} {
                    lappend middle [lrange $rest end-[expr {$rowSlots - 1}] end]
                    set rest [lrange $rest 0 end-$rowSlots]
                }
                set width 0
                foreach kind $rest {
                    incr width $slots($kind)
                }
                if {$width >= $rowSlots} continue

                # The lengthened segment is the last single of the span
                set index [lsearch -exact -all $rest single]
                if {[llength $index]} {
                    lset rest [lindex $index end] long
                } elseif {[llength $middle]} {
                    lset middle end end long
                } else {
                    lset first [lindex [lsearch -exact -all $first single] end] long
                }
                lappend found [list $first 1 $middle $rest]
            }
        }
    }
    return $found
}

proc search {index used count} {
    global spans slots dead
    if {$index == [llength $spans]} {
        return [list ok {}]
    }
    set key $index,$used,[expr {$count % 2}]
    if {[info exists dead($key)]} {
        return fail
    }
    foreach option [options [lindex $spans $index] $used $count] {
        lassign $option first closes middle rest
        if {$closes} {
            set nextUsed 0
            set nextCount [llength $rest]
            foreach kind $rest {
                incr nextUsed $slots($kind)
            }
        } else {
            set nextUsed $used
            set nextCount [expr {$count + [llength $first]}]
            foreach kind $first {
                incr nextUsed $slots($kind)
            }
        }
        set result [search [expr {$index + 1}] $nextUsed $nextCount]
        if {[lindex $result 0] eq "ok"} {
            return [list ok [linsert [lindex $result 1] 0 $option]]
        }
    }
    set dead($key) 1
    return fail
}

set result [search 0 0 0]
if {[lindex $result 0] ne "ok"} {
    puts stderr "ladder: no row plan for $rowSlots columns"
    exit 1
}
set rows {}
set row {}
foreach option [lindex $result 1] span $spans {
    lassign $option first closes middle rest
    set label [lindex $span 0]
    foreach kind $first {
        lappend row [list $kind $label]
    }
    if {$closes} {
        lappend rows $row
        foreach kinds $middle {
            set row {}
            foreach kind $kinds {
                lappend row [list $kind $label]
            }
            lappend rows $row
        }
        set row {}
        foreach kind $rest {
            lappend row [list $kind $label]
        }
    }
}
if {[llength $row]} {
    lappend rows $row
}

# Chain of elements, each {kind label link}, where link is the card that
# follows it: {} for the last, {in} inside a row, {turn width} between rows
set chain {}
set rowCount [llength $rows]
for {set r 0} {$r < $rowCount} {incr r} {
    set row [lindex $rows $r]
    set count [llength $row]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $row $i] kind label
        if {$i < $count - 1} {
            set link [list in $padGap $padHeight]
        } elseif {$r < $rowCount - 1} {
            set next [lindex [lindex $rows [expr {$r + 1}] 0] 0]
            set columns [expr {min($slots($kind), $slots($next))}]
            set link [list turn $rowGap [turnWidth $columns]]
        } else {
            set link {}
        }
        lappend chain [list $kind $label $link]
    }
}

# Lengths from VG1 up, so that each tap lands on its table value
proc elementOhms {kind length} {
    global value
    if {$kind eq "long"} {
        return [segment $length]
    }
    return $value($kind)
}
proc linkValue {link} {
    if {![llength $link]} {
        return 0.0
    }
    lassign $link type length width
    metal $width $length
}
set below 0.0
set worst 0.0
set lengths [lrepeat [llength $chain] $shortest]
for {set k 127} {$k >= -1} {incr k -1} {
    set label [expr {$k < 0 ? "Above code 0" : $k < 127 ? "Code $k to [expr {$k + 1}]" : "Code 127 to VG1"}]
    set fixed 0.0
    set longIndex -1
    set index 0
    foreach element $chain {
        lassign $element kind elementLabel link
        if {$elementLabel eq $label} {
            set fixed [expr {$fixed + [linkValue $link]}]
            if {$kind eq "long"} {
                set longIndex $index
            } else {
                set fixed [expr {$fixed + $value($kind)}]
            }
        }
        incr index
    }
    if {$longIndex >= 0} {
        set wanted [expr {[lindex $taps $k] - $below - $fixed}]
        set length [expr {round(($shortest + ($wanted - $unit) / $perMicron) * 100) / 100.0}]
        if {$length < $shortest} {
            puts stderr "ladder: span '$label' needs a segment shorter than $shortest um"
            exit 1
        }
        lset lengths $longIndex $length
        set fixed [expr {$fixed + [segment $length]}]
    }
    set below [expr {$below + $fixed}]
    if {$k >= 0} {
        set worst [expr {max($worst, abs($below - [lindex $taps $k]))}]
    }
}
if {$worst > 0.5} {
    puts stderr "ladder: a tap is $worst ohm off its table value"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

set out {}
lappend out "* Tapped res_high_po string, IREF at the top and VG1 at the bottom"
lappend out "* Generated by tcl/gen/ladder.tcl from spice/thermo_ladder_taps.txt; edit those"
lappend out ""
set ports IREF
for {set k 0} {$k < 128} {incr k} {
    lappend ports T$k
}
lappend out [wrapped ".subckt thermo_ladder" [concat $ports VG1 VSS]]
lappend out ""
lappend out "* Segments are 0.51 um long and 5.73 um wide, the shortest that the layout"
lappend out "* rules allow and the widest width, because only the body carries a"
lappend out "* temperature coefficient. Pairs and triples in parallel make up all but"
lappend out "* a sixth of a segment in most spans, and one lengthened segment sets the"
lappend out "* tap. Metal1 links join the elements as drawn: rl inside a row"
lappend out "* (0.52 um gap across a 4.54 um pad) and rt from one row to the next."
lappend out ""

set count 0
set linkCount 0
set turnCount 0
set node 0
set previous ""
set taken IREF
set chainLength [llength $chain]
for {set index 0} {$index < $chainLength} {incr index} {
    lassign [lindex $chain $index] kind label link
    if {$label ne $previous} {
        lappend out "* $label"
        set previous $label
    }

    # Nodes: the entry of a span's first element is its tap
    set top $taken
    if {![llength $link]} {
        set bottom VG1
    } else {
        set bottom n[incr node]
        set nextLabel [lindex [lindex $chain [expr {$index + 1}]] 1]
        if {$nextLabel ne $label && [regexp {^Code (\d+) to} $nextLabel -> code]} {
            set taken T$code
        } else {
            set taken n[incr node]
        }
    }

    set copies [dict get {single 1 long 1 pair 2 triple 3} $kind]
    set length [format %g [lindex $lengths $index]]
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend out "xr[incr count] $top $bottom VSS sky130_fd_pr__res_high_po w=5.73 l=$length"
    }
    if {[llength $link]} {
        lassign $link type length width
        set name [expr {$type eq "in" ? "rl[incr linkCount]" : "rt[incr turnCount]"}]
        lappend out "$name $bottom $taken sky130_fd_pr__res_generic_m1 w=[format %g $width] l=[format %g $length]"
    }
}
lappend out ""
lappend out ".ends thermo_ladder"

set stream [open $output w]
puts $stream [join $out \n]
close $stream
