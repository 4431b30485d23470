# urow272__fill_1: met1 rails (no li1 rail: nothing there to reach), wells and implants only (1 site(s)).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__fill_1 1 0
sc_implants
sc_rails 1 2 3 4
sc_end
