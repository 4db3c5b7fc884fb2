# Figures from the stock flow's reports and from tcl/make/flow_corner.tcl

namespace eval flowReport {}

proc flowReport::read {path} {
    if {[catch {open $path} stream]} {
        error "no report $path"
    }
    set text [::read $stream]
    close $stream
    return $text
}

# Lines of one section of the corner run's output
proc flowReport::section {text name} {
    if {![regexp -line {^section end$} $text]} {
        error "the corner run stopped early"
    }
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^section (\w+)$} $line -> current]} {
            set inside [expr {$current eq $name}]
            incr found $inside
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "the corner run has $found sections $name"
    }
    return $lines
}

# Worst slack in ns over the path groups that report_checks printed
proc flowReport::slack {text name} {
    set worst ""
    foreach line [flowReport::section $text $name] {
        if {![string match -nocase *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "unparsed slack line: [string trim $line]"
        }
        if {($value < 0) != ($state eq "VIOLATED")} {
            error "slack $value is marked $state"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no $name slack in the corner run"
    }
    return $worst
}

# Nets with an antenna violation, from check_antennas
proc flowReport::antennaViolations {text} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} \
        [join [flowReport::section $text antenna] \n]]
    if {[llength $counts] != 2} {
        error "check_antennas printed no net count"
    }
    return [lindex $counts 1]
}

# Instances other than fill and tap cells, and the die's width and height in um
proc flowReport::size {text} {
    set lines [join [flowReport::section $text size] \n]
    if {![regexp -line {^cells (\d+)$} $lines -> cells]
        || ![regexp -line {^die_um (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)$} $lines -> width height]} {
        error "the corner run printed no size"
    }
    return [list $cells [format %.2f $width] [format %.2f $height]]
}

# Detailed-route DRC count, from the router's metrics, checked against its report
proc flowReport::routeViolations {metricsPath reportPath} {
    package require json
    set text [flowReport::read $metricsPath]
    if {[catch {json::json2dict $text} metrics]} {
        error "the router's metrics $metricsPath are not JSON"
    }
    if {![dict exists $metrics detailedroute__route__drc_errors]} {
        error "the router's metrics hold no DRC count"
    }
    set count [dict get $metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "the router's DRC count reads $count"
    }
    set listed [regexp -all -line {^violation type:} [flowReport::read $reportPath]]
    if {$listed != $count} {
        error "the router counts $count DRC violations and its report lists $listed"
    }
    return $count
}
