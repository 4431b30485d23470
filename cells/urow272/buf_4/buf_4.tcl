# urow272__buf_4: buffer, drive 4.
# Stages (um, per finger): 2 x 1 P / 0.42 N, then 4 x 1 P / 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_4 9
sc_implants
lassign [sc_chain 9 {{2 0.42 1} {4 0.65 1}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xo 1.16 output signal
sc_end
