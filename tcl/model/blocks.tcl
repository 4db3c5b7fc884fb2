# Block runs for the converter model, through the kit header and cell netlist
# that signoff gives a command bench

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable centre 76
    variable codes {0 76 127}
    variable frontTemperatures {-20 10 40 70 100}
    variable loopTemperatures {-20 40 100}
    # Fit origin, the middle of the range
    variable origin 40
    variable reference 100e-9
    # ROT exchanges of the front-end transient, as in benches/model_front.sp
    variable exchanges {20e-6 220e-6}
    variable exchangeEnd 420e-6
    variable loopStep 25n
    # The design's integrating capacitance and window, which bound a loop
    # run at three periods of its stand-in current
    variable capacitance 4.6e-12
    variable window 0.4
}

proc blocks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc blocks::writeFile {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
}

proc blocks::bits {code} {
    set result {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc blocks::codeLines {code} {
    set lines {}
    set bit 0
    foreach value [bits $code] {
        lappend lines "alter vt$bit dc = [expr {$value ? {$&vddc} : 0}]"
        incr bit
    }
    return $lines
}

# ROT states of the loop runs at a temperature: the second state only at the
# origin, because its comparators' offsets change sign and the delay that
# they add scales with the ramp
proc blocks::loopRotations {celsius} {
    variable origin
    return [expr {$celsius == $origin ? {0 1} : {0}}]
}

proc blocks::ngspice {folder deck} {
    # The kit's models need ngspice's HSPICE mode
    writeFile [file join $folder .spiceinit] [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"} \n]
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} {
        error "ngspice reported on $deck: $line"
    }
}

proc blocks::deckHead {title} {
    return [list "* $title" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]"]
}

# Front end at DC: code 76 over temperature in both ROT states, the two end
# codes at the fit origin, and two ROT exchanges at the corner's temperature
proc blocks::front {folder {exchange 1}} {
    variable root
    variable centre
    variable codes
    variable frontTemperatures
    variable origin
    variable exchangeEnd

    set columns {i(vmiout) difference i(vvint) i(vidle) i(vmcmph) i(vmcmpl) i(vmota) i(vmint) tap}
    set saved [join $columns]
    set first [lindex $frontTemperatures 0]
    set last [lindex $frontTemperatures end]
    set step [expr {[lindex $frontTemperatures 1] - $first}]
    set lines [list .control "set wr_singlescale" "set wr_vecnames"]
    foreach rotation {0 1} {
        lappend lines "alter vrot dc = [expr {$rotation ? {$&vddc} : 0}]"
        lappend lines {*}[codeLines $centre]
        lappend lines "dc temp $first $last $step" "let difference = v(vg2) - v(vg1)" \
            "let tap = v(t$centre) - v(vg1)" "wrdata front_${centre}_$rotation.txt $saved"
        foreach code $codes {
            if {$code == $centre} continue
            lappend lines {*}[codeLines $code]
            lappend lines "dc temp $origin [expr {$origin + 1}] 1" "let difference = v(vg2) - v(vg1)" \
                "let tap = v(t$centre) - v(vg1)" "wrdata front_${code}_$rotation.txt $saved"
        }
    }

    # Every tap at the fit origin, for the ladder's resistances
    set taps {}
    for {set code 0} {$code < 128} {incr code} {
        lappend lines "let tap$code = v(t$code) - v(vg1)"
        lappend taps tap$code
    }
    lappend lines "wrdata front_taps.txt [join $taps]"

    if {$exchange} {
        lappend lines "alter vrot dc = 0" {*}[codeLines $centre] \
            "option temp=[environment SIGNOFF_TEMP]" "tran 2u $exchangeEnd" \
            "wrdata front_exchange.txt i(vvint)"
    }
    lappend lines .endc .end

    set deck [concat [deckHead "model front-end run"] \
        [list ".include [file join $root benches model_front.sp]"] $lines]
    writeFile [file join $folder model_front.sp] [join $deck \n]
    ngspice $folder model_front.sp
    return [readFront $folder $columns $exchange]
}

proc blocks::readFront {folder columns exchange} {
    variable centre
    variable codes
    variable exchanges
    variable exchangeEnd

    set result [dict create]
    foreach rotation {0 1} {
        foreach code $codes {
            set data [wave::read [file join $folder front_${code}_$rotation.txt] [concat temp-sweep $columns]]
            dict set result sweep $code $rotation $data
        }
    }

    # The last wrdata of the DC runs holds every tap at the fit origin
    set data [wave::read [file join $folder front_taps.txt]]
    set index [lsearch -exact -real [wave::column $data temp-sweep] $blocks::origin]
    if {$index < 0} {
        error "no taps at the fit origin"
    }
    set resistances {}
    for {set code 0} {$code < 128} {incr code} {
        lappend resistances [lindex [wave::column $data tap$code] $index]
    }
    dict set result taps $resistances

    if {!$exchange} {
        return $result
    }
    set data [wave::read [file join $folder front_exchange.txt] {time i(vvint)}]
    set times [wave::column $data time]
    set currents [wave::column $data i(vvint)]
    if {[lindex $times end] < $exchangeEnd * 0.999} {
        error "the exchange transient stopped at [lindex $times end] s"
    }
    dict set result rotation [fit::rotationTimes $times $currents $exchanges $exchangeEnd]
    return $result
}

# Column of one front sweep at a temperature
proc blocks::frontValue {front code rotation column celsius} {
    set data [dict get $front sweep $code $rotation]
    set index [lsearch -exact -real [wave::column $data temp-sweep] $celsius]
    if {$index < 0} {
        error "no front-end point at $celsius C for code $code, ROT $rotation"
    }
    return [lindex [wave::column $data $column] $index]
}

# The loop on its stand-in current, at each loop temperature and ROT state
proc blocks::loop {folder front} {
    variable root
    variable centre
    variable loopTemperatures
    variable loopStep
    variable capacitance
    variable window

    set lines [list .control "set wr_singlescale" "set wr_vecnames" \
        "save v(vint) v(dir) v(vrefc) v(vl) v(period_done)" "stop when v(period_done) > 0.5"]
    foreach celsius $loopTemperatures {
        set bias [expr {-[frontValue $front $centre 0 i(vmcmph) $celsius]}]
        lappend lines "option temp=$celsius" "alter ibint dc = $bias" "alter ibota dc = $bias" \
            "alter ibcmph dc = $bias" "alter ibcmpl dc = $bias"
        foreach rotation [loopRotations $celsius] {
            set current [expr {-[frontValue $front $centre $rotation i(vmiout) $celsius]}]
            set limit [expr {2e-6 + 3.0 * 2.0 * $capacitance * $window / $current}]
            lappend lines "alter iin dc = $current" "alter vrot dc = [expr {$rotation ? {$&vddc} : 0}]" \
                "tran $loopStep $limit" "wrdata loop_${celsius}_$rotation.txt v(vint) v(dir) v(vrefc) v(vl)"
        }
    }
    lappend lines .endc .end
    set deck [concat [deckHead "model loop run"] [list ".csparam vddc={vdd}" \
        ".include [file join $root benches model_loop.sp]"] $lines]
    writeFile [file join $folder model_loop.sp] [join $deck \n]
    ngspice $folder model_loop.sp

    set level [expr {[environment SIGNOFF_VDD] / 2.0}]
    set result [dict create]
    foreach celsius $loopTemperatures {
        foreach rotation [loopRotations $celsius] {
            set data [wave::read [file join $folder loop_${celsius}_$rotation.txt] {time v(vint) v(dir) v(vrefc) v(vl)}]
            dict set result $celsius $rotation [fit::loop $data $level]
        }
    }
    return $result
}

# Model parameters from the two block runs
proc blocks::parameters {front loop} {
    variable centre
    variable codes
    variable frontTemperatures
    variable loopTemperatures
    variable origin
    variable reference

    set parameters [dict create value {} polynomial {} tap {}]
    dict set parameters value reference_current $reference
    dict set parameters value nominal_temperature $origin

    # Ladder: every tap at the origin, and R(T) of the centre tap
    set code 0
    foreach voltage [dict get $front taps] {
        dict set parameters tap $code [expr {$voltage / $reference}]
        incr code
    }
    set taps [wave::column [dict get $front sweep $centre 0] tap]
    set atOrigin [frontValue $front $centre 0 tap $origin]
    set ratios {}
    foreach voltage $taps {
        lappend ratios [expr {$voltage / $atOrigin}]
    }
    lassign [fit::polynomial $frontTemperatures $ratios $origin 2] unity first second
    dict set parameters value ladder_first $first
    dict set parameters value ladder_second $second

    # Core: n and the offset from three codes at the origin, I5 over temperature
    foreach rotation {0 1} {
        set points {}
        foreach code $codes {
            lappend points [list [frontValue $front $code $rotation difference $origin] \
                [expr {-[frontValue $front $code $rotation i(vmiout) $origin]}]]
        }
        set core [fit::core $points $origin]
        dict set parameters value slope_factor_$rotation [dict get $core factor]
        dict set parameters value offset_voltage_$rotation [dict get $core offset]
        set biases {}
        foreach celsius $frontTemperatures {
            lappend biases [fit::bias [frontValue $front $centre $rotation difference $celsius] \
                [expr {-[frontValue $front $centre $rotation i(vmiout) $celsius]}] $celsius \
                [dict get $core factor] [dict get $core offset]]
        }
        dict set parameters polynomial bias_current_$rotation [fit::polynomial $frontTemperatures $biases $origin]
    }

    # Integrator copies, as ratios to I_OUT
    set sources {}
    set sinks {}
    foreach celsius $frontTemperatures {
        set output [expr {-[frontValue $front $centre 0 i(vmiout) $celsius]}]
        lappend sources [expr {[frontValue $front $centre 0 i(vvint) $celsius] / $output}]
        lappend sinks [expr {-[frontValue $front $centre 0 i(vidle) $celsius] / $output}]
    }
    dict set parameters polynomial source_ratio [fit::polynomial $frontTemperatures $sources $origin]
    dict set parameters polynomial sink_ratio [fit::polynomial $frontTemperatures $sinks $origin]

    # Loop: capacitance from the rise rate, thresholds and the delays
    set capacitances {}
    set highs {}
    set lows {}
    set delays [dict create]
    dict for {celsius runs} $loop {
        dict for {rotation run} $runs {
            set source [frontValue $front $centre $rotation i(vvint) $celsius]
            set sink [expr {-[frontValue $front $centre $rotation i(vidle) $celsius]}]
            set capacitance [expr {$source / [dict get $run rise_rate]}]
            lappend capacitances $capacitance
            lappend highs [dict get $run high]
            lappend lows [dict get $run low]
            set window [expr {[dict get $run high] - [dict get $run low]}]
            set ramps [expr {$capacitance * $window * (1.0 / $source + 1.0 / $sink)}]
            # The delays, moved alike so that the run's own period comes back
            set high [dict get $run delay_high]
            set low [dict get $run delay_low]
            set upWeight [expr {1.0 + $source / $sink}]
            set downWeight [expr {1.0 + $sink / $source}]
            set dead [expr {[dict get $run period] - $ramps}]
            set shift [expr {($dead - $high * $upWeight - $low * $downWeight) / ($upWeight + $downWeight)}]
            dict set delays $celsius $rotation [list [expr {$high + $shift}] [expr {$low + $shift}]]
        }
    }

    # The second ROT state away from the origin: its difference from the
    # first at the origin, scaled by each ramp's rate
    lassign [dict get $delays $origin 0] highOrigin lowOrigin
    lassign [dict get $delays $origin 1] highOther lowOther
    set riseOrigin [dict get $loop $origin 0 rise_rate]
    set fallOrigin [dict get $loop $origin 0 fall_rate]
    foreach celsius $loopTemperatures {
        if {[dict exists $delays $celsius 1]} continue
        lassign [dict get $delays $celsius 0] high low
        set rise [dict get $loop $celsius 0 rise_rate]
        set fall [dict get $loop $celsius 0 fall_rate]
        dict set delays $celsius 1 [list \
            [expr {$high + ($highOther - $highOrigin) * $riseOrigin / $rise}] \
            [expr {$low + ($lowOther - $lowOrigin) * $fallOrigin / $fall}]]
    }
    foreach rotation {0 1} {
        set delaysHigh {}
        set delaysLow {}
        foreach celsius $loopTemperatures {
            lassign [dict get $delays $celsius $rotation] high low
            lappend delaysHigh $high
            lappend delaysLow $low
        }
        dict set parameters polynomial delay_high_$rotation [fit::polynomial $loopTemperatures $delaysHigh $origin 2]
        dict set parameters polynomial delay_low_$rotation [fit::polynomial $loopTemperatures $delaysLow $origin 2]
    }
    dict set parameters value capacitance [mean $capacitances]
    dict set parameters value threshold_high [mean $highs]
    dict set parameters value threshold_low [mean $lows]

    # Without the exchange run, as for a frequency in one ROT state
    lassign {0.0 0.0} toOne toZero
    if {[dict exists $front rotation]} {
        lassign [dict get $front rotation] toOne toZero
    }
    dict set parameters value rotation_time_1 $toOne
    dict set parameters value rotation_time_0 $toZero
    return $parameters
}

proc blocks::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc blocks::writeParameters {parameters path} {
    set lines {}
    dict for {name value} [dict get $parameters value] {
        lappend lines [format "value %s %.10g" $name $value]
    }
    dict for {name coefficients} [dict get $parameters polynomial] {
        lappend lines [format "polynomial %s %.10g %.10g %.10g %.10g" $name {*}$coefficients]
    }
    dict for {code resistance} [dict get $parameters tap] {
        lappend lines [format "tap %d %.10g" $code $resistance]
    }
    writeFile $path [join $lines \n]
}
