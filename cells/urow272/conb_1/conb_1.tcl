# urow272__conb_1: tie-high (HI) and tie-low (LO) from a cross-held pair,
# nfet_01v8_lvt 0.42/0.15 and pfet_01v8 0.64/0.15.
# Ports (schematic order): HI LO VGND VNB VPB VPWR
sc_begin urow272__conb_1 4
sc_implants
lassign [sc_tie 0.33 0.15 0.15 0.42 0.64] c0 c1 c2
sc_pin HI 1 $c1 2.10 output signal
sc_pin LO 2 $c1 0.50 output signal
sc_rails 3 4 5 6
sc_end
