# Tests of tests/all.tcl on small test folders of its own

package require tcltest 2.5
namespace import ::tcltest::*

set runner [file join [file dirname [file normalize [info script]]] all.tcl]

# Runs all.tcl on a folder holding the given test files. Returns the exit
# status and the last line.
proc runAll {name files} {
    set folder [makeDirectory $name]
    foreach {file body} $files {
        set stream [open [file join $folder $file] w]
        puts $stream "package require tcltest 2.5\nnamespace import ::tcltest::*\n$body\ncleanupTests"
        close $stream
    }
    set status [catch {exec [info nameofexecutable] $::runner -testdir $folder 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] $output]
}

test all-1 {passing files pass, and every test is counted} -body {
    lrange [runAll all_pass {
        a.test {test a-1 {} -body {expr 1} -result 1
                test a-2 {} -body {expr 2} -result 2}
        b.test {test b-1 {} -body {expr 3} -result 3}
    }] 0 1
} -result {0 {3 passed, 0 failed}}

test all-2 {a file that stops while loading fails the run} -body {
    lassign [runAll all_broken {
        a.test {test a-1 {} -body {expr 1} -result 1}
        b.test {test b-1 {} -body {expr 1} -result 1
                source /no/such/file.tcl}
    }] status last output
    list $status $last [string match {*test files that did not run: b.test*} $output]
} -result {1 {2 passed, 0 failed} 1}

test all-3 {a file that runs no test fails the run} -body {
    lassign [runAll all_empty {
        a.test {test a-1 {} -body {expr 1} -result 1}
        b.test {set nothing 0}
    }] status last output
    list $status [string match {*b.test ran no test*} $output]
} -result {1 1}

test all-4 {a failing test fails the run} -body {
    lrange [runAll all_fail {
        a.test {test a-1 {} -body {expr 1} -result 2}
    }] 0 1
} -result {1 {0 passed, 1 failed}}

cleanupTests
