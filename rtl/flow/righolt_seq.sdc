# CLKQ at the fast range's 10 MHz; the slow range's 2 MHz is easier
create_clock -name clkq -period 100 [get_ports clkq]
set_clock_uncertainty 0.2 [get_clocks clkq]

# inputs from the chip's logic, outputs to the switch gates and the converter
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_transition 0.5 [all_inputs]
set_load 0.1 [get_ports {fgrst outsel insel}]
set_load 0.05 [get_ports ready]

# pd and fast are asynchronous to clkq. Both are resynchronised inside
# (pd's release by release_sync, fast by fast_sync), so their paths into the
# registers and pd's reset arcs are false paths. fast also reaches ready
# through gates, which drops ready at once, and that path keeps its budget.
set_input_delay -max 20 -clock clkq [get_ports {pd fast}]
set_input_delay -min 0 -clock clkq [get_ports {pd fast}]
set_false_path -from [get_ports pd]
set_false_path -from [get_ports fast] -to [all_registers]

set_output_delay -max 20 -clock clkq [all_outputs]
set_output_delay -min 0 -clock clkq [all_outputs]
