# urow272__decap_4: the conb core as rail decoupling in 4 sites: the
# nfet_01v8_lvt 0.65/0.15 and diode pfet 1.00/0.15 share a gate; the held-on
# pfet 1.00/0.45 carries most of the area (the diode pfet is off: no charge).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__decap_4 4
sc_implants
sc_tie 0.33 0.15 0.45 0.65 1.00
sc_rails 1 2 3 4
sc_end
