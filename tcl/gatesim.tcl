# Gate-level simulation of thermo_ctrl in Icarus, on the routed netlist and the kit's cell models

namespace eval gatesim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable routed [file join $root build flow results sky130hd thermo_ctrl base 6_final.v]
}

# gatesim::run TESTBENCH ?NETLIST? ?SOURCES? ?PLUSARGS?: compiles TESTBENCH (top module of that file's name) with SOURCES against NETLIST, runs it with PLUSARGS, returns its output
proc gatesim::run {testbench {netlist ""} {sources {}} {plusargs {}}} {
    variable routed
    if {$netlist eq ""} {
        set netlist $routed
    }
    foreach path [list $testbench $netlist] {
        if {![file isfile $path]} {
            error "gatesim: no file $path"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "gatesim: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gatesim-[pid]]
    file mkdir $work
    set image [file join $work [file rootname [file tail $testbench]].vvp]

    # The kit's models give each flop one time unit of delay under UNIT_DELAY,
    # and take their functional views under FUNCTIONAL, without timing checks.
    set status [catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s [file rootname [file tail $testbench]] \
            [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $netlist {*}$sources $testbench 2>@1
        exec vvp -n $image {*}$plusargs
    } output]
    file delete -force $work
    if {$status} {
        error "gatesim: $output"
    }
    return $output
}
