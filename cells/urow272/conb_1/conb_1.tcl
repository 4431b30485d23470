# urow272__conb_1: tie-high (HI) and tie-low (LO): diode pfet 1.00/0.15
# holds n2, nfet_01v8_lvt 0.65/0.15 holds LO, pfet_01v8 2 x 1.00/0.15 holds HI.
# Ports (schematic order): HI LO VGND VNB VPB VPWR
sc_begin urow272__conb_1 5
sc_implants
lassign [sc_tie 0.33 0.15 0.15 0.65 1.00 2] c0 c1 c2
sc_pin HI 1 $c2 2.10 output signal
sc_pin LO 2 $c1 0.50 output signal
sc_rails 3 4 5 6
sc_end
