# urow272__domor8_k3_1: domino OR8, A. Kumar et al. (dissertation Fig. 2.9/4.9): diode Mn1 (MDN1 here) in series with the PDN, Mn2 (MDN2 here, gate X) foot to VGND, keepers MK1 (X), MK2 and MK3 (VGND) in series.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MK2 0.42, MK3 0.42, MN0 1.3, MN1 1.3, MN2 1.3, MN3 1.3, MN4 1.3, MN5 1.3, MN6 1.3, MN7 1.3, MIP 4, MIN 1.68, MDN1 5.2, MDN2 0.65.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_k3_1 44 {pdn_nf 2 wpdn 0.65 footed 1 keepers 3 wp 0.7 wk 0.42 inv_nf 4 winn 0.42 winp 1.0 fblock {0.65 {G F G FG G FG G FG G FG} {x f f f f f f f f}}}
