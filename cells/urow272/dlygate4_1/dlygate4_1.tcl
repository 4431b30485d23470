# urow272__dlygate4_1: delay buffer for hold fixing: two long-gate (L 0.55) inverters between a minimum input and an output inverter.
# Stages (um, per finger): 1 x 0.42 P / 0.42 N, then 1 x 0.42 P / 0.42 N (L 0.55), then 1 x 0.42 P / 0.42 N (L 0.55), then 1 x 1 P / 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__dlygate4_1 11
sc_implants
lassign [cx_chain 11 {{1 0.42 0.42 1 0.15} {1 0.42 0.42 1 0.55} {1 0.42 0.42 1 0.55} {1 0.65 1 1 0.15}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xo 1.16 output signal
sc_end
