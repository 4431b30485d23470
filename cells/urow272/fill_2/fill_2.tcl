# urow272__fill_2: met1 rails (no li1 rail: nothing there to reach), wells and implants only (2 site(s)).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__fill_2 2 0
sc_implants
sc_rails 1 2 3 4
sc_end
