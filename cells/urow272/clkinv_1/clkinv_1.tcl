# urow272__clkinv_1: clock inverter, drive 1 (narrow nfet, two pfet fingers: balanced edges).
# Stages (um, per finger): 2 x 1 P / 1 x 0.42 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__clkinv_1 4
sc_implants
lassign [sc_chain 4 {{2 0.42 1 1}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xo 1.16 output signal
sc_end
