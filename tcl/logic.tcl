# logic bench: thermo_ctrl around the converter model, trimmed by the trim
# procedure, checked against a reference written from its specification
#
# usage: tclsh tcl/logic.tcl ?NETLIST?
# With NETLIST (the routed gate-level netlist), the checks run on the kit's cell models.

source [file join [file dirname [file normalize [info script]]] model converter.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] curvature.tcl]
source [file join [file dirname [file normalize [info script]]] gatesim.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Typical parameters of the converter model, from the model bench at tt
    variable parameters [file join $root model parameters_tt.txt]
    # OFFSET at the design centre, about 1093 counts at 0 C
    variable centreOffset 1093
}

# Figures from the testbench's output: the failed checks and the conversions
# checked. Every fail line counts, and the testbench's own tally must agree.
proc logic::figures {output} {
    if {![regexp -line {^done$} $output]} {
        error "the logic testbench did not finish"
    }
    if {![regexp -line {^conversions (\d+)$} $output -> conversions]} {
        error "the logic testbench printed no count of conversions"
    }
    if {![regexp -line {^failures (\d+)$} $output -> failures]} {
        error "the logic testbench printed no count of failures"
    }
    set failed [llength [regexp -all -line -inline {^check \S+ fail\M.*$} $output]]
    if {$failed != $failures} {
        error "$failed failed checks printed against a tally of $failures"
    }
    return [list "failures = $failures" "conversions_checked = $conversions"]
}

proc logic::run {folder {netlist ""}} {
    variable root
    variable parameters

    # Trim on the model, as a tester would. A logic that miscounts can leave
    # the trim out of reach, which counts as one failure, and the checks then
    # run at the design centre.
    set image [converter::build $folder]
    set table [trim::gainTable [file join $root model trim_gains_tt.txt]]
    set trimFailures 0
    if {[catch {trim::run [list converter::reader $image $parameters $folder] $table} result]} {
        puts stderr "logic: the trim failed: $result"
        set trimFailures 1
        set result [dict create trim $trim::centre offset $logic::centreOffset]
    }
    lassign [curvature::constant [file join $root rtl thermo_ctrl.sv]] numerator shift
    set plusargs [list +parameters=$parameters +trim=[dict get $result trim] +offset=[dict get $result offset] \
        +k_numerator=$numerator +k_shift=$shift]

    set testbench [file join $root benches logic_tb.sv]
    set model [file join $root model thermo_converter_model.sv]
    if {$netlist eq ""} {
        set logicImage [file join $folder logic.vvp]
        exec iverilog -g2012 -o $logicImage -s logic_tb $testbench $model [file join $root rtl thermo_ctrl.sv] 2>@1
        set output [exec vvp -n $logicImage {*}$plusargs]
    } else {
        set output [gatesim::run $testbench $netlist [list $model] $plusargs]
    }
    lassign [figures $output] failures conversions
    set count [expr {[lindex $failures 2] + $trimFailures}]
    return [list "trim_code = [dict get $result trim]" "trim_offset = [dict get $result offset]" \
        "failures = $count" $conversions]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main logic {logic::run [post::folder] [lindex $argv 0]}
}
