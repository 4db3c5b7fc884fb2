# thermo_core drawn from its schematic with the kit's MOS and MIM generators (make layout)

set netlist spice/thermo_core.spice
set output build/layout/thermo_core.gds

# Rows from top to bottom, each {name type units ?gateTracks?}. A unit is a
# schematic instance or "dummy"; an instance drawn twice is two halves in
# parallel. Every unit puts its drain on the right, where Magic's extraction
# also writes it first, so that the core_loop bench finds xmfb and xmfd.
#
# The four pairs that ROT exchanges sit as ABBA quads: the series units of
# each I_D1 and I_D2 mirror device in the middle of their rows, and MB1/MB2
# and the nfet mirror in quads_n. array_2 and array_3 repeat array_1 and
# array_0 backwards, so the two halves of every 40/20 device share the
# array's centre. array_1 carries all four plate nets, and every array row
# reserves four gate tracks to keep the pitch even.
set rows {
    {switch_p p {
        xsga1p xsga2p xsgb2p xsgb1p xsda1p xsda2p xsdb2p xsdb1p
        xs1ip xs1iswp xs1dp xs1dswp xs2ip xs2iswp xs2dp xs2dswp
        xsndp xsndswp xsnsp xsnsswp xrotp}}
    {mirror_d1 p {dummy xp1aa xp1sa xp1ia xp1da xp1db xp1ib xp1sb xp1ab dummy}}
    {mirror_d2 p {dummy xp2ca xp2sa xp2ia xp2da xp2db xp2ib xp2sb xp2cb dummy}}
    {bias_p p {dummy xpn1 xp5a xpb1 xpn2 xsus xp5b xpb2 xpn3 xp5c xpb3 dummy xpcp xsuk}}
    {cascode_p p {xp1ic xp1ac xp1sc xp1dc xp2ic xp2cc xp2sc xp2dc xpbc xpnc xp5k}}
    {switch_n n {
        xsga1n xsga2n xsgb2n xsgb1n xsda1n xsda2n xsdb2n xsdb1n
        xs1in xs1iswn xs1dn xs1dswn xs2in xs2iswn xs2dn xs2dswn
        xsndn xsndswn xsnsn xsnsswn xrotn}}
    {cascode_n n {xmbac xmbbc xnrefc xndc xnsc xm6c xnboc xnbhc xnblc xnbic xmfb xmfd xncn xsud}}
    {quads_n n {dummy xmba xmbb xmbb xmba dummy xndma xnsma xnsmb xndmb dummy}}
    {array_top n {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy} 4}
    {array_0 n {dummy xdgp1 xnbo xnbh xncp xmd1 xnref xmd2 xnbl xnbi xdnd xdgp2 dummy} 4}
    {array_1 n {dummy xm5a xm4a xm2a xm5b xm3 xm1 xm6 xm5c xm2b xm4b xm5d dummy} 4}
    {array_2 n {dummy xm5d xm4b xm2b xm5c xm6 xm1 xm3 xm5b xm2a xm4a xm5a dummy} 4}
    {array_3 n {dummy xdgp2 xdnd xnbi xnbl xmd2 xnref xmd1 xncp xnbh xnbo xdgp1 dummy} 4}
    {array_bottom n {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy} 4}
}

# Dummy size of each row, {w l}
array set dummySize {
    mirror_d1 {20 20} mirror_d2 {20 20} bias_p {10 20} quads_n {20 20}
    array_top {20 20} array_0 {20 20} array_1 {20 20} array_2 {20 20}
    array_3 {20 20} array_bottom {20 20}
}

# Vertical trunks in the channel on the left, from the outside in. Supplies
# and the rotation lines stay at the edge, away from the loop nets.
set trunks {
    VSS VDD ROT rotb VG1 VG2 IOUT IB_OTA IB_CMPH IB_CMPL IB_INT
    vcn vcp gp sux sp sn s5 sref sbo sbh sbl sbi
    gba gbb dba dbb dma dmb
    g1 g2 h1i h1d h2i h2d hnd hns nd snd sns
    s1i s1a s1s s1d s2i s2c s2s s2d
    d6 e d f4 c b f2 a
}
set ports {VDD VSS VG1 VG2 ROT IOUT IB_OTA IB_CMPH IB_CMPL IB_INT}

# Compensation plates over the array row that holds b, d, f2 and f4
set capRow array_1
set caps {xcb1 xcb2 xcb3 xcd1 xcd2 xcd3}

# Floorplan in um
set trackPitch 0.7
set trackHalf 0.16
set trunkPitch 1.0
set trunkHalf 0.2
set unitGap 1.22
set bandGap 0.7
set tapHeight 1.0
set capPitch 38.0
set wellMargin 1.5

# Internal units are 5 nm
proc internal {value} {
    expr {round($value * 200)}
}
proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}
proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

set schematicPorts {}
foreach card $cards {
    set words [regexp -all -inline {\S+} [lindex [split $card \$] 0]]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set schematicPorts [lrange $words 2 end]
    } elseif {[regexp {^x} $first]} {
        if {[regexp {^sky130_fd_pr__(n|p)fet_01v8$} [lindex $words 5] -> type]} {
            lassign $words name drain gate source bulk
            set w ""
            set l ""
            foreach word [lrange $words 6 end] {
                regexp {^w=(\S+)$} $word -> w
                regexp {^l=(\S+)$} $word -> l
            }
            if {$w eq "" || $l eq ""} {
                error "no size in '$card'"
            }
            if {$bulk ne [expr {$type eq "n" ? "VSS" : "VDD"}]} {
                error "$name has its bulk on $bulk"
            }
            set device($name) [list $type $drain $gate $source $w $l]
        } elseif {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            lassign $words name top bottom
            if {[lrange $words 4 end] ne {w=30 l=30}} {
                error "unexpected plate '$card'"
            }
            set plate($name) [list $top $bottom]
        } else {
            error "unexpected card '$card'"
        }
    } elseif {$first ne "" && ![string match {[*.]*} $first]} {
        error "unexpected card '$card'"
    }
}
if {[lsort $schematicPorts] ne [lsort $ports]} {
    error "the schematic's ports are $schematicPorts"
}

# Units of each device, and the width of one unit
foreach row $rows {
    foreach unit [lindex $row 2] {
        if {$unit eq "dummy"} continue
        if {![info exists device($unit)]} {
            error "$unit is not a transistor of the schematic"
        }
        incr parts($unit)
    }
}
foreach name [array names device] {
    if {![info exists parts($name)]} {
        error "$name is not placed"
    }
    if {$parts($name) > 2} {
        error "$name is placed $parts($name) times"
    }
}
if {[lsort $caps] ne [lsort [array names plate]]} {
    error "the schematic's plates are [lsort [array names plate]]"
}

# Generated cells, one for each type and size, gate contact on top only
cellname create thermo_core
load thermo_core
units internal
snap internal
proc unitCell {type w l} {
    global unitCells
    set key $type/$w/$l
    if {![info exists unitCells($key)]} {
        set generator [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        set name [magic::gencell_makecell sky130::$generator w $w l $l nf 1 guard 0 \
            topc 1 botc 0 full_metal 1]
        load $name
        select top cell
        lassign [box values] x0 y0 x1 y1
        lassign [unitFrame $type $w $l] u0 v0 u1 v1
        if {$x0 != [internal $u0] || $y0 != [internal $v0] || $x1 != [internal $u1] || $y1 != [internal $v1]} {
            error "the $type $w/$l cell spans $x0 $y0 $x1 $y1, not the expected frame"
        }
        load thermo_core
        set unitCells($key) $name
    }
    return $unitCells($key)
}

# Frame of a generated cell about its origin, and its diffusion's top. The
# pfet frame holds the generator's own nwell.
proc unitFrame {type w l} {
    if {$type eq "n"} {
        list [expr {-$l / 2.0 - 0.29}] [expr {-$w / 2.0 - 0.285}] \
            [expr {$l / 2.0 + 0.29}] [expr {$w / 2.0 + 0.285}]
    } else {
        list [expr {-$l / 2.0 - 0.47}] [expr {-$w / 2.0 - 0.49}] \
            [expr {$l / 2.0 + 0.47}] [expr {$w / 2.0 + 0.32}]
    }
}
proc diffusionTop {type w} {
    expr {$w / 2.0 - ($type eq "n" ? 0.155 : 0.18)}
}

proc unitSize {row unit} {
    global device parts dummySize
    if {$unit eq "dummy"} {
        return $dummySize([lindex $row 0])
    }
    lassign $device($unit) type drain gate source w l
    list [expr {$w / double($parts($unit))}] $l
}
proc unitNets {row unit} {
    global device
    if {$unit eq "dummy"} {
        set rail [expr {[lindex $row 1] eq "n" ? "VSS" : "VDD"}]
        return [list $rail $rail $rail]
    }
    lrange $device($unit) 1 3
}

# Column pitch of a unit: its diffusion plus the gap
proc slot {row unit} {
    global unitGap
    lassign [unitSize $row $unit] w l
    expr {round(($l + 0.58 + $unitGap) * 100) / 100.0}
}

# Row frames and their tracks. Gate tracks run above the row, source and
# drain tracks over it and, for short devices, below it.
set cursor 0.0
set channelWidth [expr {[llength $trunks] * $trunkPitch + 2.0}]
set rowsLeft $channelWidth
set rowsRight $rowsLeft
foreach row $rows {
    lassign $row name type units minimumGates
    set gateNets {}
    set sideNets {}
    set tallest 0.0
    foreach unit $units {
        lassign [unitNets $row $unit] drain gate source
        if {$gate ni $gateNets} {
            lappend gateNets $gate
        }
        foreach net [list $source $drain] {
            if {$net ni $sideNets} {
                lappend sideNets $net
            }
        }
        set tallest [expr {max($tallest, [lindex [unitSize $row $unit] 0])}]
    }
    set gateCount [expr {max([llength $gateNets], $minimumGates eq "" ? 0 : $minimumGates)}]
    set top [expr {$cursor - $bandGap - 0.95 - ($gateCount - 1) * $trackPitch - $trackHalf}]
    set index 0
    foreach net $gateNets {
        set gateTrack($name/$net) [expr {$top + 0.95 + $index * $trackPitch}]
        incr index
    }
    set index 0
    foreach net $sideNets {
        set sideTrack($name/$net) [expr {$top - 0.45 - $index * $trackPitch}]
        incr index
    }
    set bottom [expr {min($top - $tallest - 0.3, $top - 0.45 - ($index - 1) * $trackPitch - $trackHalf)}]
    set tapTop [expr {$bottom - $bandGap}]
    set frame($name) [list $cursor $top $bottom $tapTop [expr {$tapTop - $tapHeight}]]
    set rowNets($name) [list $gateNets $sideNets]
    set cursor [expr {$tapTop - $tapHeight}]

    set x $rowsLeft
    set placed {}
    foreach unit $units {
        set pitch [slot $row $unit]
        lappend placed [list $unit [expr {$x + $pitch / 2.0}]]
        set x [expr {$x + $pitch}]
    }
    set rowUnits($name) $placed
    set rowsRight [expr {max($rowsRight, $x)}]
}

# Trunks: every net with more than one track, and every port
foreach row $rows {
    set name [lindex $row 0]
    lassign $rowNets($name) gateNets sideNets
    foreach net [concat $gateNets $sideNets] {
        incr trackCount($net)
    }
}
foreach name $caps {
    lassign $plate($name) top bottom
    foreach net [list $top $bottom] {
        if {$net ni [lindex $rowNets($capRow) 1]} {
            error "$capRow has no track for $net under $name"
        }
    }
}
set needed {}
foreach net [array names trackCount] {
    if {$trackCount($net) > 1 || $net in $ports} {
        lappend needed $net
    }
}
if {[lsort $needed] ne [lsort $trunks]} {
    error "trunks needed: [lsort $needed]"
}
set index 0
foreach net $trunks {
    set trunkX($net) [expr {1.0 + $index * $trunkPitch}]
    set trunkSpan($net) {}
    incr index
}

# Units and their stubs. Each terminal reaches its track by a via1, source
# and drain strips stretched down where the track lies below the diffusion.
proc stub {net x y band} {
    global reach
    lappend reach($band/$net) $x
    via via1 $x $y 0.13
    via m1 $x $y 0.16
}
foreach row $rows {
    lassign $row name type
    set top [lindex $frame($name) 1]
    foreach entry $rowUnits($name) {
        lassign $entry unit x
        lassign [unitSize $row $unit] w l
        lassign [unitNets $row $unit] drain gate source
        set cell [unitCell $type $w $l]
        set y [expr {$top - [diffusionTop $type $w]}]
        box values [internal $x] [internal $y] [internal $x] [internal $y]
        getcell $cell child 0 0

        set gateY $gateTrack($name/$gate)
        rect m1 [expr {$x - 0.16}] [expr {$top + 0.25}] [expr {$x + 0.16}] $gateY
        stub $gate $x $gateY $name/gate

        foreach net [list $source $drain] side {-1 1} {
            set strip [expr {$x + $side * ($l / 2.0 + 0.145)}]
            set trackY $sideTrack($name/$net)
            if {$trackY < $top - $w} {
                rect m1 [expr {$strip - 0.115}] $trackY [expr {$strip + 0.115}] [expr {$top - $w + 0.01}]
            }
            stub $net $strip $trackY $name/side
        }
    }
}

# Compensation plates, each with a metal3 tab from its bottom plate to the
# bottom net's track and a metal4 tab from its top plate through a metal3
# island to the top net's track. The generator's bottom plate spans 15.93 um
# either side of its origin and its top plate reaches 15.54 um to the left.
# The island keeps 1.2 um from the bottom plate (capm.2b).
set capCell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
load thermo_core
set top [lindex $frame($capRow) 1]
set arrayCentre [expr {([lindex $rowUnits($capRow) 0 1] + [lindex $rowUnits($capRow) end 1]) / 2.0}]
set capY [expr {$top - 8.0}]
set index 0
foreach name $caps {
    lassign $plate($name) topNet bottomNet
    set x [expr {round(($arrayCentre + ($index - 2.5) * $capPitch) * 100) / 100.0}]
    box values [internal $x] [internal $capY] [internal $x] [internal $capY]
    getcell $capCell child 0 0

    set y $sideTrack($capRow/$bottomNet)
    rect m3 [expr {$x + 15.8}] [expr {$y - 0.25}] [expr {$x + 17.8}] [expr {$y + 0.25}]
    via via2 [expr {$x + 17.3}] $y 0.14
    lappend reach($capRow/side/$bottomNet) [expr {$x + 17.3}]

    set y $sideTrack($capRow/$topNet)
    set island [expr {$x - 15.93 - 2.2}]
    rect m3 [expr {$island - 0.65}] [expr {$y - 0.3}] [expr {$island + 0.65}] [expr {$y + 0.3}]
    rect m4 [expr {$island + 0.1}] [expr {$y - 0.25}] [expr {$x - 15.3}] [expr {$y + 0.25}]
    via via3 [expr {$island + 0.35}] $y 0.16
    via via2 [expr {$island - 0.35}] $y 0.14
    lappend reach($capRow/side/$topNet) [expr {$island - 0.35}]
    incr index
}

# Tracks, from the trunk or the first terminal to the last one
foreach row $rows {
    set name [lindex $row 0]
    lassign $rowNets($name) gateNets sideNets
    foreach {band nets} [list gate $gateNets side $sideNets] {
        foreach net $nets {
            set y [expr {$band eq "gate" ? $gateTrack($name/$net) : $sideTrack($name/$net)}]
            set xs [lsort -real $reach($name/$band/$net)]
            set x0 [lindex $xs 0]
            set x1 [lindex $xs end]
            if {[info exists trunkX($net)]} {
                set x0 $trunkX($net)
                via via2 $x0 $y 0.14
                lappend trunkSpan($net) $y
            }
            rect m2 [expr {$x0 - 0.3}] [expr {$y - $trackHalf}] [expr {$x1 + 0.3}] [expr {$y + $trackHalf}]
            if {![info exists trunkX($net)] && ![info exists labelled($net)]} {
                box values [internal $x0] [internal $y] [internal $x0] [internal $y]
                label $net c m2
                set labelled($net) 1
            }
        }
    }
}

# Substrate and well taps under each row, joined to their rail's trunk
set tapLeft [expr {$rowsLeft - 1.0}]
set tapRight [expr {$rowsRight + 1.0}]
set inset 0.3
foreach row $rows {
    lassign $row name type
    lassign $frame($name) above top bottom tapTop tapBottom
    set diffusion [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    rect $diffusion $tapLeft $tapBottom $tapRight $tapTop
    rect li $tapLeft $tapBottom $tapRight $tapTop
    rect $contact [expr {$tapLeft + $inset}] [expr {$tapBottom + $inset}] \
        [expr {$tapRight - $inset}] [expr {$tapTop - $inset}]
    rect mcon [expr {$tapLeft + $inset}] [expr {$tapBottom + $inset}] \
        [expr {$tapRight - $inset}] [expr {$tapTop - $inset}]
    set y [expr {($tapTop + $tapBottom) / 2.0}]
    set x $trunkX($rail)
    rect m1 [expr {$x + 0.3}] $tapBottom $tapRight $tapTop
    via via1 [expr {$x + 0.6}] $y 0.13
    rect m2 [expr {$x - 0.3}] [expr {$y - $trackHalf}] [expr {$x + 0.9}] [expr {$y + $trackHalf}]
    via via2 $x $y 0.14
    lappend trunkSpan($rail) $y
}

# One nwell over the pfet rows and their taps
set wellTop ""
foreach row $rows {
    lassign $row name type
    if {$type ne "p"} continue
    lassign $frame($name) above top bottom tapTop tapBottom
    if {$wellTop eq ""} {
        set wellTop [expr {$above - 0.2}]
    }
    set wellBottom [expr {$tapBottom - $wellMargin}]
}
rect nwell [expr {$tapLeft - $wellMargin}] $wellBottom [expr {$tapRight + $wellMargin}] $wellTop

# Trunks, the ports' up to the top edge, each labelled at its top
set blockTop 1.0
foreach net $trunks {
    set ys [lsort -real $trunkSpan($net)]
    set y0 [expr {[lindex $ys 0] - 0.3}]
    set y1 [expr {$net in $ports ? $blockTop : [lindex $ys end] + 0.3}]
    set x $trunkX($net)
    rect m3 [expr {$x - $trunkHalf}] $y0 [expr {$x + $trunkHalf}] $y1
    box values [internal [expr {$x - $trunkHalf}]] [internal [expr {$y1 - 0.4}]] \
        [internal [expr {$x + $trunkHalf}]] [internal $y1]
    label $net c m3
}

select top cell
lassign [box values] x0 y0 x1 y1
file mkdir [file dirname $output]
gds write $output
puts [format "thermo_core: %d rows, %d trunks, %.2f x %.2f um" \
    [llength $rows] [llength $trunks] [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]

} message]
if {$status} {
    puts stderr "thermo_core layout: $message"
    exit 1
}
exit 0
