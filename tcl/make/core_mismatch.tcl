# Core-only mismatch run: slope of I_OUT at tt over fixed-seed samples
#
# usage: tclsh tcl/make/core_mismatch.tcl ?CORE? ?SAMPLES?
# CORE is a thermo_core netlist (default spice/thermo_core.spice), so an older
# core can be run beside the current one.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl linefit.tcl]
cd $root

lassign $argv core samples
if {$core eq ""} {
    set core spice/thermo_core.spice
}
if {$samples eq ""} {
    set samples 16
}
if {![file isfile $core] || ![string is integer -strict $samples] || $samples < 2} {
    puts stderr "usage: core_mismatch.tcl ?CORE? ?SAMPLES?"
    exit 2
}

# Slope of the rotation mean over 5 to 50 C in A/K. A gain error of the
# difference path scales I_OUT, so the slope itself is compared, not the
# slope relative to the current.
proc slope {path} {
    set triples [lmap row [linefit::readTable $path 4] {lrange $row 1 end}]
    lassign [linefit::rotationMean $triples] temperatures currents
    set low [lsearch -exact -real $temperatures 5.0]
    set high [lsearch -exact -real $temperatures 50.0]
    if {$low < 0 || $high < 0} {
        error "$path has no points at 5 and 50 C"
    }
    return [expr {([lindex $currents $high] - [lindex $currents $low]) / 45.0}]
}

# Configuration for this core alone
set name [file rootname [file tail $core]]
set folder [file join build core_mismatch $name]
file delete -force $folder
file mkdir $folder
set config [file join $folder core.toml]
set stream [open $config w]
puts $stream "include = \"signoff/thermo.limits.toml\""
foreach {cell schematic} [list thermo_ladder spice/thermo_ladder.spice thermo_tapmux spice/thermo_tapmux.spice thermo_core $core] {
    puts $stream "\[\[cell\]\]\nname = \"$cell\"\nschematic = \[\"$schematic\"\]"
}
puts $stream "\[\[bench\]\]\nname = \"core\"\ndeck = \"benches/core.sp\"\npost = \"tclsh tcl/core_post.tcl\""
close $stream

set out [file join $folder runs]
if {[catch {exec signoff sim $config core --corner tt --samples $samples -j 2 --out $out 2>@1} log]} {
    puts stderr $log
    error "signoff sim failed"
}

set nominal [slope [file join $out spec core tt core.txt]]
set values {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set value [slope [file join $out spec core tt_sample_$sample core.txt]]
    lappend values $value
    puts [format "sample %2d: slope %+.3f%% against the nominal" $sample [expr {100.0 * ($value / $nominal - 1.0)}]]
}
set mean [expr {[tcl::mathop::+ {*}$values] / double($samples)}]
set sum 0.0
foreach value $values {
    set sum [expr {$sum + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($samples - 1))}]
puts [format "core %s, %d samples at tt: mean %+.3f%%, sigma %.3f%% of the nominal slope" \
    $core $samples [expr {100.0 * ($mean / $nominal - 1.0)}] [expr {100.0 * $sigma / $nominal}]]
