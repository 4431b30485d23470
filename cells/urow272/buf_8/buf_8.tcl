# urow272__buf_8: input inverter of 6 fingers, nfet_01v8_lvt on 4 of them
# (4 x 0.65) and pfet_01v8 on all 6 (6 x 1.00), then 8 x (0.65/1.00) output.
# The slow arc was A fall -> inner node rise -> X fall: the input stage's
# pfets charge the 8 output gates, so that stage gets twice the P of before
# and a third more N (docs/retarget.md, mission target buf_8 <= 62 ps).
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_8 17
sc_implants
lassign [sc_chain 17 {{6 0.65 1.00 4} {8 0.65 1.00}}] xa xx
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xx 1.16 output signal
sc_end
