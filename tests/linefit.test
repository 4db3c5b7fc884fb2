# Least-squares fits and table reading

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl linefit.tcl]

proc writeFile {text} {
    set path [makeFile $text linefit_input.txt]
    return $path
}

# Tables

test linefit-table-good {four columns read back as numbers} -body {
    linefit::readTable [writeFile "1 2 3 4\n5 6 7 8.5e-9\n"] 4
} -result {{1 2 3 4} {5 6 7 8.5e-9}}

test linefit-table-missing {a missing file is an error} -body {
    linefit::readTable [file join [temporaryDirectory] no_such_file.txt] 4
} -returnCodes error -match glob -result {no data file *}

test linefit-table-empty {an empty file is an error} -body {
    linefit::readTable [writeFile "\n\n"] 4
} -returnCodes error -match glob -result {* holds no data}

test linefit-table-short-row {a row with a column missing is an error} -body {
    linefit::readTable [writeFile "1 2 3 4\n5 6 7\n"] 4
} -returnCodes error -match glob -result {*line 2: 3 fields where 4 were expected}

test linefit-table-garbled {a field that is not a number is an error} -body {
    linefit::readTable [writeFile "1 2 3 4\n5 6 x7 8\n"] 4
} -returnCodes error -match glob -result {*'x7' is not a number}

test linefit-table-nan {nan from a failed simulation is an error} -body {
    linefit::readTable [writeFile "1 2 nan 4\n"] 4
} -returnCodes error -match glob -result {*'nan' is not a number}

# Straight line

test linefit-line-rising {y = 3x + 2} -body {
    lassign [linefit::line {0 1 2 3 4} {2 5 8 11 14}] slope intercept
    list [format %.9f $slope] [format %.9f $intercept]
} -result {3.000000000 2.000000000}

test linefit-line-falling {y = -3x + 2 keeps its sign} -body {
    lassign [linefit::line {0 1 2 3 4} {2 -1 -4 -7 -10}] slope intercept
    list [format %.9f $slope] [format %.9f $intercept]
} -result {-3.000000000 2.000000000}

test linefit-line-one-point {one point fixes no line} -body {
    linefit::line {1} {2}
} -returnCodes error -match glob -result {*can't fix*}

test linefit-line-lengths {x and y of different lengths} -body {
    linefit::line {1 2 3} {2 3}
} -returnCodes error -match glob -result {x and y differ*}

test linefit-line-same-x {every x equal} -body {
    linefit::line {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*don't fix*}

# Nonlinearity, y = x^2 on 0..4: line 4x - 2, residuals 2 -1 -2 -1 2

test linefit-nonlinearity-parabola {largest residual over the slope} -body {
    format %.9f [linefit::nonlinearity {0 1 2 3 4} {0 1 4 9 16}]
} -result 0.500000000

test linefit-nonlinearity-negative {a falling curve gives the same magnitude} -body {
    format %.9f [linefit::nonlinearity {0 1 2 3 4} {0 -1 -4 -9 -16}]
} -result 0.500000000

test linefit-nonlinearity-scaled {doubling y leaves the answer in x units} -body {
    format %.9f [linefit::nonlinearity {0 1 2 3 4} {0 2 8 18 32}]
} -result 0.500000000

test linefit-nonlinearity-end {one bent end point, found at either end} -body {
    list [format %.6f [linefit::nonlinearity {0 1 2 3 4} {0 1 2 3 6}]] \
        [format %.6f [linefit::nonlinearity {0 1 2 3 4} {-2 1 2 3 4}]]
} -result {0.571429 0.571429}

test linefit-nonlinearity-straight {a straight line has none} -body {
    format %.9f [linefit::nonlinearity {-20 40 100} {1 4 7}]
} -result 0.000000000

test linefit-nonlinearity-flat {a flat line has no x equivalent} -body {
    linefit::nonlinearity {1 2 3} {5 5 5}
} -returnCodes error -match glob -result {flat line*}

# Temperature coefficient

proc resistances {tc1 tc2} {
    set temperatures {}
    set values {}
    for {set t -20} {$t <= 100} {incr t 5} {
        lappend temperatures $t
        lappend values [expr {1e5 * (1 + $tc1 * ($t - 27) + $tc2 * ($t - 27) ** 2)}]
    }
    return [list $temperatures $values]
}

test linefit-tempco-positive {tc1 of 200 ppm/K beside a tc2 of 1 ppm/K^2} -body {
    lassign [resistances 200e-6 1e-6] temperatures values
    format %.4f [expr {1e6 * [linefit::tempco $temperatures $values 27.0]}]
} -result 200.0000

test linefit-tempco-negative {tc1 of -300 ppm/K keeps its sign} -body {
    lassign [resistances -300e-6 1e-6] temperatures values
    format %.4f [expr {1e6 * [linefit::tempco $temperatures $values 27.0]}]
} -result -300.0000

test linefit-tempco-origin {the coefficient is taken at the origin given} -body {
    lassign [resistances 200e-6 1e-6] temperatures values
    format %.4f [expr {1e6 * [linefit::tempco $temperatures $values 30.0]}]
} -result 205.8746

# Worst of several

test linefit-worst-negative-first {the largest magnitude wins with its sign} -body {
    linefit::worst {-150 120 90}
} -result -150

test linefit-worst-negative-later {the same values in another order} -body {
    linefit::worst {90 120 -150}
} -result -150

test linefit-worst-positive {a positive worst, both orders} -body {
    list [linefit::worst {150 -120}] [linefit::worst {-120 150}]
} -result {150 150}

test linefit-worst-empty {nothing to pick from} -body {
    linefit::worst {}
} -returnCodes error -result {nothing to pick from}

# Rotation mean

test linefit-rotation-mean {means in ascending x, rows in any order} -body {
    linefit::rotationMean {{10 1 3.0} {-20 0 1.0} {10 0 5.0} {-20 1 3.0}}
} -result {{-20 10} {2.0 4.0}}

test linefit-rotation-negative-zero {a rotation printed as -0 is state 0} -body {
    linefit::rotationMean {{5 -0.0000000000e+00 2.0} {5 1.0 4.0}}
} -result {5 3.0}

test linefit-rotation-missing {a point without its partner state} -body {
    linefit::rotationMean {{10 0 1.0} {10 1 2.0} {15 0 3.0}}
} -returnCodes error -match glob -result {x = 15 is missing in rotation 1}

test linefit-rotation-twice {a point given twice in one state} -body {
    linefit::rotationMean {{10 0 1.0} {10 0 2.0} {10 1 3.0}}
} -returnCodes error -match glob -result {x = 10 appears twice*}

test linefit-rotation-state {a state other than 0 or 1} -body {
    linefit::rotationMean {{10 2 1.0}}
} -returnCodes error -match glob -result {rotation 2 is neither*}

# Span

test linefit-spans-good {a sweep from -20 to 100} -body {
    linefit::spans {-20 40 100} -20 100 3
} -result {}

test linefit-spans-cut {a sweep that stops at 95} -body {
    linefit::spans {-20 40 95} -20 100 3
} -returnCodes error -match glob -result {points run from -20 to 95*}

test linefit-spans-few {too few points} -body {
    linefit::spans {-20 100} -20 100 3
} -returnCodes error -result {2 points, expected at least 3}

cleanupTests
