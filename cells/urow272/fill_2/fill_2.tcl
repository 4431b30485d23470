# urow272__fill_2: rails, wells and implants only (2 site(s)).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__fill_2 2
sc_implants
sc_rails 1 2 3 4
sc_end
