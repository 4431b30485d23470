# urow272__domor8_cdf_2: domino OR8, conventional domino with footer (evaluation) nfet MF (dissertation Fig. 2.1b/4.1), fast drive sized for 10 fF.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MN0 2.6, MN1 2.6, MN2 2.6, MN3 2.6, MN4 2.6, MN5 2.6, MN6 2.6, MN7 2.6, MF 5.85, MIP 6, MIN 0.42.
# Fast drive, sized for speed at 10 fF: see docs/domino.md (char/domino/bench.py delay --lib urow333 --cload 10 --max 60).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8 urow272__domor8_cdf_2 55 {pdn_nf 4 wpdn 0.65 footed 1 left footer wl 0.65 wp 0.7 wk 0.42 inv_nf 6 inv_nn 1 winn 0.42 winp 1.0 fblock {0.65 {G F G F G F G F G} {c c c c c c c c}}}
