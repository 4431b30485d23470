# urow272__decap_8: the conb core with long gates (L = 1.0) as rail
# decoupling: nfet_01v8_lvt 0.65/1.0 and pfets 1.00/1.0.
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__decap_8 8
sc_implants
sc_tie 0.48 1.0 1.0 0.65 1.00
sc_rails 1 2 3 4
sc_end
