#!/usr/bin/env tclsh
# Runs every tests/*.test and ends with "N passed, N failed"

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set total(passed) 0
set total(failed) 0
set failedNames {}

# Count each test as it runs, because tcltest clears its tally after every file.
rename ::tcltest::test ::tcltest::TestOne
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set passedBefore $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::TestOne $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
        incr ::total(failed)
    } elseif {$::tcltest::numTests(Passed) > $passedBefore} {
        incr ::total(passed)
    }
}
namespace eval ::tcltest {namespace export test}

# Scratch files of the tests stay out of the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] diorite-tests-[pid]]
file mkdir $scratch
::tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# Each file is sourced here rather than by runAllTests, which prints a file
# that fails to load and goes on as if it had passed. A file that stops
# early or runs no test at all fails the run.
set brokenFiles {}
foreach file [lsort [::tcltest::GetMatchingFiles]] {
    set name [file tail $file]
    puts $name
    set counted [expr {$total(passed) + $total(failed)}]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "$name failed to load: $message"
        lappend brokenFiles $name
    } elseif {$total(passed) + $total(failed) == $counted} {
        puts "$name ran no test"
        lappend brokenFiles $name
    }
}

# Known misses stay listed in tests/misses with their reason, and don't fail the run.
set listed {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set stream [open $missFile]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set listed [lindex $line 0] [lrange $line 1 end]
    }
    close $stream
}
set unlisted {}
foreach name $failedNames {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name: [dict get $listed $name]"
    } else {
        lappend unlisted $name
    }
}
if {[llength $unlisted]} {
    puts "unlisted failures: [join $unlisted {, }]"
}
if {[llength $brokenFiles]} {
    puts "test files that did not run: [join $brokenFiles {, }]"
}
file delete -force $scratch
puts "$total(passed) passed, $total(failed) failed"
exit [expr {[llength $unlisted] > 0 || [llength $brokenFiles] > 0 || $total(passed) + $total(failed) == 0}]
