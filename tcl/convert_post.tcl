# Pulse frequency of the agree deck's run

source [file join [file dirname [file normalize [info script]]] agree.tcl]

post::main convert {
    set level [expr {[blocks::environment SIGNOFF_VDD] / 2.0}]
    list [format "freq_hz = %.2f" [agree::transistorFrequency [file join [post::folder] agree_0.txt] $level]]
}
