# urow272__decap_8: the conb core with long gates as rail decoupling: the
# nfet_01v8_lvt 0.65/0.5 and diode pfet 1.00/0.5 share a gate; the held-on
# pfet 1.00/1.5 carries most of the area (the diode pfet is off: no charge).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__decap_8 8
sc_implants
sc_tie 0.48 0.5 1.5 0.65 1.00
sc_rails 1 2 3 4
sc_end
