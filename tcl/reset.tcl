# reset bench: output bits of thermo_ctrl unknown during and after reset, in Icarus
# Runs as a signoff command bench with no corners.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        dout[0] dout[1] dout[2] dout[3] dout[4] dout[5] dout[6] dout[7] dout[8] dout[9] dout[10]
        dout[11] dout[12] valid rot
    }
    # The testbench must see DOUT and VALID change after release
    variable minimumReports 2
}

# Compile the testbench against rtl in work and run it. Returns what it printed.
proc reset::simulate {rtl work} {
    variable root
    set image [file join $work reset_tb.vvp]
    file delete $image
    exec iverilog -g2012 -o $image -s reset_tb $rtl [file join $root benches reset_tb.sv] 2>@1
    return [exec vvp -n $image]
}

# Figure lines from the testbench's output: the bits ever unknown and the bits checked
proc reset::figures {output} {
    variable names
    variable minimumReports
    set lines [lmap line [split $output \n] {string trim $line}]
    set start [lsearch -exact $lines "reset bits"]
    set end [lsearch -exact $lines "end of reset bits"]
    if {$start < 0 || $end < $start} {
        error "no reset bits in the simulator's output"
    }

    set seen {}
    set reports ""
    foreach line [lrange $lines $start+1 $end-1] {
        if {[regexp {^bit (\S+) checks (\d+) unknown (\d+)$} $line -> name checks unknown]} {
            if {$name ni $names} {
                error "no output bit named '$name'"
            }
            if {[dict exists $seen $name]} {
                error "bit $name is listed twice"
            }
            if {$unknown > $checks} {
                error "bit $name is unknown more often than it was checked"
            }
            dict set seen $name [list $checks $unknown]
        } elseif {[regexp {^reports (\d+)$} $line -> reports]} {
        } else {
            error "unparsed line '$line'"
        }
    }
    if {$reports eq ""} {
        error "the testbench printed no count of reports"
    }
    if {$reports < $minimumReports} {
        error "only $reports reports after release, fewer than $minimumReports"
    }

    set checked 0
    set unknownBits 0
    dict for {name counts} $seen {
        lassign $counts checks unknown
        incr checked [expr {$checks > 0}]
        incr unknownBits [expr {$unknown > 0}]
    }
    return [list "unknown_bits = $unknownBits" "checked_bits = $checked" "reports = $reports"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main reset {reset::figures [reset::simulate [file join $reset::root rtl thermo_ctrl.sv] [post::folder]]}
}
