# The converter model with thermo_ctrl in Icarus, and its reader for the trim

namespace eval converter {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc converter::build {folder} {
    variable root
    set image [file join $folder model.vvp]
    file delete $image
    exec iverilog -g2012 -o $image -s thermo_model_tb \
        [file join $root model thermo_model_tb.sv] [file join $root model thermo_converter_model.sv] \
        [file join $root rtl thermo_ctrl.sv] 2>@1
    return $image
}

# Run the jobs ({kind celsius code word number} each) and return the output
# lines of each job, in a dict by job number
proc converter::run {image parameters jobs folder} {
    set path [file join $folder jobs_[llength [glob -nocomplain -directory $folder jobs_*.txt]].txt]
    set stream [open $path w]
    foreach job $jobs {
        if {[llength $job] != 5} {
            error "bad job '$job'"
        }
        puts $stream [join $job]
    }
    close $stream

    set output [exec vvp -n $image +parameters=$parameters +jobs=$path 2>@1]
    if {![regexp -line "^done [llength $jobs]\$" $output]} {
        error "the model stopped early: [string range $output end-300 end]"
    }
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(dout|frequency) (\d+) (\S+)$} $line -> kind job value]} {
            dict lappend results $job $value
        }
    }
    return $results
}

# Reader for trim::run: 16 windows at one code and temperature, OFFSET 0
proc converter::reader {image parameters folder code celsius} {
    set results [run $image $parameters [list [list conversion $celsius $code 0 16]] $folder]
    return [dict get $results 0]
}
