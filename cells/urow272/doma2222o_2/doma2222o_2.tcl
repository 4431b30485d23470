# urow272__doma2222o_2: domino AND-OR 2-2-2-2, AND-OR domino X = A1.A2 + B1.B2 + C1.C2 + D1.D2 (issue 12), footed like domor8_cdf_2 (footer MF), four two-high stacks per term, fast drive sized for 10 fF.
# Sizes (um, L = 0.15): MP 0.7, MK1 0.42, MNA1_0 0.65, MNA2_0 0.65, MNA1_1 0.65, MNA2_1 0.65, MNA1_2 0.65, MNA2_2 0.65, MNA1_3 0.65, MNA2_3 0.65, MNB1_0 0.65, MNB2_0 0.65, MNB1_1 0.65, MNB2_1 0.65, MNB1_2 0.65, MNB2_2 0.65, MNB1_3 0.65, MNB2_3 0.65, MNC1_0 0.65, MNC2_0 0.65, MNC1_1 0.65, MNC2_1 0.65, MNC1_2 0.65, MNC2_2 0.65, MNC1_3 0.65, MNC2_3 0.65, MND1_0 0.65, MND2_0 0.65, MND1_1 0.65, MND2_1 0.65, MND1_2 0.65, MND2_2 0.65, MND1_3 0.65, MND2_3 0.65, MF 5.85, MIP 6, MIN 0.42.
# Fast drive, sized for speed at 10 fF: see docs/domino.md (char/domino/bench.py delay --lib urow333 --cload 10 --max 60).
# Written by char/domino/gen.py from char/domino/specs.json.
# Ports (schematic order): A1 A2 B1 B2 C1 C2 D1 D2 CLK VGND VNB VPB VPWR X
dom_or8 urow272__doma2222o_2 56 {pdn_nf 1 wpdn 0.65 footed 1 left footer wl 0.65 wp 0.7 wk 0.42 inv_nf 6 inv_nn 1 winn 0.42 winp 1.0 fblock {0.65 {G F G F G F G F G} {c c c c c c c c}} ao 2 pins {A1 A2 B1 B2 C1 C2 D1 D2}}
