# thermo_ctrl through the stock OpenROAD flow, and its sign-off figures
#
# usage: tclsh tcl/make/flow.tcl build|figures

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl flow_report.tcl]

set work [file join $root build flow]
set results [file join $work results sky130hd thermo_ctrl base]
set logs [file join $work logs sky130hd thermo_ctrl base]
set reports [file join $work reports sky130hd thermo_ctrl base]

# The corners' Liberty, as in flow/config.mk. The kit has none at our supply
# limits or at -20 C, so slow is ss at 1.60 V and -40 C (pessimistic for setup
# against 1.62 V) and fast is ff at 1.95 V and -40 C (slightly optimistic for
# hold against 1.98 V).
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $liberty sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs a command with its output in a log, and shows the log's end if it fails
proc logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set stream [open $log]
        set lines [split [string trimright [read $stream]] \n]
        close $stream
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "[lindex $args 0] failed, see $log"
    }
}

proc build {} {
    global root work results
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the flow's folder"
    }

    # Every build starts afresh, because the flow does not track its configuration
    file delete -force $work
    file mkdir $work
    set started [clock seconds]
    logged [file join $work make.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work PROJECT_ROOT=$root NUM_CORES=2 finish
    foreach name {6_final.odb 6_final.spef 6_final.sdc 6_final.v} {
        if {![file exists [file join $results $name]]} {
            fail "the flow left no $name"
        }
    }
    puts "flow: finished in [expr {[clock seconds] - $started}] s"
}

proc figures {} {
    global root work results logs reports corners

    # Built by make, so that a flow from make all does not run again
    file mkdir $work
    logged [file join $work figures_make.log] make -C $root --no-print-directory flow

    set routing [flowReport::routeViolations [file join $logs 5_2_route.json] \
        [file join $reports 5_route_drc.rpt]]
    set values {}
    foreach corner {slow fast} {
        set log [file join $work sta_$corner.log]
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_LIBERTY) [dict get $corners $corner]
        set ::env(FLOW_RESULTS) $results
        logged $log openroad -no_init -no_splash -exit [file join $root tcl make flow_corner.tcl]
        set text [flowReport::read $log]
        dict set values ${corner}_setup_ns [flowReport::slack $text setup]
        dict set values ${corner}_hold_ns [flowReport::slack $text hold]
        if {$corner eq "slow"} {
            set antenna [flowReport::antennaViolations $text]
            set size [flowReport::size $text]
        }
    }

    puts "flow: [lindex $size 0] cells, die [lindex $size 1] x [lindex $size 2] um"
    puts "violations = [expr {$routing + $antenna}]"
    foreach name {slow_setup_ns slow_hold_ns fast_setup_ns fast_hold_ns} {
        puts "$name = [dict get $values $name]"
    }
}

switch -- [lindex $argv 0] {
    build { build }
    figures {
        if {[catch figures message]} {
            fail $message
        }
    }
    default { fail "usage: flow.tcl build|figures" }
}
