package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl flow_report.tcl]

namespace eval flowReportTest {
    variable cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases]
}

proc flowReportTest::corner {name} {
    variable cases
    flowReport::read [file join $cases flow_corner_$name.log]
}

proc flowReportTest::route {metrics report} {
    variable cases
    flowReport::routeViolations [file join $cases $metrics] [file join $cases $report]
}

test flow_report-setup-worst-last {the worst setup slack is taken when its path group comes second} -body {
    flowReport::slack [flowReportTest::corner good] setup
} -result 789.8384

test flow_report-hold-worst-first {the worst hold slack is taken when its path group comes first} -body {
    flowReport::slack [flowReportTest::corner good] hold
} -result 0.2500

test flow_report-violated {a violated path reads as negative slack} -body {
    flowReport::slack [flowReportTest::corner violated] setup
} -result -1.2500

test flow_report-garbled {a slack line without its state fails} -body {
    flowReport::slack [flowReportTest::corner garbled] setup
} -returnCodes error -match glob -result {unparsed slack line*}

test flow_report-short {a corner run that stopped before its end fails} -body {
    flowReport::slack [flowReportTest::corner short] setup
} -returnCodes error -result {the corner run stopped early}

test flow_report-missing {a missing corner run fails} -body {
    flowReportTest::corner absent
} -returnCodes error -match glob -result {no report *}

test flow_report-antenna {the net count of check_antennas is read} -body {
    flowReport::antennaViolations [flowReportTest::corner good]
} -result 3

test flow_report-antenna-missing {a run without the antenna count fails} -body {
    flowReport::antennaViolations [string map {{Found 3 net violations.} {}} [flowReportTest::corner good]]
} -returnCodes error -result {check_antennas printed no net count}

test flow_report-size {cells and die size are read} -body {
    flowReport::size [flowReportTest::corner good]
} -result {284 86.61 86.61}

test flow_report-route {the router's DRC count is read and matches its report} -body {
    flowReportTest::route flow_route_metrics.json flow_route_drc.rpt
} -result 2

test flow_report-route-mismatch {a DRC report that lists fewer violations than the count fails} -body {
    flowReportTest::route flow_route_metrics.json flow_route_drc_short.rpt
} -returnCodes error -result {the router counts 2 DRC violations and its report lists 1}

test flow_report-route-missing {missing router metrics fail} -body {
    flowReportTest::route absent.json flow_route_drc.rpt
} -returnCodes error -match glob -result {no report *absent.json}

test flow_report-route-no-count {router metrics without the DRC count fail} -body {
    flowReportTest::route ctrl_gates_tiny.json flow_route_drc.rpt
} -returnCodes error -result {the router's metrics hold no DRC count}

cleanupTests
