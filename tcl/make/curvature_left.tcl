# Curvature left after trim on the converter model, with and without the
# logic's correction, each point the mean of several windows
#
# usage: tclsh tcl/make/curvature_left.tcl PARAMETERS...

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tcl/model/converter.tcl
source tcl/trim.tcl
source tcl/curvature.tcl

set windows 8
set temperatures {}
for {set celsius -20} {$celsius <= 100} {incr celsius 10} {
    lappend temperatures $celsius
}
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tcl/make/curvature_left.tcl PARAMETERS..."
    exit 2
}

file mkdir build/curvature_left
set image [converter::build build/curvature_left]
set table [trim::gainTable model/trim_gains_tt.txt]
lassign [curvature::constant rtl/thermo_ctrl.sv] numerator shift

foreach parameters $argv {
    if {[catch {
        set words [trim::run [list converter::reader $image $parameters build/curvature_left] $table]
        set code [dict get $words trim]
        set offset [dict get $words offset]
        set jobs {}
        foreach celsius $temperatures {
            lappend jobs [list conversion $celsius $code 0 $windows]
            lappend jobs [list conversion $celsius $code $offset $windows]
        }
        set results [converter::run $image $parameters $jobs build/curvature_left]
    } message]} {
        puts stderr "curvature_left: $parameters: $message"
        exit 1
    }
    puts "$parameters: TRIM $code, OFFSET $offset"
    puts "  celsius  uncorrected  corrected (mean of $windows windows, C)"
    set job 0
    foreach celsius $temperatures {
        set raw [dict get $results $job]
        set corrected [dict get $results [expr {$job + 1}]]
        set rawMean [expr {([tcl::mathop::+ {*}$raw] / double($windows) - $offset) / 4.0 - $celsius}]
        set correctedMean [expr {[tcl::mathop::+ {*}$corrected] / double($windows) / 4.0 - $celsius}]
        puts [format "  %7d  %11.3f  %9.3f" $celsius $rawMean $correctedMean]
        incr job 2
    }
}
