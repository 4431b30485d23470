# urow272__decap_12: the conb core as rail decoupling in 12 sites: the
# nfet_01v8_lvt 0.65/0.5 and diode pfet 1.00/0.5 share a gate; two held-on
# pfet fingers 1.00/1.6 carry most of the area (the diode pfet is off: no charge).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__decap_12 12
sc_implants
sc_tie 0.48 0.5 1.6 0.65 1.00 2
sc_rails 1 2 3 4
sc_end
