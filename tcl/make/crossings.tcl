# Each block's shortest bench at the crossings that the specification's ranges allow
#
# usage: tclsh tcl/make/crossings.tcl ?JOBS?
#
# The sign-off corners tie slow process to cold, low supply and high
# passives, and fast process to the other ends. These runs take them apart.
# They are not part of CI. The results go to build/crossings/results.txt.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set jobs [lindex $argv 0]
if {$jobs eq ""} {
    set jobs 2
}

# name process vdd temp passives
set crossings {
    ss_cold_1v98    ss 1.98 -20 high
    ss_cold_rc_low  ss 1.62 -20 low
    ss_hot          ss 1.62 100 high
    ff_hot_1v62     ff 1.62 100 low
    ff_hot_rc_high  ff 1.98 100 high
    ff_cold         ff 1.98 -20 low
}
set benches {ladder trim core core_loop ota comparator converter}

# The project's configuration with these corners in place of the locked ones
set stream [open signoff/thermo.toml]
set text [read $stream]
close $stream
set include {include = "signoff/thermo.limits.toml"}
if {[string first $include $text] < 0} {
    error "signoff/thermo.toml no longer includes the locked limits as expected"
}
set head "kind = \"models\"\nkit = \"sky130\"\n\n\[models\]\nno_liberty = \"crossing runs of the sensor's own benches\"\n"
append head "\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
foreach {name process vdd temp passives} $crossings {
    append head "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$passives\"\ncap = \"$passives\"\n"
}
file mkdir build/crossings
set config build/crossings/crossings.toml
# Rows and faults stay out: their corner lists name the sign-off corners
set kept {}
set keep 1
foreach line [split [string map [list $include $head] $text] \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
        set keep [expr {$table ni {spec fault}}]
    }
    if {$keep} {
        lappend kept $line
    }
}
set stream [open $config w]
puts $stream [join $kept \n]
close $stream

# One signoff sim a bench, every crossing in its own run folder
set results {}
foreach bench $benches {
    foreach {name process vdd temp passives} $crossings {
        set out build/crossings/$bench.$name
        set status [catch {exec signoff sim $config $bench --corner $name -j $jobs --out $out 2>@1} log]
        set figures "no figures"
        regexp -line "^$bench $name: (.*)$" $log -> figures
        set verdicts [regexp -all -inline -line {^row .*$} $log]
        lappend results "$bench $name ([expr {$status ? "failed" : "ran"}]): $figures"
        foreach verdict $verdicts {
            lappend results "    $verdict"
        }
        puts [lindex $results end-[llength $verdicts]]
    }
}

set stream [open build/crossings/results.txt w]
puts $stream [join $results \n]
close $stream
