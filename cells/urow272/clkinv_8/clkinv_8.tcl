# urow272__clkinv_8: clock inverter, drive 8 (pfet on 12 fingers, nfet on 8).
# Stages (um, per finger): 12 x 1 P / 8 x 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__clkinv_8 14
sc_implants
lassign [sc_chain 14 {{12 0.65 1 8}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xo 1.16 output signal
sc_end
