# model bench: block runs, the converter model's parameters, the two-point
# trim on the model and the error after it from -20 to 100 C
# Runs as a signoff command bench, once for each corner and mismatch sample.

source [file join [file dirname [file normalize [info script]]] model blocks.tcl]
source [file join [file dirname [file normalize [info script]]] model converter.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval model {
    variable checkTemperatures {}
    for {set celsius -20} {$celsius <= 100} {incr celsius 5} {
        lappend checkTemperatures $celsius
    }
    variable lsbPerKelvin 4.0
}

# Worst error of readings {celsius dout} against their temperatures, in C,
# and the reading that gave it
proc model::worstError {readings} {
    variable lsbPerKelvin
    if {[llength $readings] == 0} {
        error "no readings"
    }
    set worst 0.0
    foreach reading $readings {
        lassign $reading celsius dout
        if {![string is integer -strict $dout]} {
            error "reading '$dout' at $celsius C is not a count"
        }
        set error [expr {$dout / $lsbPerKelvin - $celsius}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Curvature constant K of DOUT = D + K D (D - 340) that best straightens
# readings {celsius D}, by least squares
proc model::curvature {readings} {
    variable lsbPerKelvin
    set numerator 0.0
    set denominator 0.0
    foreach reading $readings {
        lassign $reading celsius difference
        set bend [expr {$difference * ($difference - 85.0 * $lsbPerKelvin)}]
        set numerator [expr {$numerator + ($difference - $lsbPerKelvin * $celsius) * $bend}]
        set denominator [expr {$denominator + $bend * $bend}]
    }
    if {$denominator == 0.0} {
        error "no reading away from the trim points"
    }
    return [expr {-$numerator / $denominator}]
}

proc model::run {folder} {
    variable checkTemperatures
    set front [blocks::front $folder]
    set loop [blocks::loop $folder $front]
    set parameters [blocks::parameters $front $loop]
    set path [file join $folder model_parameters.txt]
    blocks::writeParameters $parameters $path

    set image [converter::build $folder]
    set table [trim::gainTable [file join $blocks::root model trim_gains_tt.txt]]
    set result [trim::run [list converter::reader $image $path $folder] $table]
    set code [dict get $result trim]
    set offset [dict get $result offset]

    set jobs {}
    foreach celsius $checkTemperatures {
        lappend jobs [list conversion $celsius $code $offset 1]
    }
    set outputs [converter::run $image $path $jobs $folder]
    set readings {}
    set index 0
    foreach celsius $checkTemperatures {
        lappend readings [list $celsius [dict get $outputs $index]]
        incr index
    }
    set worst [worstError $readings]

    set lines {}
    foreach reading $readings {
        lassign $reading celsius dout
        lappend lines [format "error_at_%s_c = %.3f" [string map {- m} $celsius] [expr {$dout / 4.0 - $celsius}]]
    }
    # The raw curvature, with the correction bypassed, for the constant in the logic
    if {[info exists ::env(THERMO_CURVATURE)]} {
        set jobs {}
        foreach celsius $checkTemperatures {
            lappend jobs [list conversion $celsius $code 0 4]
        }
        set outputs [converter::run $image $path $jobs $folder]
        set raw {}
        set index 0
        foreach celsius $checkTemperatures {
            set counts [dict get $outputs $index]
            lappend raw [list $celsius [expr {[tcl::mathop::+ {*}$counts] / double([llength $counts]) - $offset}]]
            incr index
        }
        set constant [curvature $raw]
        lappend lines [format "curvature_k = %.6e" $constant]
        lappend lines [format "curvature_numerator_shift20 = %d" [expr {round($constant * 2**20)}]]
    }

    lappend lines "trim_code = $code" "trim_offset = $offset"
    lappend lines [format "trimmed_slope = %.4f" [dict get $result slope]]
    lappend lines [format "trim_error_c = %.3f" [expr {abs($worst)}]]
    lappend lines [format "trim_error_signed_c = %.3f" $worst]
    lappend lines [format "resolution_c = %.4f" [expr {1.0 / [dict get $result slope]}]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main model {model::run [blocks::environment SIGNOFF_DIR]}
}
