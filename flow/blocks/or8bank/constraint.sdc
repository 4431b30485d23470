# The same SDC for the urow333 bank and the kit-hs comparison bank.
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.4 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.4 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
