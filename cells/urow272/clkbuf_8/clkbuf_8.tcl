# urow272__clkbuf_8: clock buffer, drive 8.
# Stages (um, per finger): 2 x 1 P / 0.65 N, then 8 x 1 P / 0.42 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__clkbuf_8 13
sc_implants
lassign [sc_chain 13 {{2 0.65 1} {8 0.42 1}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xo 1.16 output signal
sc_end
