# urow272__buf_8: 3 x (0.65/1.00) input inverter, 8 x (0.65/1.00) output.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_8 14
sc_implants
lassign [sc_chain 14 {{3 0.65 1.00} {8 0.65 1.00}}] xa xx
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xx 1.16 output signal
sc_end
