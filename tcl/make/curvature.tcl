# Curvature constant of the logic from the converter model at tt
#
# usage: tclsh tcl/make/curvature.tcl

set ::env(THERMO_CURVATURE) 1
set command {signoff sim signoff/thermo.toml model --corner tt --samples 0 --out build/curvature}
if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    puts stderr "curvature: the model run failed"
    exit 1
}
if {![regexp {curvature_k=([-+0-9.eE]+)} $output -> constant]
        || ![regexp {curvature_numerator_shift20=(-?\d+)} $output -> numerator]} {
    puts stderr $output
    puts stderr "curvature: the model run printed no constant"
    exit 1
}
puts "K = $constant, K_NUMERATOR = $numerator with K_SHIFT = 20"
