# urow272__domor8_sk2_1: domino OR8, proposed design (dissertation Fig. 3.2/4.11): series keepers MK1 (X) and MK2 (VGND), diode Md1, mirror Mm1, M1 (CLKB), M2 (X), clock inverter.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MK2 0.42, MN0 0.84, MN1 0.84, MN2 0.84, MN3 0.84, MN4 0.84, MN5 0.84, MN6 0.84, MN7 0.84, MCP 0.7, MCN 0.42, MIP 4, MIN 1.68, MD1 0.42, MM1 3.36, M1 0.42, M2 0.42.
# Mirror ratio M = (W/L)MM1 / (W/L)MD1 = 8.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_sk2_1 46 {pdn_nf 2 wpdn 0.42 footed 1 left clkinv keepers 2 inv_nf 4 winn 0.42 winp 1.0 fblock {0.42 {G F G D G D G D G D G FG} {b x f f f f f f f f f}} wp 0.7 wk 0.42}
