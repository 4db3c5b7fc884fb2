# Least-squares fits and table reading for the front-end benches

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval linefit {
    namespace export readTable rotationMean spans line polyfit nonlinearity tempco worst
}

# Numeric table from a wrdata file, every row exactly $columns numbers
proc linefit::readTable {path columns} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        lappend rows [wave::fields $path $number $line $columns]
    }
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# Rows of {x rotation y} to {xs means}, the mean over both rotation
# states at each x, in ascending x
proc linefit::rotationMean {rows} {
    foreach row $rows {
        lassign $row x rotation y
        if {$rotation != 0 && $rotation != 1} {
            error "rotation $rotation is neither 0 nor 1"
        }
        set rotation [expr {round($rotation)}]
        set key [format %.6g $x]
        if {[info exists value($key,$rotation)]} {
            error "x = $x appears twice in rotation $rotation"
        }
        set value($key,$rotation) $y
        set position($key) $x
    }
    set xs {}
    set means {}
    foreach key [lsort -real [array names position]] {
        foreach rotation {0 1} {
            if {![info exists value($key,$rotation)]} {
                error "x = $position($key) is missing in rotation $rotation"
            }
        }
        lappend xs $position($key)
        lappend means [expr {($value($key,0) + $value($key,1)) / 2.0}]
    }
    return [list $xs $means]
}

# Error unless xs run from low to high, both ends included, in at least
# $least points
proc linefit::spans {xs low high least} {
    if {[llength $xs] < $least} {
        error "[llength $xs] points, expected at least $least"
    }
    set sorted [lsort -real $xs]
    if {abs([lindex $sorted 0] - $low) > 1e-6 || abs([lindex $sorted end] - $high) > 1e-6} {
        error "points run from [lindex $sorted 0] to [lindex $sorted end], not $low to $high"
    }
}

# Straight line y = slope * x + intercept, returned as {slope intercept}
proc linefit::line {xs ys} {
    lassign [polyfit $xs $ys 1 0.0] intercept slope
    return [list $slope $intercept]
}

# Polynomial in (x - origin) by least squares, coefficients from order 0 up
proc linefit::polyfit {xs ys order origin} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "x and y differ in length ($count and [llength $ys])"
    }
    if {$count <= $order} {
        error "$count points can't fix a polynomial of order $order"
    }

    # Normal equations
    set size [expr {$order + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {double($x) - $origin}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($u, $row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y * pow($u, $row)}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {$matrix($best,$pivot) == 0.0} {
            error "the x values don't fix a polynomial of order $order"
        }
        if {$best != $pivot} {
            for {set column 0} {$column <= $size} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }

    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

# Largest deviation from the least-squares line, in units of x
proc linefit::nonlinearity {xs ys} {
    lassign [line $xs $ys] slope intercept
    if {$slope == 0.0} {
        error "flat line, so a deviation has no x equivalent"
    }
    set largest 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $largest} {
            set largest $deviation
        }
    }
    return [expr {$largest / abs($slope)}]
}

# First-order coefficient of R(T) = R0 * (1 + tc1 * (T - T0) + tc2 * (T - T0)^2)
proc linefit::tempco {temperatures values origin} {
    lassign [polyfit $temperatures $values 2 $origin] r0 r1 r2
    if {$r0 <= 0.0} {
        error "fitted value at $origin is $r0, not positive"
    }
    return [expr {$r1 / $r0}]
}

# The value of largest magnitude, keeping its sign
proc linefit::worst {values} {
    if {![llength $values]} {
        error "nothing to pick from"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}
