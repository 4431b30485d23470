# urow272 foundation: template cells and their sign-off

The tables and figures below are generated from the build (`make signoff`,
then `python -m urowlift.docgen`); `tests/test_docs.py` fails when one of them
is out of date.  Run times of the whole CI (`make check`) are targets of
rules/targets.yaml (`make unmet`), measured from `build/stage_times.txt`.

Magic DRC is `drc(full)` on two wrappers per cell (tap | cell | tap, and
tap | cell | cell mirrored in X | cell | tap with the same row mirrored in Y
above, sharing VPWR); KLayout is the kit's `sky130A_mr.drc` with feol, beol and
offgrid on, on the same two wrappers.  LVS is netgen against the xschem
netlist, failing on property (W/L) errors too; tap and fill have no devices and
are checked by the port nets Magic extracts (tap: VGND=VNB, VPWR=VPB; fill:
four separate nets).  Simulation is ngspice on the C-extracted netlist (tt
1.80 V 25 C, ss 1.60 V 100 C, 50 ps slews, 10 fF) against the Verilog model
run in iverilog; the delays are the first output's two edges (50 %-50 %).
XOR: diff, poly, li1, met1 against all 836 kit hd and hs cells in four
orientations; the score is XOR area over union area (0 = equal).

<!-- generated special-urow272: python -m urowlift.docgen -->
- conb_1 under 100 kOhm to the opposite rail: HI/LO tt 1.767/0.023 V, ss 1.562/0.032 V (pass >= 0.95 VDD, <= 0.05 VDD)
- decap_8: 14.3 fF at 1 MHz (bound 9.5 fF = half of Cox x gate area)
<!-- end generated special-urow272 -->

<!-- generated signoff-summary: python -m urowlift.docgen -->
- urow272: 103 of 103 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
- urow333: 103 of 103 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
<!-- end generated signoff-summary -->

The sign-off table of urow272 (`build/urow272/signoff.md`; urow333's is in
`build/urow333/signoff.md`):

<!-- generated signoff-urow272: python -m urowlift.docgen -->
| cell | sites | Magic DRC (taps, array) | KLayout DRC | LVS | sim tt | sim ss | nearest kit cell, orientation, XOR/union |
|---|---|---|---|---|---|---|---|
| urow272__a211oi_1 | 6 | 0 | 0 | pass | PASS (84/282 ps) | PASS (138/378 ps) | hd__nand3b_1 MY 0.34785 |
| urow272__a21o_1 | 7 | 0 | 0 | pass | PASS (142/154 ps) | PASS (213/222 ps) | hd__a41oi_1 MY 0.37407 |
| urow272__a21o_2 | 8 | 0 | 0 | pass | PASS (117/165 ps) | PASS (177/237 ps) | hd__clkdlybuf4s25_2 MY 0.36470 |
| urow272__a21oi_1 | 5 | 0 | 0 | pass | PASS (93/177 ps) | PASS (155/233 ps) | hd__lpflow_inputiso0n_1 MY 0.35804 |
| urow272__a21oi_2 | 9 | 0 | 0 | pass | PASS (80/120 ps) | PASS (139/159 ps) | hd__o32a_2 R0 0.44449 |
| urow272__a22oi_1 | 6 | 0 | 0 | pass | PASS (105/151 ps) | PASS (176/198 ps) | hd__and2_2 MY 0.39859 |
| urow272__a31oi_1 | 6 | 0 | 0 | pass | PASS (122/191 ps) | PASS (215/251 ps) | hd__nand3b_1 MY 0.36735 |
| urow272__and2_1 | 6 | 0 | 0 | pass | PASS (122/95 ps) | PASS (175/133 ps) | hd__clkinvlp_4 MY 0.41222 |
| urow272__and2_2 | 7 | 0 | 0 | pass | PASS (106/93 ps) | PASS (157/129 ps) | hd__a41oi_1 MY 0.36225 |
| urow272__and2_4 | 10 | 0 | 0 | pass | PASS (84/72 ps) | PASS (122/100 ps) | hd__o41a_2 MY 0.35506 |
| urow272__and3_1 | 7 | 0 | 0 | pass | PASS (137/105 ps) | PASS (205/147 ps) | hd__a41oi_1 MY 0.34314 |
| urow272__and3_2 | 8 | 0 | 0 | pass | PASS (124/103 ps) | PASS (193/142 ps) | hd__clkdlybuf4s25_2 MY 0.35421 |
| urow272__and4_1 | 8 | 0 | 0 | pass | PASS (172/104 ps) | PASS (270/146 ps) | hd__o31a_2 R0 0.35691 |
| urow272__and4_2 | 9 | 0 | 0 | pass | PASS (161/101 ps) | PASS (260/140 ps) | hd__a311o_2 MY 0.35176 |
| urow272__buf_1 | 5 | 0 | 0 | pass | PASS (107/83 ps) | PASS (149/116 ps) | hd__lpflow_inputiso0n_1 R0 0.39990 |
| urow272__buf_16 | 26 | 0 | 0 | pass | PASS (60/65 ps) | PASS (85/87 ps) | hd__bufbuf_16 MY 0.40960 |
| urow272__buf_2 | 6 | 0 | 0 | pass | PASS (92/83 ps) | PASS (133/114 ps) | hd__and2_2 R0 0.38658 |
| urow272__buf_4 | 9 | 0 | 0 | pass | PASS (74/71 ps) | PASS (108/95 ps) | hd__inv_8 MY 0.36771 |
| urow272__buf_8 | 17 | 0 | 0 | pass | PASS (54/54 ps) | PASS (77/72 ps) | hd__o32a_4 R0 0.40024 |
| urow272__clkbuf_1 | 5 | 0 | 0 | pass | PASS (103/101 ps) | PASS (143/148 ps) | hd__lpflow_inputiso0n_1 R0 0.41667 |
| urow272__clkbuf_16 | 24 | 0 | 0 | pass | PASS (53/80 ps) | PASS (75/109 ps) | hd__clkinv_16 R0 0.42030 |
| urow272__clkbuf_2 | 6 | 0 | 0 | pass | PASS (87/92 ps) | PASS (125/130 ps) | hd__clkinvlp_4 R0 0.38805 |
| urow272__clkbuf_4 | 9 | 0 | 0 | pass | PASS (69/75 ps) | PASS (100/104 ps) | hd__clkdlybuf4s15_2 R0 0.37308 |
| urow272__clkbuf_8 | 13 | 0 | 0 | pass | PASS (64/94 ps) | PASS (89/132 ps) | hd__inv_12 R0 0.35878 |
| urow272__clkinv_1 | 4 | 0 | 0 | pass | PASS (67/47 ps) | PASS (105/57 ps) | hd__clkinvlp_2 R0 0.35251 |
| urow272__clkinv_2 | 4 | 0 | 0 | pass | PASS (35/48 ps) | PASS (51/59 ps) | hd__clkinvlp_2 R0 0.32909 |
| urow272__clkinv_4 | 8 | 0 | 0 | pass | PASS (23/29 ps) | PASS (32/35 ps) | hd__nor4b_1 R0 0.38486 |
| urow272__clkinv_8 | 14 | 0 | 0 | pass | PASS (18/24 ps) | PASS (27/29 ps) | hd__nand3_4 MY 0.39047 |
| urow272__conb_1 | 5 | 0 | 0 | pass | PASS | PASS | hd__nor2_2 MY 0.41931 |
| urow272__decap_12 | 12 | 0 | 0 | pass | PASS | PASS | sky130_ef_sc_hd__decap_80_12 MY 0.45160 |
| urow272__decap_4 | 4 | 0 | 0 | pass | PASS | PASS | hd__clkinv_2 MY 0.35058 |
| urow272__decap_8 | 8 | 0 | 0 | pass | PASS | PASS | hd__o2111ai_1 R0 0.46234 |
| urow272__dfrbp_1 | 29 | 0 | 0 | pass | PASS | PASS | hd__sedfxtp_1 MY 0.53876 |
| urow272__dfrtp_1 | 26 | 0 | 0 | pass | PASS | PASS | hd__sdfxbp_2 R0 0.53778 |
| urow272__dfrtp_2 | 28 | 0 | 0 | pass | PASS | PASS | hd__sdfrtp_4 R180 0.55201 |
| urow272__dfstp_1 | 30 | 0 | 0 | pass | PASS | PASS | hd__sedfxtp_2 MY 0.54126 |
| urow272__dfxbp_1 | 24 | 0 | 0 | pass | PASS | PASS | hd__edfxtp_1 R0 0.50580 |
| urow272__dfxtp_1 | 22 | 0 | 0 | pass | PASS | PASS | hd__o41ai_4 MY 0.53191 |
| urow272__dfxtp_2 | 24 | 0 | 0 | pass | PASS | PASS | hd__edfxtp_1 R0 0.51907 |
| urow272__dfxtp_4 | 28 | 0 | 0 | pass | PASS | PASS | hd__edfxbp_1 R0 0.52428 |
| urow272__dlclkp_1 | 21 | 0 | 0 | pass | PASS | PASS | hd__o311ai_4 MX 0.51935 |
| urow272__dlclkp_4 | 46 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.62450 |
| urow272__dlrtp_1 | 18 | 0 | 0 | pass | PASS | PASS | hd__fa_2 R0 0.51218 |
| urow272__dlxbp_1 | 16 | 0 | 0 | pass | PASS | PASS | hd__a2bb2o_4 R0 0.51531 |
| urow272__dlxtn_1 | 13 | 0 | 0 | pass | PASS | PASS | hd__a21bo_4 MY 0.51047 |
| urow272__dlxtp_1 | 13 | 0 | 0 | pass | PASS | PASS | hd__a21bo_4 MY 0.49093 |
| urow272__dlygate4_1 | 11 | 0 | 0 | pass | PASS (519/496 ps) | PASS (782/767 ps) | hd__nor2b_4 MY 0.48731 |
| urow272__doma2222o_2 | 56 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.69711 |
| urow272__domor8_cd_1 | 17 | 0 | 0 | pass | PASS | PASS | hd__dfxtp_2 R180 0.53772 |
| urow272__domor8_cdf_1 | 18 | 0 | 0 | pass | PASS | PASS | hd__mux4_2 R180 0.56222 |
| urow272__domor8_cdf_2 | 55 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.68171 |
| urow272__domor8_dfd_1 | 50 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 R0 0.66225 |
| urow272__domor8_k3_1 | 42 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.62011 |
| urow272__domor8_sk2_1 | 51 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.65921 |
| urow272__fill_1 | 1 | 0 | 0 | pass | N/A | N/A | hd__fill_1 MX 0.26154 |
| urow272__fill_2 | 2 | 0 | 0 | pass | N/A | N/A | hd__fill_2 MX 0.26154 |
| urow272__fill_4 | 4 | 0 | 0 | pass | N/A | N/A | hd__fill_4 MX 0.26154 |
| urow272__fill_8 | 8 | 0 | 0 | pass | N/A | N/A | hd__fill_8 MX 0.26154 |
| urow272__inv_1 | 4 | 0 | 0 | pass | PASS (46/47 ps) | PASS (67/58 ps) | hd__clkinvlp_2 R0 0.33214 |
| urow272__inv_16 | 18 | 0 | 0 | pass | PASS (15/24 ps) | PASS (21/29 ps) | hd__o32a_4 R0 0.36706 |
| urow272__inv_2 | 4 | 0 | 0 | pass | PASS (29/49 ps) | PASS (41/60 ps) | hd__clkinvlp_2 R0 0.31461 |
| urow272__inv_4 | 6 | 0 | 0 | pass | PASS (21/35 ps) | PASS (30/43 ps) | hd__nor3b_1 R0 0.32514 |
| urow272__inv_8 | 10 | 0 | 0 | pass | PASS (17/28 ps) | PASS (25/33 ps) | hd__and3b_4 R0 0.32923 |
| urow272__mux2_1 | 11 | 0 | 0 | pass | PASS (163/189 ps) | PASS (256/273 ps) | hd__maj3_4 R0 0.51010 |
| urow272__mux2_2 | 12 | 0 | 0 | pass | PASS (163/189 ps) | PASS (264/274 ps) | hd__a2111oi_2 MY 0.48995 |
| urow272__mux2_4 | 19 | 0 | 0 | pass | PASS (216/232 ps) | PASS (340/336 ps) | hd__nor4b_4 MY 0.48254 |
| urow272__mux2i_1 | 9 | 0 | 0 | pass | PASS (122/230 ps) | PASS (213/309 ps) | hd__a311o_1 R0 0.46018 |
| urow272__nand2_1 | 4 | 0 | 0 | pass | PASS (82/84 ps) | PASS (135/106 ps) | hd__clkinvlp_2 MY 0.36036 |
| urow272__nand2_2 | 6 | 0 | 0 | pass | PASS (46/52 ps) | PASS (72/65 ps) | hd__a211oi_1 MY 0.32474 |
| urow272__nand2_4 | 10 | 0 | 0 | pass | PASS (35/38 ps) | PASS (53/47 ps) | hd__o41a_2 R0 0.35197 |
| urow272__nand2b_1 | 6 | 0 | 0 | pass | PASS (110/85 ps) | PASS (166/108 ps) | hd__clkinvlp_4 R0 0.38481 |
| urow272__nand3_1 | 5 | 0 | 0 | pass | PASS (90/93 ps) | PASS (153/117 ps) | hd__lpflow_inputiso0n_1 MY 0.33448 |
| urow272__nand3_2 | 8 | 0 | 0 | pass | PASS (78/64 ps) | PASS (137/80 ps) | hd__o31a_2 R0 0.36667 |
| urow272__nand4_1 | 6 | 0 | 0 | pass | PASS (126/91 ps) | PASS (221/115 ps) | hd__nand3b_1 MY 0.33129 |
| urow272__nand4_2 | 10 | 0 | 0 | pass | PASS (101/62 ps) | PASS (179/77 ps) | hd__and3b_4 MY 0.40956 |
| urow272__nor2_1 | 4 | 0 | 0 | pass | PASS (50/161 ps) | PASS (74/213 ps) | hd__clkinvlp_2 MY 0.35945 |
| urow272__nor2_2 | 6 | 0 | 0 | pass | PASS (49/87 ps) | PASS (76/113 ps) | hd__a211oi_1 R0 0.36131 |
| urow272__nor2_4 | 10 | 0 | 0 | pass | PASS (27/62 ps) | PASS (38/82 ps) | hd__o41a_2 MY 0.35739 |
| urow272__nor2b_1 | 6 | 0 | 0 | pass | PASS (155/113 ps) | PASS (204/170 ps) | hd__clkinvlp_4 R0 0.38074 |
| urow272__nor3_1 | 5 | 0 | 0 | pass | PASS (53/239 ps) | PASS (79/320 ps) | hd__lpflow_inputiso0n_1 MY 0.35054 |
| urow272__nor3_2 | 8 | 0 | 0 | pass | PASS (56/141 ps) | PASS (89/189 ps) | hd__o31a_2 R0 0.38291 |
| urow272__nor4_1 | 6 | 0 | 0 | pass | PASS (83/306 ps) | PASS (134/412 ps) | hd__nor3b_1 R0 0.38670 |
| urow272__nor4_2 | 10 | 0 | 0 | pass | PASS (58/191 ps) | PASS (94/260 ps) | hd__and3b_4 MY 0.43754 |
| urow272__o211ai_1 | 6 | 0 | 0 | pass | PASS (110/92 ps) | PASS (187/117 ps) | hd__nand3b_1 MY 0.34344 |
| urow272__o21a_1 | 7 | 0 | 0 | pass | PASS (126/170 ps) | PASS (183/243 ps) | hd__a41oi_1 MY 0.37167 |
| urow272__o21a_2 | 8 | 0 | 0 | pass | PASS (102/182 ps) | PASS (152/260 ps) | hd__o31a_2 MY 0.36210 |
| urow272__o21ai_1 | 5 | 0 | 0 | pass | PASS (68/196 ps) | PASS (109/258 ps) | hd__lpflow_inputiso0n_1 MY 0.36774 |
| urow272__o21ai_2 | 9 | 0 | 0 | pass | PASS (57/134 ps) | PASS (94/176 ps) | hd__a311o_2 MY 0.43087 |
| urow272__o22ai_1 | 6 | 0 | 0 | pass | PASS (82/185 ps) | PASS (131/244 ps) | hd__and2_2 MY 0.41072 |
| urow272__o31ai_1 | 6 | 0 | 0 | pass | PASS (68/312 ps) | PASS (109/418 ps) | hd__nor3b_1 MY 0.36324 |
| urow272__or2_1 | 6 | 0 | 0 | pass | PASS (108/137 ps) | PASS (147/200 ps) | hd__clkinvlp_4 MY 0.41595 |
| urow272__or2_2 | 7 | 0 | 0 | pass | PASS (87/145 ps) | PASS (122/211 ps) | hd__a41oi_1 MY 0.37112 |
| urow272__or2_4 | 10 | 0 | 0 | pass | PASS (70/108 ps) | PASS (97/156 ps) | hd__o22ai_2 MY 0.38306 |
| urow272__or3_1 | 7 | 0 | 0 | pass | PASS (112/180 ps) | PASS (155/269 ps) | hd__a41oi_1 MY 0.35668 |
| urow272__or3_2 | 8 | 0 | 0 | pass | PASS (91/197 ps) | PASS (129/293 ps) | hd__o31a_2 MY 0.35858 |
| urow272__or4_1 | 8 | 0 | 0 | pass | PASS (136/206 ps) | PASS (201/312 ps) | hd__o31a_2 MY 0.38754 |
| urow272__or4_2 | 9 | 0 | 0 | pass | PASS (120/233 ps) | PASS (183/349 ps) | hd__a311o_2 MY 0.38281 |
| urow272__sdlclkp_1 | 26 | 0 | 0 | pass | PASS | PASS | hd__edfxbp_1 R0 0.53919 |
| urow272__tap_1 | 1 | 0 | 0 | pass | PASS | PASS | hd__tapvpwrvgnd_1 MY 0.21272 |
| urow272__xnor2_1 | 9 | 0 | 0 | pass | PASS (104/226 ps) | PASS (177/313 ps) | hd__o32a_2 MY 0.48749 |
| urow272__xnor2_2 | 14 | 0 | 0 | pass | PASS (205/148 ps) | PASS (302/233 ps) | hd__nand3_4 R0 0.51537 |
| urow272__xor2_1 | 9 | 0 | 0 | pass | PASS (259/97 ps) | PASS (359/167 ps) | hd__o32a_2 MY 0.48617 |
| urow272__xor2_2 | 14 | 0 | 0 | pass | PASS (165/179 ps) | PASS (257/268 ps) | hd__nand3_4 R0 0.51598 |
<!-- end generated signoff-urow272 -->

