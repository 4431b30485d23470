# urow272__inv_8: inverter, drive 8.
# Stages (um, per finger): 8 x 1 P / 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__inv_8 10
sc_implants
lassign [sc_chain 10 {{8 0.65 1}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xo 1.16 output signal
sc_end
