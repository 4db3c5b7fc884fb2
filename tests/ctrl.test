package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ctrlTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Scratch space outside the project, removed at the end
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ctrl_test_[pid]]

    # Checks of tests/cases/ctrl_tb.sv, in the order that it prints them
    variable checks {
        reset_outputs_zero       {dout, valid and rot are 0 at time 0, during reset and at once on a reset}
        outputs_known            {no output of any instance is ever unknown}
        first_window_skipped     {the first window after reset is not reported}
        both_edges_counted       {a window with 5 rising and 5 falling DIR edges reads 10}
        boundary_edge_once       {an edge on a window's last clock counts in exactly one window, at every phase}
        valid_one_clock          {valid is high for exactly one clock}
        valid_period             {reports come exactly one window apart}
        rot_half_window          {rot toggles once a window, half a window before the window's end}
        negative_reading         {10 edges less an offset of 25 read the corrected negative D in two's complement}
        positive_reading         {10 edges less an offset of 3 read the corrected positive D}
        saturation               {4200 edges in a window read 4095}
        saturation_before_offset {the count saturates before the offset is taken off (4200 less 95 is D = 4000)}
        trim_change_restarts     {a trim change restarts the window and skips the next report}
        trim_window_complete     {the first reported window after a trim change loses no edge}
        sync_latency             {a DIR edge reaches the count 3 clocks later, through two synchronizer flops}
        trim_change_last_clock   {a trim change acting on a window's last clock drops that window and skips the next report}
        trim_change_first_clock  {a trim change acting on a window's first clock restarts it and skips its report}
        correction_model         {every reading of seven constants at 15 values of D matches D + floor(K*D*(D-340) + 1/2), saturated}
        correction_positive_d    {known answers at D = 100 and 1000 for K = -150/2**20 and +150/2**20}
        correction_negative_d    {known answers at D = -100 and -1000 for K = -150/2**20 and +150/2**20}
        correction_trim_points   {D = 0 and D = 340 read unchanged whatever K is}
        correction_rounding      {a negative product rounds down, not toward 0, and an exact half rounds up}
        correction_width         {K = +-2**15/2**40 at D = -4094 keeps every bit of the product}
        correction_bypass        {with offset 0 the reading is the raw count for every K}
        saturation_top           {a corrected reading above 4095 reads 4095}
        saturation_bottom        {a corrected reading below -4096 reads -4096}
    }
}

# Compile and run the testbench once. Returns a dict of check name to result.
proc ctrlTest::simulate {} {
    variable root
    variable work
    file mkdir $work
    set image [file join $work ctrl_tb.vvp]
    file delete $image
    exec iverilog -g2012 -o $image -s ctrl_tb \
        [file join $root rtl thermo_ctrl.sv] [file join $root tests cases ctrl_tb.sv] 2>@1
    set output [exec vvp -n $image]
    if {![regexp -line {^done$} $output]} {
        error "the testbench did not finish: [string range $output end-300 end]"
    }
    set results {}
    foreach {-> name result} [regexp -all -line -inline {^check (\w+) (.*)$} $output] {
        dict set results $name $result
    }
    return $results
}

set ctrlTest::results {}
test ctrl-run {the testbench builds and runs to its end} -body {
    set ctrlTest::results [ctrlTest::simulate]
    dict size $ctrlTest::results
} -result [expr {[llength $ctrlTest::checks] / 2}]

foreach {name description} $ctrlTest::checks {
    test ctrl-$name $description -body {
        dict get $ctrlTest::results $name
    } -result pass
}

test ctrl-cosim-lint {the d_cosim wrapper passes Verilator's lint at both windows} -body {
    foreach window {20000 250} {
        exec verilator --lint-only -Wall -GWINDOW_CYCLES=$window --top-module thermo_ctrl_cosim \
            [file join $ctrlTest::root rtl thermo_ctrl_cosim.v] [file join $ctrlTest::root rtl thermo_ctrl.sv]
    }
    return clean
} -result clean

# The synthesis front end must read the design as the simulators do, so a
# generic netlist from Yosys's read_verilog, as synth/thermo_ctrl.tcl reads
# the RTL, is simulated with 16-clock windows and compared with the model.
source [file join $ctrlTest::root tcl curvature.tcl]

proc ctrlTest::netlistOutput {} {
    variable root
    variable work
    file mkdir $work
    set netlist [file join $work thermo_ctrl_16.v]
    set image [file join $work ctrl_netlist_tb.vvp]
    file delete $netlist $image
    exec env TMPDIR=$work yosys -q -p "read_verilog -sv [file join $root rtl thermo_ctrl.sv];\
        chparam -set WINDOW_CYCLES 16 thermo_ctrl; synth -top thermo_ctrl -flatten; write_verilog -noattr $netlist" 2>@1
    set cells [file join [exec yosys-config --datdir] simcells.v]
    exec iverilog -g2012 -o $image -s ctrl_netlist_tb [file join $root tests cases ctrl_netlist_tb.sv] $netlist $cells 2>@1
    return [exec vvp -n $image]
}

# Number of readings that match the model; a reading off the model or an
# unparsed line is an error
proc ctrlTest::netlistReadings {output} {
    variable root
    lassign [curvature::constant [file join $root rtl thermo_ctrl.sv]] numerator shift
    if {![regexp -line {^done$} $output]} {
        error "the netlist testbench did not finish"
    }
    set matched 0
    foreach line [split $output \n] {
        if {$line eq "done" || [string match {*$finish called*} $line]} continue
        if {![regexp {^reading count (\d+) offset (\d+) dout (-?\d+)$} $line -> count offset dout]} {
            error "unparsed line '$line'"
        }
        set wanted [curvature::reading $count $offset $numerator $shift]
        if {$dout != $wanted} {
            error "count $count less $offset read $dout, not $wanted"
        }
        incr matched
    }
    return $matched
}

set ctrlTest::netlistOutput ""
test ctrl-netlist {a netlist from Yosys reads as the model at 14 points} -body {
    set ctrlTest::netlistOutput [ctrlTest::netlistOutput]
    ctrlTest::netlistReadings $ctrlTest::netlistOutput
} -result 14

test ctrl-netlist-wrong {a reading off the model fails} -body {
    ctrlTest::netlistReadings [regsub -line {^reading count 0 offset 1000 dout \S+$} $ctrlTest::netlistOutput \
        "reading count 0 offset 1000 dout -1000"]
} -returnCodes error -match glob -result {count 0 less 1000 read -1000, not *}

test ctrl-netlist-garbled {an unparsed line fails} -body {
    ctrlTest::netlistReadings [string map {"offset 100 " "offset 1OO "} $ctrlTest::netlistOutput]
} -returnCodes error -match glob -result {unparsed line *}

file delete -force $ctrlTest::work
cleanupTests
