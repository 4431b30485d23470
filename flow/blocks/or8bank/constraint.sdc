# The same SDC for the urow333 bank and the kit-hs comparison bank.
# Inputs arrive 0.8 ns after the clock edge: later than the clock reaches the
# input latches through the clock gate and its tree (so that they close before
# the next input changes), well before they open again (at 1.0 ns).
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.8 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.4 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
# Domino bank only: while its clock is low the gate is precharged and X stays
# low whatever the inputs do, so no input change reaches the output latch
# through A0..A7 before the next evaluate: no hold path through them.  (The
# precharge itself, CLK falling -> X falling, is checked against the output
# latch's hold.)
set domino_inputs [get_pins -quiet u_or*/A*]
if {[llength $domino_inputs]} {
  set_false_path -hold -through $domino_inputs
}
