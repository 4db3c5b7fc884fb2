# The datasheet's plots and its table of characteristics from the last
# signoff run of signoff/thermo.toml
#
# usage: tclsh tcl/make/plots.tcl ?SPEC_FOLDER?

set spec [lindex $argv 0]
if {$spec eq ""} {
    set spec build/signoff/thermo/spec
}
if {![file isdirectory $spec]} {
    puts stderr "plots: no signoff run in $spec; run signoff run signoff/thermo.toml first"
    exit 1
}
if {[catch {exec python3 plot/datasheet.py $spec doc/img 2>@1} message]} {
    puts stderr "plots: $message"
    exit 1
}
if {[catch {exec python3 plot/datasheet_table.py [file join $spec table.md] doc/datasheet_table.rst 2>@1} message]} {
    puts stderr "plots: $message"
    exit 1
}
puts "plots: doc/img/iout_temperature.png doc/img/error_after_trim.png doc/img/frequency_supply.png doc/datasheet_table.rst"
