# urow272__domor8_dfd_1: domino OR8, diode-footed domino (dissertation Fig. 2.2/4.5): diode M1, mirror M2, M3 (CLKB) and M4 (X) foot to VGND, clock inverter.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MN0 1.1, MN1 1.1, MN2 1.1, MN3 1.1, MN4 1.1, MN5 1.1, MN6 1.1, MN7 1.1, MCP 0.7, MCN 0.42, MIP 4, MIN 1.68, M1 0.42, M2 3.36, M3 0.42, M4 0.42.
# Mirror ratio M = (W/L)M2 / (W/L)M1 = 8.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_dfd_1 46 {pdn_nf 2 wpdn 0.55 footed 1 left clkinv inv_nf 4 winn 0.42 winp 1.0 fblock {0.42 {G F G D G D G D G D G FG} {b x f f f f f f f f f}} wp 0.7 wk 0.42 keepers 1}
