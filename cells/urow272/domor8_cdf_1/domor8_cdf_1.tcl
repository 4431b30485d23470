# urow272__domor8_cdf_1: domino OR8, conventional domino with footer (evaluation) nfet MF (dissertation Fig. 2.1b/4.1).
# Sizes (um, L = 0.15): MP 0.42, MK1 0.42, MN0 0.65, MN1 0.65, MN2 0.65, MN3 0.65, MN4 0.65, MN5 0.65, MN6 0.65, MN7 0.65, MF 0.65, MIP 0.74, MIN 0.42.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_cdf_1 18 {pdn_nf 1 wpdn 0.65 footed 1 left footer wl 0.65 inv_nf 1 winn 0.42 winp 0.74}
