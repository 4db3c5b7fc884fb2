# core_loop bench: phase margin of the core's loops at b and d
# Runs as a signoff command bench, once for each corner.

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set codes {0 76 127}
set rotations {0 1}
# drain, gate and probe net of each feedback device
set breaks {{b f2 gate_b} {d f4 gate_d}}
set sweep "ac dec 20 100 10meg"

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc readFile {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc writeFile {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
}

# Control lines: for each code and rotation, both injections at each break
proc controlLines {vdd} {
    set lines {.control "set wr_singlescale" "set wr_vecnames"}
    foreach code $::codes {
        lappend lines "alter vcode dc = $code"
        foreach rotation $::rotations {
            lappend lines "alter vrot dc = [expr {$rotation * $vdd}]"
            foreach loop {b d} {
                set driver [expr {$loop eq "b" ? "f2" : "f4"}]
                set name loop_${loop}_${code}_$rotation
                lappend lines "alter vinj_$loop acmag = 1" $::sweep \
                    "let tv = -v($driver) / v(gate_$loop)" "wrdata ${name}_v.txt tv" \
                    "alter vinj_$loop acmag = 0" "alter iinj_$loop acmag = 1" $::sweep \
                    "let ti = -(1 + i(vinj_$loop)) / i(vinj_$loop)" "wrdata ${name}_i.txt ti" \
                    "alter iinj_$loop acmag = 0"
            }
        }
    }
    lappend lines .endc .end
    return $lines
}

# Loop gain points of one case from its two tables
proc casePoints {folder name} {
    set voltage [phase::read_table [file join $folder ${name}_v.txt] 3]
    set current [phase::read_table [file join $folder ${name}_i.txt] 3]
    set frequencies [phase::column $voltage [lindex [dict get $voltage names] 0]]
    if {$frequencies ne [phase::column $current [lindex [dict get $current names] 0]]} {
        error "$name: the two injections were swept over different frequencies"
    }
    set table [dict create names {frequency tv tv ti ti} path $name rows {}]
    foreach f $frequencies tvr [phase::column $voltage tv 0] tvi [phase::column $voltage tv 1] \
            tir [phase::column $current ti 0] tii [phase::column $current ti 1] {
        dict lappend table rows [list $f $tvr $tvi $tir $tii]
    }
    return [phase::loop [dict create names {frequency loop loop} path $name \
        rows [loopgain::points $table]] loop]
}

# Figure lines from the tables of every case in folder: each case's margin
# and crossover, then the worst margin and the highest crossover.
proc figures {folder} {
    set lines {}
    set worst Inf
    set fastest 0.0
    foreach code $::codes {
        foreach rotation $::rotations {
            foreach loop {b d} {
                set name loop_${loop}_${code}_$rotation
                set result [phase::margin [casePoints $folder $name]]
                set margin [dict get $result margin]
                set crossover [dict get $result frequency]
                lappend lines [format "margin_%s_%s_%s_deg = %.2f" $loop $code $rotation $margin]
                lappend lines [format "crossover_%s_%s_%s_hz = %.4g" $loop $code $rotation $crossover]
                set worst [expr {min($worst, $margin)}]
                set fastest [expr {max($fastest, $crossover)}]
            }
        }
    }
    lappend lines [format "phase_margin_deg = %.2f" $worst]
    lappend lines [format "crossover_max_hz = %.4g" $fastest]
    return $lines
}

proc run {} {
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set netlist [readFile [environment SIGNOFF_NETLIST]]
    writeFile [file join $folder probed.spice] \
        [loopgain::probed $netlist thermo_core thermo_core_probed $::breaks]

    # The kit's models need ngspice's HSPICE mode
    writeFile [file join $folder .spiceinit] [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"} \n]

    set deck [list "* core_loop run" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include probed.spice" \
        ".include [file join $::root benches core_loop.sp]"]
    writeFile [file join $folder core_loop_run.sp] [join [concat $deck [controlLines $vdd]] \n]

    set log [file join $folder core_loop_run.log]
    if {[catch {exec ngspice -b core_loop_run.sp >& $log} message]} {
        error "ngspice failed ($message), see $log"
    }
    if {[regexp -line {^.*(Error|error:).*$} [readFile $log] line]} {
        error "ngspice reported: $line"
    }
    return [figures $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [pwd]
    post::main core_loop {cd [environment SIGNOFF_DIR]; run}
}
