# urow272__buf_1: buffer, drive 1.
# Stages (um, per finger): 1 x 1 P / 0.42 N, then 1 x 1 P / 0.65 N.
# Written by char/chain/gen.py from char/chain/specs.json.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__buf_1 5
sc_implants
lassign [sc_chain 5 {{1 0.42 1} {1 0.65 1}}] xa xo
# X li1 along the mid track to 0.085 from the right edge: room for the pin to
# reach a track when the retargeter compacts the cell
r locali $xo $row(mid_li_y0) [expr {$cellw - 0.085}] $row(mid_li_y1)
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xo 1.16 output signal
sc_end
