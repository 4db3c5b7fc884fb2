# Yosys JSON netlist to a SPICE subcircuit of kit cells
#
# usage: tclsh tcl/make/gates.tcl NETLIST.json TOP SUBCKT OUTPUT.spice ?PORT_ORDER?

package require json

proc fail {message} {
    puts stderr "gates: $message"
    exit 1
}

# Port order of every kit cell, from the kit's own SPICE, and the cells
# without devices (fill and tap cells)
proc kitPins {path} {
    global emptyCells
    if {[catch {open $path} stream]} {
        fail "can't read the kit's cell netlist $path"
    }
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream
    set pins {}
    set emptyCells {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            dict set pins $name [regexp -all -inline {\S+} $ports]
            set devices 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$name ne "" && $devices == 0} {
                lappend emptyCells $name
            }
            set name ""
        } elseif {[regexp {^[A-Za-z]} $line]} {
            incr devices
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt in $path"
    }
    return $pins
}

# dout[3] becomes DOUT3, clk becomes CLK
proc portNet {name} {
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base index]} {
        return [string toupper $base]$index
    }
    if {![regexp {^\w+$} $name]} {
        fail "port $name has no scalar name"
    }
    return [string toupper $name]
}

# Yosys numbers nets from 2 and writes the constants as "0", "1", "x" and "z"
proc isConstant {bit} {
    expr {$bit in {0 1 x z} || ![string is integer -strict $bit]}
}

proc internalNet {name bit} {
    if {[regexp {^[A-Za-z]\w*(\[\d+\])?$} $name]} {
        return [string map {[ _ ] {}} $name]
    }
    return bit$bit
}

lassign $argv jsonPath top subckt spicePath portOrder
if {$spicePath eq ""} {
    fail "usage: gates.tcl NETLIST.json TOP SUBCKT OUTPUT.spice ?PORT_ORDER?"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
file delete $spicePath
set kitPath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set pins [kitPins $kitPath]

if {[catch {open $jsonPath} stream]} {
    fail "can't read $jsonPath"
}
if {[catch {json::json2dict [read $stream]} design]} {
    fail "$jsonPath is not JSON: $design"
}
close $stream
if {![dict exists $design modules $top]} {
    fail "$jsonPath has no module $top"
}
set module [dict get $design modules $top]

# Port nets, in the order given (each bus LSB first) or else the netlist's
set portNames [dict keys [dict get $module ports]]
if {$portOrder ne ""} {
    if {[lsort $portOrder] ne [lsort $portNames]} {
        fail "the port order $portOrder does not list exactly the ports $portNames"
    }
    set portNames $portOrder
}
set netOf {}
set ports {}
foreach name $portNames {
    set port [dict get $module ports $name]
    set bits [dict get $port bits]
    if {[dict exists $port upto] && [dict get $port upto]} {
        fail "port $name has an ascending range"
    }
    set index [expr {[dict exists $port offset] ? [dict get $port offset] : 0}]
    foreach bit $bits {
        set net [portNet [expr {[llength $bits] > 1 ? "$name\[$index\]" : $name}]]
        incr index
        if {[isConstant $bit]} {
            fail "port $net is tied to the constant $bit; run hilomap"
        }
        if {[dict exists $netOf $bit]} {
            fail "ports $net and [dict get $netOf $bit] share a net; run insbuf"
        }
        dict set netOf $bit $net
        lappend ports $net
    }
}

# Named internal nets
dict for {name netname} [dict get $module netnames] {
    if {[dict exists $netname hide_name] && [dict get $netname hide_name]} {
        continue
    }
    set bits [dict get $netname bits]
    set offset [expr {[dict exists $netname offset] ? [dict get $netname offset] : 0}]
    set index $offset
    foreach bit $bits {
        if {![isConstant $bit] && ![dict exists $netOf $bit]} {
            set label [expr {[llength $bits] > 1 ? "$name\[$index\]" : $name}]
            dict set netOf $bit [internalNet $label $bit]
        }
        incr index
    }
}

# SPICE ignores case, so two bits must never share a name in any case
set seen {}
dict for {bit net} $netOf {
    set key [string tolower $net]
    if {[dict exists $seen $key]} {
        fail "nets $bit and [dict get $seen $key] are both named $net"
    }
    dict set seen $key $bit
}

# Instances, with a count of sinks on each net for its wire estimate
set instances {}
set sinks {}
set cellCount 0
set flopCount 0
set emptyCount 0
set openCount 0
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pins $type]} {
        fail "cell $name is $type, which the kit's netlist lacks"
    }
    if {$type in $emptyCells} {
        incr emptyCount
        continue
    }
    set connections [dict get $cell connections]
    set directions [dict get $cell port_directions]
    set nodes {}
    foreach pin [dict get $pins $type] {
        switch -- $pin {
            VPWR - VPB { lappend nodes VPWR }
            VGND - VNB { lappend nodes VGND }
            default {
                # An open output, such as a clock tree's dummy load, gets a node of its own
                if {![dict exists $connections $pin]} {
                    if {![dict exists $design modules $type ports $pin direction]
                        || [dict get $design modules $type ports $pin direction] ne "output"} {
                        fail "cell $name ($type) leaves pin $pin open"
                    }
                    lappend nodes open[incr openCount]
                    continue
                }
                set bit [lindex [dict get $connections $pin] 0]
                if {[isConstant $bit]} {
                    fail "cell $name ($type) has the constant $bit on pin $pin; run hilomap"
                }
                if {![dict exists $netOf $bit]} {
                    dict set netOf $bit bit$bit
                }
                set net [dict get $netOf $bit]
                lappend nodes $net
                if {![dict exists $sinks $net]} {
                    dict set sinks $net 0
                }
                if {[dict get $directions $pin] eq "input"} {
                    dict incr sinks $net
                }
            }
        }
    }
    incr cellCount
    if {[regexp {__(df|sdf|edf|dl)} $type]} {
        incr flopCount
    }
    lappend instances "x$cellCount [join $nodes] $type"
}

# Netlist
set stream [open $spicePath w]
puts $stream "* $subckt: $top synthesized onto sky130_fd_sc_hd, cells $cellCount, flops $flopCount"
puts $stream ""
set header ".subckt $subckt VPWR VGND"
set line $header
foreach port $ports {
    if {[string length "$line $port"] > 100} {
        append header "\n+"
        set line "+"
    }
    append header " $port"
    append line " $port"
}
puts $stream $header
puts $stream ""
foreach instance $instances {
    puts $stream $instance
}
puts $stream ""
puts $stream "* Wire estimates, 1 fF a net and 1 fF a sink"
set index 0
foreach net [lsort [dict keys $sinks]] {
    set load [expr {1 + [dict get $sinks $net]}]
    puts $stream "cwire[incr index] $net VGND ${load}f"
}
puts $stream ".ends $subckt"
close $stream
puts "$subckt: cells $cellCount, flops $flopCount, left out without devices $emptyCount"
