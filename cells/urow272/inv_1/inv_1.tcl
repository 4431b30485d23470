# urow272__inv_1: one inverter, nfet_01v8_lvt 0.65/0.15, pfet_01v8 2 x 1.00/0.15.
# The second finger is pfet-only: pfet_01v8 has about a third of the lvt
# nfet's drive, so P/N 2.0/0.65 brings the rising edge close to the falling
# one (docs/retarget.md, mission target inv_1 <= 61 ps on urow333).
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__inv_1 4
sc_implants
lassign [sc_chain 4 {{2 0.65 1.00 1}}] xa xy
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xy 1.16 output signal
sc_end
