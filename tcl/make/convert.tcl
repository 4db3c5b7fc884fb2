# One conversion at tt: the trim words from the procedure on the model at tt,
# then the converter on transistors at that code, read as the logic reads it
#
# usage: tclsh tcl/make/convert.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tcl/model/converter.tcl
source tcl/trim.tcl
source tcl/curvature.tcl

proc fail {message} {
    puts stderr "convert: $message"
    exit 1
}

# Trim words on the model
file mkdir build/convert
if {[catch {
    set image [converter::build build/convert]
    set table [trim::gainTable model/trim_gains_tt.txt]
    set words [trim::run [list converter::reader $image model/parameters_tt.txt build/convert] $table]
} message]} {
    fail "trim on the model: $message"
}
set code [dict get $words trim]
set offset [dict get $words offset]

# The converter at that code
set text ""
foreach path {signoff/thermo.toml sweeps/convert.toml} {
    set stream [open $path]
    append text [read $stream] \n
    close $stream
}
set config build/convert/convert.toml
set stream [open $config w]
puts -nonewline $stream $text
close $stream
set command [list signoff sim $config convert --corner tt --at trim_code=$code --out build/convert/sim]
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    fail "the transistor run failed"
}
if {![regexp {freq_hz=([0-9.eE+-]+)} $output -> frequency]} {
    puts stderr $output
    fail "the transistor run printed no frequency"
}

# Reading: both DIR edges over a 20 ms window, less OFFSET, corrected
lassign [curvature::constant rtl/thermo_ctrl.sv] numerator shift
set count [expr {2.0 * 0.02 * $frequency}]
set difference [expr {$count - $offset}]
set reading [expr {$difference + double($numerator) / (1 << $shift) * $difference * ($difference - 340.0)}]
puts [format "trim words from the model at tt: TRIM %d, OFFSET %d" $code $offset]
puts [format "pulse frequency on transistors at tt, 27 C: %.1f Hz (one whole period, ROT low)" $frequency]
puts [format "count in a 20 ms window: %.1f" $count]
puts [format "temperature: %.2f C" [expr {$reading / 4.0}]]
