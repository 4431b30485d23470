# urow272__domor8_k3_1: domino OR8, A. Kumar et al. (dissertation Fig. 2.9/4.9): diode Mn1 (MDN1 here) in series with the PDN, Mn2 (MDN2 here, gate X) foot to VGND, keepers MK1 (X), MK2 and MK3 (VGND) in series.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MK2 0.42, MK3 0.42, MN0 0.65, MN1 0.65, MN2 0.65, MN3 0.65, MN4 0.65, MN5 0.65, MN6 0.65, MN7 0.65, MIP 2.55, MIN 0.42, MDN1 13, MDN2 0.65.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_k3_1 42 {pdn_nf 1 wpdn 0.65 footed 1 keepers 3 wp 0.7 wk 0.42 inv_nf 3 inv_nn 1 winn 0.42 winp 0.85 fblock {0.65 {G F G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG} {x f f f f f f f f f f f f f f f f f f f f}}}
