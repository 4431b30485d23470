# urow272__inv_4: four fingers of 0.65 nfet_01v8_lvt / 1.00 pfet_01v8.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__inv_4 6
sc_implants
lassign [sc_chain 6 {{4 0.65 1.00}}] xa xy
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 $xy 1.16 output signal
sc_end
