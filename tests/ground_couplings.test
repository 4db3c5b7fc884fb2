# Tests of tcl/make/ground_couplings.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl make ground_couplings.tcl]
source $script

set netlist {* cell
.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_5p73 l=0.51
C0 A VSS 1.5e-15
C1 A n1 2e-16
C2 n1
+ B 3f
c3 vss B 4e-18
.ends cell}

test ground-known {couplings split to ground at both ends and summed with the ground caps by node} -body {
    couplings::ground $netlist VSS
} -result [list {* cell
.subckt cell A B VSS
X0 A n1 VSS sky130_fd_pr__res_high_po_5p73 l=0.51
Cg0 A VSS 1.7e-15
Cg1 n1 VSS 3.2e-15
Cg2 B VSS 3.004e-15
.ends cell} 2]

test ground-units {femto, atto and pico suffixes sum as farads} -body {
    lindex [couplings::ground "C0 A VSS 1f\nC1 A VSS 500a\nC2 VSS A 0.001p" VSS] 0
} -result {Cg0 A VSS 2.5e-15}

test ground-other-net {the ground named is the one used} -body {
    lindex [couplings::ground "C0 A B 1f" B] 1
} -result 0

test ground-garbled {a capacitor card without a value fails} -body {
    couplings::ground "C0 A B" VSS
} -returnCodes error -result {unexpected capacitor card 'C0 A B'}

test ground-bad-value {a capacitor value that is no number fails} -body {
    couplings::ground "C0 A B big" VSS
} -returnCodes error -result {unexpected capacitor card 'C0 A B big'}

test ground-missing-file {a missing input fails with a nonzero status} -body {
    catch {exec tclsh $script [file join [temporaryDirectory] none.spice] [file join [temporaryDirectory] out.spice] VSS 2>@1} message options
    list [dict get $options -code] [string match "ground_couplings: couldn't open*" $message]
} -result {1 1}

cleanupTests
