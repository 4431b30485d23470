# urow272__buf_2: 0.42/1.00 input inverter, 2 x (0.65/1.00) output inverter.
# The input stage's pfet is a full finger (was 0.64): its rising edge charges
# both output gates and was the slow half of the A fall -> X fall arc.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_2 6
sc_implants
lassign [sc_chain 6 {{1 0.42 1.00} {2 0.65 1.00}}] xa xx
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xx 1.16 output signal
sc_end
