# Netlist writing shared by the generators

# A SPICE card that starts with first, wrapped at 100 characters
proc wrapped {first words} {
    set lines {}
    set line $first
    foreach word $words {
        if {[string length $line] + [string length $word] + 1 > 100} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [join $lines \n]
}
