# muxblock: one clock, 5 ns (200 MHz) at typ; inputs and outputs at 20% of the period
create_clock -name clk -period 5.0 [get_ports clk]
# iref and vsw are the STSCL bias cell's analog inputs: no delay, no driving cell
set digital_in [delete_from_list [all_inputs] [get_ports {clk iref vsw}]]
set_input_delay 1.0 -clock clk $digital_in
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 $digital_in
