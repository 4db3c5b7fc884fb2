# agree bench: the converter model against the transistors on pulse frequency
# Runs as a signoff command bench, once for each corner and temperature.

source [file join [file dirname [file normalize [info script]]] model blocks.tcl]
source [file join [file dirname [file normalize [info script]]] model converter.tcl]
source [file join [file dirname [file normalize [info script]]] conversion.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval agree {
    variable periods 20
}

# Frequency of one whole DIR period after the first edge, as the spread bench reads it
proc agree::transistorFrequency {path level} {
    set data [wave::read $path {time v(dir)}]
    set edges [wave::cross [wave::column $data time] [wave::column $data v(dir)] $level both]
    conversion::checkSpacing $edges 1e-6
    return [conversion::wholePeriods $edges 0 1]
}

proc agree::errorPercent {model transistors} {
    if {$transistors <= 0.0 || $model <= 0.0} {
        error "frequencies must be positive ($model, $transistors)"
    }
    return [expr {100.0 * ($model / $transistors - 1.0)}]
}

proc agree::run {folder} {
    variable periods
    set celsius [blocks::environment SIGNOFF_TEMP]
    set level [expr {[blocks::environment SIGNOFF_VDD] / 2.0}]

    # Model
    if {[info exists ::env(SIGNOFF_STEP)]} {
        set blocks::loopStep $::env(SIGNOFF_STEP)
    }
    set front [blocks::front $folder 0]
    set loop [blocks::loop $folder $front]
    set path [file join $folder model_parameters.txt]
    blocks::writeParameters [blocks::parameters $front $loop] $path
    set image [converter::build $folder]
    set outputs [converter::run $image $path [list [list frequency $celsius $blocks::centre 0 $periods]] $folder]
    set model [dict get $outputs 0]

    # Transistors. A step given as SIGNOFF_STEP (signoff sim --at step=...)
    # replaces the deck's, for the step-halving record.
    set bench [file join $blocks::root benches agree.sp]
    if {[info exists ::env(SIGNOFF_STEP)]} {
        set stream [open $bench]
        set text [read $stream]
        close $stream
        if {![regsub -line {^\.param step=\S+$} $text ".param step=$::env(SIGNOFF_STEP)" text]} {
            error "no step parameter in $bench"
        }
        set text [string map [list "../spice/" "[file join $blocks::root spice]/" "lib/" "[file join $blocks::root benches lib]/"] $text]
        set bench [file join $folder agree_step.sp]
        blocks::writeFile $bench $text
    }
    set deck [concat [blocks::deckHead "agree run"] [list ".include $bench"]]
    blocks::writeFile [file join $folder agree_run.sp] [join $deck \n]
    blocks::ngspice $folder agree_run.sp
    set transistors [transistorFrequency [file join $folder agree_0.txt] $level]

    return [list \
        [format "model_freq_hz = %.2f" $model] \
        [format "transistor_freq_hz = %.2f" $transistors] \
        [format "freq_error_pct = %.4f" [errorPercent $model $transistors]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::main agree {agree::run [blocks::environment SIGNOFF_DIR]}
}
