# thermo_ladder drawn from its schematic with the kit's res_high_po generator (make layout)

set netlist spice/thermo_ladder.spice
set output build/layout/thermo_ladder.gds

# Floorplan in um, shared with tcl/gen/ladder.tcl
set pitch 6.21
set halfMetal 2.845
set padInner 0.23
set padOuter 4.77
set padGap 0.52
set rowGap 0.9
set rowPitch [expr {2 * $padOuter + $rowGap}]
set halfPoly 2.865
set ringClearance 1.24
set ringWidth 1.0
set trackPitch 0.8
set dummyLength 0.51

# Internal units are 5 nm
proc internal {value} {
    expr {round($value * 200)}
}
proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

# Magic carries on at its prompt after an error in a script, so the body
# runs under catch and any error ends Magic with a nonzero status.
set status [catch {

# Schematic cards, continuation lines joined
if {[catch {open $netlist} stream]} {
    error "can't read $netlist"
}
set cards {}
foreach line [split [read $stream] \n] {
    if {[string index $line 0] eq "+"} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}
close $stream

# Elements in chain order, each {entry exit length copies link}, where
# link is {type width length} of the card that follows, or {}
set elements {}
foreach card $cards {
    if {[regexp {^xr\d+ (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=5\.73 l=(\S+)$} $card -> entry exit length]} {
        set last [lindex $elements end]
        if {[llength $elements] && [lindex $last 0] eq $entry && [lindex $last 1] eq $exit} {
            lset elements end 3 [expr {[lindex $last 3] + 1}]
        } else {
            lappend elements [list $entry $exit $length 1 {}]
        }
    } elseif {[regexp {^r([lt])\d+ (\S+) (\S+) sky130_fd_pr__res_generic_m1 w=(\S+) l=(\S+)$} $card -> type from to width length]} {
        if {![llength $elements] || [lindex $elements end 1] ne $from} {
            error "link '$card' does not follow its element"
        }
        lset elements end 4 [list $type $width $length]
    } elseif {[regexp {^[xrc]} $card]} {
        error "unexpected card '$card'"
    }
}
if {![llength $elements]} {
    error "no segments in $netlist"
}

# Rows and columns: row 0 runs to the right, each row turns back below the last
set rowSlots 0
foreach element $elements {
    incr rowSlots [lindex $element 3]
    if {[lindex $element 4 0] eq "t"} break
}
set row 0
set column 0
set direction 1
set index 0
set placed {}
foreach element $elements {
    set copies [lindex $element 3]
    set columns {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend columns $column
        incr column $direction
    }
    lappend placed [list $row [lsort -integer $columns] $index]
    incr index
    if {[lindex $element 4 0] eq "t"} {
        if {$column != ($direction > 0 ? $rowSlots : -1)} {
            error "row $row does not end at the edge of the array"
        }
        if {$index % 2 == 0} {
            error "row $row holds an even count of elements"
        }
        incr row
        set direction [expr {-$direction}]
        set column [expr {$direction > 0 ? 0 : $rowSlots - 1}]
        set index 0
    }
}
set rows [expr {$row + 1}]

proc centreX {column} {
    global pitch
    expr {$column * $pitch}
}
proc centreY {row} {
    global rowPitch
    expr {-$row * $rowPitch}
}

# Pad of an element on one side: {x0 y0 x1 y1}
proc pad {row columns side} {
    global halfMetal padInner padOuter
    set x0 [expr {[centreX [lindex $columns 0]] - $halfMetal}]
    set x1 [expr {[centreX [lindex $columns end]] + $halfMetal}]
    set y [centreY $row]
    if {$side eq "top"} {
        return [list $x0 [expr {$y + $padInner}] $x1 [expr {$y + $padOuter}]]
    }
    list $x0 [expr {$y - $padOuter}] $x1 [expr {$y - $padInner}]
}

# One generated cell for each length
cellname create thermo_ladder
load thermo_ladder
units internal
snap internal
proc segmentCell {length} {
    global segmentCells
    if {![info exists segmentCells($length)]} {
        set segmentCells($length) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
            l $length guard 0]
        load thermo_ladder
    }
    return $segmentCells($length)
}
proc place {length column row} {
    set name [segmentCell $length]
    box values [internal [centreX $column]] [internal [centreY $row]] \
        [internal [centreX $column]] [internal [centreY $row]]
    getcell $name child 0 0
}

# Segments, pads and links. In each row the first element enters at the
# top, so the odd count leaves the last one on the side of the next row.
set count [llength $elements]
set pins {}
for {set index 0} {$index < $count} {incr index} {
    lassign [lindex $elements $index] entry exit length copies link
    lassign [lindex $placed $index] row columns position
    foreach column $columns {
        place $length $column $row
    }
    set entrySide [expr {$position % 2 == 0 ? "top" : "bottom"}]
    set exitSide [expr {$entrySide eq "top" ? "bottom" : "top"}]
    set entryPad [pad $row $columns $entrySide]
    set exitPad [pad $row $columns $exitSide]
    rect m1 {*}$entryPad
    rect m1 {*}$exitPad
    if {[regexp {^(IREF|T\d+)$} $entry]} {
        lappend pins [list $entry $row $entryPad]
    }
    if {$exit eq "VG1"} {
        lappend pins [list VG1 $row $exitPad]
    }

    if {![llength $link]} continue
    lassign $link type width length
    lassign [lindex $placed [expr {$index + 1}]] nextRow nextColumns
    set nextPad [pad $nextRow $nextColumns [expr {$type eq "l" ? $exitSide : "top"}]]
    if {$type eq "l"} {
        # Across the gap to the next pad in the row
        lassign $exitPad x0 y0 x1 y1
        lassign $nextPad u0 v0 u1 v1
        set gap [expr {$u0 > $x1 ? [list $x1 $y0 $u0 $y1] : [list $u1 $y0 $x0 $y1]}]
    } else {
        # Down to the entry pad of the next row
        if {$exitSide ne "bottom"} {
            error "row $row ends on its top side"
        }
        lassign $exitPad x0 y0 x1 y1
        lassign $nextPad u0 v0 u1 v1
        set gap [list [expr {max($x0, $u0)}] $v1 [expr {min($x1, $u1)}] $y0]
    }
    lassign $gap g0 h0 g1 h1
    set drawnLength [expr {$type eq "l" ? $g1 - $g0 : $h1 - $h0}]
    set drawnWidth [expr {$type eq "l" ? $h1 - $h0 : $g1 - $g0}]
    if {abs($drawnLength - $length) > 0.001 || abs($drawnWidth - $width) > 0.001} {
        error "link after $exit is drawn $drawnWidth by $drawnLength, the schematic has $width by $length"
    }
    rect rm1 {*}$gap
    if {$type eq "t"} {
        set turn($row) [list $g0 $g1]
    }
}

# Dummies at both ends of every row, shorted to the ring
set lastRow [expr {$rows - 1}]
set lastColumns [lindex $placed end 1]
set lastDirection [expr {$lastRow % 2 == 0 ? 1 : -1}]
set left [expr {[centreX -1] - $halfPoly - $ringClearance}]
set right [expr {[centreX $rowSlots] + $halfPoly + $ringClearance}]
set top [expr {$padOuter + $rowGap}]
set bottom [expr {[centreY $lastRow] - $padOuter - $rowGap}]
for {set row 0} {$row < $rows} {incr row} {
    set dummies [list -1 $rowSlots]
    if {$row == $lastRow} {
        set end [expr {$lastDirection > 0 ? [lindex $lastColumns end] + 1 : [lindex $lastColumns 0] - 1}]
        set dummies [list [expr {$lastDirection > 0 ? -1 : $rowSlots}] $end]
    }
    foreach column $dummies {
        place $dummyLength $column $row
        set y [centreY $row]
        set x0 [expr {[centreX $column] - $halfMetal}]
        set x1 [expr {[centreX $column] + $halfMetal}]
        rect m1 $x0 [expr {$y - $padOuter}] $x1 [expr {$y + $padOuter}]
        if {$column < 0} {
            rect m1 $left [expr {$y - $padOuter}] $x0 [expr {$y + $padOuter}]
        } elseif {$column >= $rowSlots} {
            rect m1 $x1 [expr {$y - $padOuter}] $right [expr {$y + $padOuter}]
        } else {
            rect m1 $x0 $bottom $x1 [expr {$y - $padOuter}]
        }
    }
}

# Substrate ring, labelled VSS
set outerLeft [expr {$left - $ringWidth}]
set outerRight [expr {$right + $ringWidth}]
set outerTop [expr {$top + $ringWidth}]
set outerBottom [expr {$bottom - $ringWidth}]
foreach side [list \
        [list $outerLeft $outerBottom $outerRight $bottom] \
        [list $outerLeft $top $outerRight $outerTop] \
        [list $outerLeft $outerBottom $left $outerTop] \
        [list $right $outerBottom $outerRight $outerTop]] {
    lassign $side x0 y0 x1 y1
    rect psd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
}
set inset 0.3
foreach side [list \
        [list $outerLeft $outerBottom $outerRight $bottom] \
        [list $outerLeft $top $outerRight $outerTop] \
        [list $outerLeft $outerBottom $left $outerTop] \
        [list $right $outerBottom $outerRight $outerTop]] {
    lassign $side x0 y0 x1 y1
    set contact [list [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]]
    rect psc {*}$contact
    rect mcon {*}$contact
}
box values [internal $outerLeft] [internal $outerBottom] [internal $left] [internal $outerTop]
label VSS c m1

# VSS shields: a metal2 plane over the array and a metal1 strip in each gap
# between rows, 0.28 um from the wide pads and clear of the turn. Without them
# distant taps couple, and the extracted ladder ran a transient 2.5 times
# slower than with them.
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {[centreY $row] - $padOuter - $rowGap / 2.0}]
    lassign $turn($row) g0 g1
    if {$row % 2 == 0} {
        set x0 [expr {$left + 0.3}]
        set x1 [expr {$g0 - 0.3}]
    } else {
        set x0 [expr {$g1 + 0.3}]
        set x1 [expr {$right - 0.3}]
    }
    rect m1 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 1.0} {set x [expr {$x + 10.0}]} {
        rect via1 $x [expr {$y - 0.13}] [expr {$x + 0.26}] [expr {$y + 0.13}]
    }
}

rect m2 $outerLeft $outerBottom $outerRight $outerTop
foreach x [list $outerLeft $right] {
    rect via1 [expr {$x + $inset}] [expr {$outerBottom + $inset}] \
        [expr {$x + $ringWidth - $inset}] [expr {$outerTop - $inset}]
}

# Pins on metal3 tracks up to the top edge, each on its own track, from a
# via stack through a hole in the plane
set pinTop [expr {$outerTop + 2.0}]
set used {}
foreach pin [lsort -integer -index 1 $pins] {
    lassign $pin name row pad
    lassign $pad x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    set best ""
    for {set track [expr {int(ceil(($x0 + 0.3) / $trackPitch))}]} {$track * $trackPitch <= $x1 - 0.3} {incr track} {
        if {[lsearch -exact -integer $used $track] >= 0} continue
        if {$best eq "" || abs($track * $trackPitch - $centre) < abs($best * $trackPitch - $centre)} {
            set best $track
        }
    }
    if {$best eq ""} {
        error "no free track for $name"
    }
    lappend used $best
    set x [expr {$best * $trackPitch}]
    set y [expr {$y1 > [centreY $row] ? [centreY $row] + 3.0 : [centreY $row] - 3.0}]
    box values [internal [expr {$x - 0.6}]] [internal [expr {$y - 0.9}]] \
        [internal [expr {$x + 0.6}]] [internal [expr {$y + 0.9}]]
    erase m2
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y - 0.19}]
    rect via2 [expr {$x - 0.2}] [expr {$y + 0.05}] [expr {$x + 0.2}] [expr {$y + 0.45}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] $pinTop
    box values [internal [expr {$x - 0.2}]] [internal [expr {$pinTop - 0.5}]] \
        [internal [expr {$x + 0.2}]] [internal $pinTop]
    label $name c m3
}

if {[llength $used] != 130} {
    error "[llength $used] pins, expected IREF, T0 to T127 and VG1"
}

select top cell
lassign [box values] x0 y0 x1 y1
file mkdir [file dirname $output]
gds write $output
puts [format "thermo_ladder: %d elements in %d rows of %d columns, %d pins, %.2f x %.2f um" \
    $count $rows $rowSlots [llength $used] [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]

} message]
if {$status} {
    puts stderr "thermo_ladder layout: $message"
    exit 1
}
exit 0
