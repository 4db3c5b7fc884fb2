# Pulse frequency of the agree deck's run, mean of the two ROT states

source [file join [file dirname [file normalize [info script]]] agree.tcl]

post::main convert {
    set level [expr {[blocks::environment SIGNOFF_VDD] / 2.0}]
    set low [agree::transistorFrequency [file join [post::folder] agree_0.txt] $level]
    set high [agree::transistorFrequency [file join [post::folder] agree_1.txt] $level]
    list [format "freq_hz = %.2f" [expr {($low + $high) / 2.0}]]
}
