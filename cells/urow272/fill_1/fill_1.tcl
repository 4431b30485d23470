# urow272__fill_1: rails, wells and implants only (1 site(s)).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__fill_1 1
sc_implants
sc_rails 1 2 3 4
sc_end
