# urow272__tap_1: p+ tap to VGND, n+ tap (in nwell) to VPWR, one site.
# Ports (schematic order): VGND VNB VPB VPWR
sc_begin urow272__tap_1 1
sc_implants 1
# tap diffusion as wide as its contact; licon.7 gives 0.12 at the ends.
# nsd.10b/psd.10b: tap area >= 0.07011 um^2 -> 0.17 x 0.53
r psubdiff 0.145 0.33 0.315 0.85
r psubdiffcont 0.145 0.45 0.315 0.73
r locali 0.145 0 0.315 0.81
r nsubdiff 0.145 1.53 0.315 2.39
r nsubdiffcont 0.145 1.65 0.315 2.27
r locali 0.145 1.57 0.315 2.72
sc_rails 1 2 3 4
sc_end
