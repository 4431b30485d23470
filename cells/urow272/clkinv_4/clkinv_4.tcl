# urow272__clkinv_4: clock inverter, drive 4 (pfet on 6 fingers, nfet on 4).
# Stages (um, per finger): 6 x 1 P / 4 x 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__clkinv_4 8
sc_implants
lassign [sc_chain 8 {{6 0.65 1 4}}] xa xo
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xo 1.16 output signal
sc_end
