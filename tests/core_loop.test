# Tests of tcl/loopgain.tcl and the core_loop bench script

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set known [file join $root tests cases core_loop_known]
source [file join $root tcl core_loop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The known loop is g / (Gs + Gl + j w (Cs + Cl)): one pole, so the margin is
# 180 - atan(sqrt(T0^2 - 1)) at fp * sqrt(T0^2 - 1).
proc knownLoop {g} {
    set dc [expr {$g / (1e-5 + 1e-4)}]
    set pole [expr {1.1e-4 / (2 * acos(-1) * 1.01e-9)}]
    set root [expr {sqrt($dc * $dc - 1)}]
    return [dict create dc $dc margin [expr {180.0 - atan($root) * 180.0 / acos(-1)}] \
        crossover [expr {$pole * $root}]]
}

proc caseFolder {name pairs} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $pairs {
        foreach side {v i} {
            file copy [file join $::known ${source}_$side.txt] [file join $folder ${target}_$side.txt]
        }
    }
    return $folder
}

proc writeText {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

test tian-arithmetic {unequal real injections give the return ratio} -body {
    lassign [loopgain::tian {110.0 0.0} {10.1 0.0}] re im
    list [near $re [expr {1110.0 / 122.1}] 1e-12] $im
} -result {1 0.0}

test tian-arithmetic-order {tv and ti enter symmetrically} -body {
    expr {[loopgain::tian {110.0 3.0} {10.1 -2.0}] eq [loopgain::tian {10.1 -2.0} {110.0 3.0}]}
} -result 1

test tian-known-dc {the double injection reads g * (Zs || Zl), not the voltage ratio alone} -body {
    set folder [caseFolder dc {strong loop_b_0_0}]
    lassign [lindex [casePoints $folder loop_b_0_0] 0] f re im
    set pole [expr {1.1e-4 / (2 * acos(-1) * 1.01e-9)}]
    set expected [expr {[dict get [knownLoop 1e-3] dc] / hypot(1.0, $f / $pole)}]
    list [near [expr {hypot($re, $im)}] $expected 1e-3] [near [expr {hypot($re, $im)}] 110.0 0.1]
} -result {1 0}

test tian-known-margin {margin and crossover of the known loop} -body {
    set folder [caseFolder margin {strong loop_b_0_0}]
    set result [phase::margin [casePoints $folder loop_b_0_0]]
    set expected [knownLoop 1e-3]
    list [near [dict get $result margin] [dict get $expected margin] 2e-3] \
        [near [dict get $result frequency] [dict get $expected crossover] 1e-2]
} -result {1 1}

test figures-worst-first {the worst margin is found when the weak loop comes first} -setup {
    set saved [list $::codes $::rotations]
    set ::codes 0
    set ::rotations 0
} -body {
    set folder [caseFolder first {weak loop_b_0_0 strong loop_d_0_0}]
    set lines [figures $folder]
    set worst [lindex [regexp -inline -line {^phase_margin_deg = (\S+)$} [join $lines \n]] 1]
    set fastest [lindex [regexp -inline -line {^crossover_max_hz = (\S+)$} [join $lines \n]] 1]
    list [near $worst [dict get [knownLoop 1e-3] margin] 2e-3] [near $fastest [dict get [knownLoop 1e-3] crossover] 1e-2]
} -cleanup {
    lassign $saved ::codes ::rotations
} -result {1 1}

test figures-worst-last {the worst margin is found when the weak loop comes last} -setup {
    set saved [list $::codes $::rotations]
    set ::codes 0
    set ::rotations 0
} -body {
    set folder [caseFolder last {strong loop_b_0_0 weak loop_d_0_0}]
    set lines [figures $folder]
    set worst [lindex [regexp -inline -line {^phase_margin_deg = (\S+)$} [join $lines \n]] 1]
    set weakMargin [lindex [regexp -inline -line {^margin_d_0_0_deg = (\S+)$} [join $lines \n]] 1]
    list [near $worst [dict get [knownLoop 1e-3] margin] 2e-3] [near $weakMargin [dict get [knownLoop 0.5e-3] margin] 2e-3]
} -cleanup {
    lassign $saved ::codes ::rotations
} -result {1 1}

test figures-missing {a missing injection table fails} -setup {
    set saved [list $::codes $::rotations]
    set ::codes 0
    set ::rotations 0
} -body {
    set folder [caseFolder missing {strong loop_b_0_0}]
    figures $folder
} -cleanup {
    lassign $saved ::codes ::rotations
} -returnCodes error -match glob -result {cannot read *loop_d_0_0_v.txt}

test figures-garbled {a garbled line fails} -body {
    set folder [caseFolder garbled {strong loop_b_0_0}]
    set path [file join $folder loop_b_0_0_i.txt]
    set stream [open $path a]
    puts $stream " 2.0e8 nan 0.0"
    close $stream
    casePoints $folder loop_b_0_0
} -returnCodes error -match glob -result {*'nan' is not a number}

test figures-sweeps-differ {tables from different sweeps fail} -body {
    set folder [caseFolder sweeps {strong loop_b_0_0}]
    set path [file join $folder loop_b_0_0_i.txt]
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    writeText $path [join [lrange $lines 0 end-1] \n]\n
    casePoints $folder loop_b_0_0
} -returnCodes error -match glob -result {*different frequencies}

set netlist {* two cells
.subckt other A B
xm1 b f2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends other
.subckt thermo_core VDD VSS F2 B
xm2 F2 a b VSS sky130_fd_pr__nfet_01v8 w=40 l=20
* feedback
X7 B F2 VSS VSS sky130_fd_pr__nfet_01v8
+ w=2 l=2
xc1 F2 B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm9 d f4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends thermo_core
}

test probed-moves-gate {the feedback gate moves to the probe net, and nothing else changes} -body {
    loopgain::probed $netlist thermo_core probed {{b f2 gate_b} {d f4 gate_d}}
} -result {.subckt probed VDD VSS F2 B f2 f4 gate_b gate_d
xm2 F2 a b VSS sky130_fd_pr__nfet_01v8 w=40 l=20
X7 B gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xc1 F2 B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm9 d gate_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends probed}

test probed-missing-device {a break with no feedback device fails} -body {
    loopgain::probed $netlist thermo_core probed {{b f2 gate_b} {e f6 gate_e}}
} -returnCodes error -result {no device in thermo_core has its drain on e and its gate on f6}

test probed-no-cell {a netlist without the cell fails} -body {
    loopgain::probed $netlist thermo_ota probed {{b f2 gate_b}}
} -returnCodes error -result {no subcircuit thermo_ota}

test probed-no-ends {a cell cut off before .ends fails} -body {
    loopgain::probed [string range $netlist 0 [string first ".ends thermo_core" $netlist]-1] thermo_core probed {{b f2 gate_b}}
} -returnCodes error -result {subcircuit thermo_core has no .ends}

foreach folder {dc margin first last missing garbled sweeps} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
