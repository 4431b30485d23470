# urow272__domor8_cd_1: domino OR8, conventional, no foot (evaluation) nfet,
# one keeper (gate X).  Sizes: PDN 8 x 0.42, precharge and keeper 0.65,
# output inverter N 0.42 / P 0.42.  Iso-delay: A0 -> X 196 ps on the
# extracted netlist (target 200 ps +- 3 %, char/domino/bench.py delay).
# Ports (schematic order): A0..A7 CLK VGND VNB VPB VPWR X
dom_or8_cd urow272__domor8_cd_1 16 0.42 0.65 0 0.42 0.42
