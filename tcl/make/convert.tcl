# One whole-circuit conversion at tt: the logic's count and the pulse frequency
#
# usage: tclsh tcl/make/convert.tcl

set command {signoff sim signoff/thermo.toml whole --corner tt}
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    puts stderr "convert: the whole-circuit run failed"
    exit 1
}

if {![regexp {whole tt: ([^\n]*)} $output -> figures]} {
    puts stderr $output
    puts stderr "convert: the run printed no figures"
    exit 1
}
set values [dict create]
foreach item [split $figures ,] {
    lassign [split [string trim $item] =] name value
    dict set values $name $value
}
foreach name {count freq_hz count_error} {
    if {![dict exists $values $name]} {
        puts stderr "convert: no $name in '$figures'"
        exit 1
    }
}
puts "count over the 250-clock window: [dict get $values count]"
puts "pulse frequency: [dict get $values freq_hz] Hz"
puts "logic count against the deck's DIR edges: [dict get $values count_error]"
