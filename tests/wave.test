package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl wave.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

test wave-read-1 {columns by name} -body {
    set data [wave::read [file join $cases wave_triangle.txt] {v(dir)}]
    list [dict keys $data] [lindex [dict get $data v(dir)] 1]
} -result {{time v(dir) i(vdd)} 1.8}

test wave-read-2 {missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test wave-read-3 {garbled number fails} -body {
    wave::read [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test wave-read-6 {nan and inf from a failed run fail} -body {
    wave::read [makeFile " time  v(dir)\n 0.0  0.0\n 1.0e-6  -nan" wave_nan.txt]
} -cleanup {
    removeFile wave_nan.txt
} -returnCodes error -match glob -result {*'-nan' is not a number}

test wave-read-4 {short row fails} -body {
    wave::read [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*fields where 2 were expected}

test wave-read-5 {missing column fails} -body {
    wave::read [file join $cases wave_triangle.txt] {v(rot)}
} -returnCodes error -match glob -result {*has no column v(rot)}

test wave-cross-1 {rising and falling edges apart} -body {
    set data [wave::read [file join $cases wave_triangle.txt]]
    set times [dict get $data time]
    set values [dict get $data v(dir)]
    set rises [lmap t [wave::cross $times $values 0.9 rise] {format %.4g $t}]
    set falls [lmap t [wave::cross $times $values 0.9 fall] {format %.4g $t}]
    list $rises $falls [llength [wave::cross $times $values 0.9]]
} -result {{5e-07 2.5e-06} {1.5e-06 3.5e-06} 4}

test wave-cross-2 {crossing interpolated off the midpoint} -body {
    wave::cross {0 1 2} {0 1 0} 0.25 rise
} -result 0.25

test wave-cross-3 {unknown direction fails} -body {
    wave::cross {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test wave-mean-1 {mean of a triangle current over one period} -body {
    set data [wave::read [file join $cases wave_triangle.txt]]
    near [wave::mean [dict get $data time] [dict get $data i(vdd)] 0 2e-6] -2e-6
} -result 1

test wave-mean-2 {mean over a part period weights the interval} -body {
    near [wave::mean {0 1 2} {0 2 0} 0 1] 1.0
} -result 1

test wave-at-1 {outside the waveform fails} -body {
    wave::at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside the waveform}

cleanupTests
