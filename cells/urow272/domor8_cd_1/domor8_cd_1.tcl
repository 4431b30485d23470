# urow272__domor8_cd_1: domino OR8, conventional domino, no foot (dissertation Fig. 2.1a/4.3).
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MN0 0.45, MN1 0.45, MN2 0.45, MN3 0.45, MN4 0.45, MN5 0.45, MN6 0.45, MN7 0.45, MP2 0.7, MIP 0.64, MIN 0.42.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_cd_1 17 {pdn_nf 1 wpdn 0.45 wp 0.7 wk 0.42 inv_nf 1 winn 0.42 winp 0.64 left mp2}
