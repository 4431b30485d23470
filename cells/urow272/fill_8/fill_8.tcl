# urow272__fill_8: met1 rails (no li1 rail: nothing there to reach), wells and implants only (8 site(s)).
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__fill_8 8 0
# LEF class as the kit's fills: the placer and filler treat it as physical only
property LEFclass "CORE SPACER"
sc_implants
sc_rails 1 2 3 4
sc_end
