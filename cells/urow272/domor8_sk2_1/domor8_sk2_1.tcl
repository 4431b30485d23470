# urow272__domor8_sk2_1: domino OR8, proposed design (dissertation Fig. 3.2/4.11): series keepers MK1 (X) and MK2 (VGND), diode Md1, mirror Mm1, M1 (CLKB), M2 (X), clock inverter.
# Sizes (um, L = 0.15): MP 0.55, MK1 0.42, MK2 0.42, MN0 0.65, MN1 0.65, MN2 0.65, MN3 0.65, MN4 0.65, MN5 0.65, MN6 0.65, MN7 0.65, MP2 0.55, MP3 0.55, MCP 0.55, MCN 0.42, MIP 3, MIN 0.42, MD1 15.6, MM1 1.3, M1 0.65, M2 0.65.
# Mirror ratio M = (W/L)MM1 / (W/L)MD1 = 0.083.
# Iso-delay: see docs/domino.md (char/domino/bench.py delay).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_sk2_1 51 {pdn_nf 1 wpdn 0.65 footed 1 left clkinv mpx 2 wp 0.55 wk 0.42 keepers 2 inv_nf 3 inv_nn 1 winn 0.42 winp 1.0 fblock {0.65 {G F G D G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G FG G} {b x f f f f f f f f f f f f f f f f f f f f f f f f f f}}}
