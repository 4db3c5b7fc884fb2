# thermo_ctrl at 1 MHz

create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The chip's own registers on clk drive the inputs and take the outputs.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 200 -clock clk $data_inputs
set_output_delay 200 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.005 [all_outputs]

# Asynchronous inputs
# DIR comes from the integrator's latch and TRIM from fuses or a register on
# another clock. Only their paths into the first synchronizer stage are false,
# so any other use of these ports stays timed.
set dir_first [get_pins {dir_meta*/D}]
set trim_first [get_pins {trim_meta*/D}]
if {[llength $dir_first] != 1 || [llength $trim_first] != [llength [get_ports {trim[*]}]]} {
    error "thermo_ctrl.sdc: the first synchronizer stages of dir and trim are not found"
}
set_false_path -from [get_ports dir] -to $dir_first
set_false_path -from [get_ports {trim[*]}] -to $trim_first
