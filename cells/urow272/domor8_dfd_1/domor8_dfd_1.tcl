# urow272__domor8_dfd_1: domino OR8, diode-footed domino (dissertation Fig. 2.2/4.5): diode M1, mirror M2, M3 (CLKB) and M4 (X) foot to VGND, clock inverter; keeper MK1 L 0.35 (evaluates with slow inputs at ss).
# Sizes (um, L = 0.15 unless W/L): MP 0.55, MK1 0.42/0.35, MN0 0.65, MN1 0.65, MN2 0.65, MN3 0.65, MN4 0.65, MN5 0.65, MN6 0.65, MN7 0.65, MP2 0.55, MP3 0.55, MCP 0.55, MCN 0.42, MIP 3, MIN 0.42, M1 15.6, M2 1.3, M3 0.65, M4 0.65.
# Mirror ratio M = (W/L)M2 / (W/L)M1 = 0.083.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_dfd_1 50 {pdn_nf 1 wpdn 0.65 footed 1 left clkinv mpx 2 wp 0.55 wk 0.42 keepers 1 inv_nf 3 inv_nn 1 winn 0.42 winp 1.0 fblock {0.65 {G F G D G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G} {b x f f f f f f f f f f f f f f f f f f f f f f f f f f}} kl 0.35}
