# Tests of tcl/curvature.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl curvature.tcl]

proc writeText {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

set declared {module m #(
    parameter int WINDOW_CYCLES = 20000,
    parameter int K_NUMERATOR = -150,
    parameter int K_SHIFT = 20
) ();
endmodule
}

test curvature-constant {K_NUMERATOR and K_SHIFT are read from the parameter list} -body {
    set path [makeFile {} curvature_known.sv]
    writeText $path $declared
    curvature::constant $path
} -result {-150 20}

test curvature-constant-design {the design's own RTL declares both} -body {
    llength [curvature::constant [file join $root rtl thermo_ctrl.sv]]
} -result 2

test curvature-constant-missing {an RTL without K_SHIFT fails} -body {
    set path [makeFile {} curvature_missing.sv]
    writeText $path [string map {{parameter int K_SHIFT = 20} {}} $declared]
    curvature::constant $path
} -returnCodes error -match glob -result {*declares no single parameter K_SHIFT}

test curvature-constant-garbled {a value that is no integer fails} -body {
    set path [makeFile {} curvature_garbled.sv]
    writeText $path [string map {{= -150} {= -15O}} $declared]
    curvature::constant $path
} -returnCodes error -match glob -result {K_NUMERATOR in * is '-15O', not an integer}

# K = -150/2**20 unless named: D = 1000 has K*D*(D-340) = -94.41, D = -1000 has -191.69
test curvature-positive-d {D = 1000 rounds -94.41 + 1/2 down to -94} -body {
    curvature::reading 2000 1000 -150 20
} -result 906

test curvature-negative-d {D = -1000 rounds -191.69 + 1/2 down to -192} -body {
    curvature::reading 0 1000 -150 20
} -result -1192

test curvature-sign {the opposite K moves the reading the other way} -body {
    list [curvature::reading 2000 1000 150 20] [curvature::reading 0 1000 150 20]
} -result {1094 -808}

test curvature-half {an exact half rounds up for either sign (K = -1/2 and +1/2 at D = -1)} -body {
    list [curvature::reading 0 1 -1 1] [curvature::reading 0 1 1 1]
} -result {-171 170}

test curvature-trim-points {D = 0 and D = 340 read unchanged} -body {
    list [curvature::reading 1093 1093 -150 20] [curvature::reading 1433 1093 32768 1]
} -result {0 340}

test curvature-saturation {readings beyond 13 bits saturate at 4095 and -4096} -body {
    list [curvature::reading 4095 1 150 20] [curvature::reading 0 4095 -150 20]
} -result {4095 -4096}

test curvature-bypass {with OFFSET 0 the reading is the raw count} -body {
    curvature::reading 4095 0 -150 20
} -result 4095

test curvature-width {K = 2**15/2**40 at D = -4094 gives +1} -body {
    list [curvature::reading 0 4094 32768 40] [curvature::reading 0 4094 -32768 40]
} -result {-4093 -4095}

test curvature-range {a count above 4095 fails} -body {
    curvature::reading 4096 1 -150 20
} -returnCodes error -result {count '4096' is not an integer from 0 to 4095}

test curvature-not-number {a count that is no integer fails} -body {
    curvature::reading 12.5 1 -150 20
} -returnCodes error -result {count '12.5' is not an integer from 0 to 4095}

test curvature-count {the count comes back from its reading} -body {
    list [curvature::count 906 1000 -150 20 1990] [curvature::count -1192 1000 -150 20 10]
} -result {2000 0}

# With K = -1/2 and OFFSET 4095, every count up to 4072 (D = -23) saturates at -4096
test curvature-count-nearest {of several counts with one reading, the nearest wins in either order} -body {
    list [curvature::count -4096 4095 -1 1 0] [curvature::count -4096 4095 -1 1 4095]
} -result {0 4072}

test curvature-count-none {a reading that no count gives fails} -body {
    curvature::count 4000 1000 -150 20 2000
} -returnCodes error -result {no count gives DOUT 4000 with OFFSET 1000}

cleanupTests
