# One timing corner of the routed thermo_ctrl, for tcl/make/flow.tcl
#
# usage: FLOW_CORNER=slow FLOW_LIBERTY=LIB FLOW_RESULTS=DIR openroad -exit tcl/make/flow_corner.tcl

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

define_corners $corner
read_liberty -corner $corner $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner $corner $results/6_final.spef
set_propagated_clock [all_clocks]

# Size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
        incr cells
    }
}
puts "section size"
puts "cells $cells"
puts "die_um [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]"

# Slack, worst path of each path group
puts "section setup"
report_checks -path_delay max -corner $corner -group_path_count 1 -digits 4
puts "section hold"
report_checks -path_delay min -corner $corner -group_path_count 1 -digits 4

puts "section antenna"
check_antennas
puts "section end"
