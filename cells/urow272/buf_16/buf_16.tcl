# urow272__buf_16: buffer, drive 16.
# Stages (um, per finger): 7 x 1 P / 5 x 0.65 N, then 16 x 1 P / 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_16 26
sc_implants
lassign [sc_chain 26 {{7 0.65 1 5} {16 0.65 1}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xo 1.16 output signal
sc_end
