# Tests of tcl/make/shorted_junctions.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl make shorted_junctions.tcl]
source $script

set netlist {* cell
.subckt cell gp a VSS
X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=49.3 ps=345.22 w=20 l=20
X1 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=20
X2 a a VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=20
X3 gp vcn
+ sref VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X4 f4 d sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 gp VSS 1f
.ends cell}

test junctions-known {a shorted device's whole-net side becomes its own side, others stay} -body {
    junctions::fix $netlist
} -result [list {* cell
.subckt cell gp a VSS
X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X1 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X2 a a VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=20
X3 gp vcn  sref VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X4 f4 d sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 gp VSS 1f
.ends cell} 2]

test junctions-drain-side {the whole net on the drain side is mended too} -body {
    junctions::fix "X0 nd VSS nd VSS sky130_fd_pr__nfet_01v8 ad=24.36 pd=172.64 as=5.8 ps=40.58 w=20 l=20"
} -result [list "X0 nd VSS nd VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20" 1]

test junctions-suffix {SI suffixes are read, and a kilo value is the larger side} -body {
    junctions::fix "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=582.58679 ps=4.07874k w=20 l=20"
} -result [list "X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20" 1]

test junctions-number {Magic's forms of a value} -body {
    list [junctions::number 4.07874k] [junctions::number 2u] [junctions::number 1.5e-3]
} -result {4078.74 2e-6 0.0015}

test junctions-garbled {a junction value that is no number fails} -body {
    junctions::fix "X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=big ps=0 w=20 l=20"
} -returnCodes error -result {'big' is not a number}

test junctions-missing {a shorted device without junction values fails} -body {
    junctions::fix "X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 w=20 l=20"
} -returnCodes error -result {no junction areas in 'X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 w=20 l=20'}

test junctions-empty {a shorted device with both junctions empty fails} -body {
    junctions::fix "X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=20 l=20"
} -returnCodes error -result {both junctions are empty in 'X0 gp VSS gp VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=20 l=20'}

test junctions-missing-file {a missing input fails with a nonzero status} -body {
    catch {exec tclsh $script [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice] 2>@1} message options
    list [dict get $options -code] [string match "shorted_junctions: couldn't open*" $message]
} -result {1 1}

test junctions-none {a netlist without a shorted device fails with a nonzero status} -body {
    set input [makeFile "X0 a a VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20" plain.spice]
    catch {exec tclsh $script $input [file join [temporaryDirectory] out.spice] 2>@1} message options
    list [dict get $options -code] [string match "shorted_junctions: * holds no transistor*" $message]
} -result {1 1}

cleanupTests
