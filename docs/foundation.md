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
- urow272: 23 of 23 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
- urow333: 23 of 23 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
<!-- end generated signoff-summary -->

The sign-off table of urow272 (`build/urow272/signoff.md`; urow333's is in
`build/urow333/signoff.md`):

<!-- generated signoff-urow272: python -m urowlift.docgen -->
| cell | sites | Magic DRC (taps, array) | KLayout DRC | LVS | sim tt | sim ss | nearest kit cell, orientation, XOR/union |
|---|---|---|---|---|---|---|---|
| urow272__buf_2 | 6 | 0 | 0 | pass | PASS (92/83 ps) | PASS (133/114 ps) | hd__and2_2 R0 0.38658 |
| urow272__buf_8 | 17 | 0 | 0 | pass | PASS (54/54 ps) | PASS (77/72 ps) | hd__o32a_4 R0 0.40024 |
| urow272__clkbuf_4 | 9 | 0 | 0 | pass | PASS (69/75 ps) | PASS (100/104 ps) | hd__clkdlybuf4s15_2 R0 0.37308 |
| urow272__conb_1 | 5 | 0 | 0 | pass | PASS | PASS | hd__nor2_2 MY 0.41931 |
| urow272__decap_8 | 8 | 0 | 0 | pass | PASS | PASS | hd__o2111ai_1 R0 0.46234 |
| urow272__dlclkp_1 | 21 | 0 | 0 | pass | PASS | PASS | hd__o311ai_4 MX 0.51935 |
| urow272__dlclkp_4 | 46 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.62450 |
| urow272__dlrtp_1 | 18 | 0 | 0 | pass | PASS | PASS | hd__fa_2 R0 0.51218 |
| urow272__dlxbp_1 | 16 | 0 | 0 | pass | PASS | PASS | hd__a2bb2o_4 R0 0.51531 |
| urow272__dlxtn_1 | 13 | 0 | 0 | pass | PASS | PASS | hd__a21bo_4 MY 0.51047 |
| urow272__dlxtp_1 | 13 | 0 | 0 | pass | PASS | PASS | hd__a21bo_4 MY 0.49093 |
| urow272__domor8_cd_1 | 17 | 0 | 0 | pass | PASS | PASS | hd__dfxtp_2 R180 0.53772 |
| urow272__domor8_cdf_1 | 18 | 0 | 0 | pass | PASS | PASS | hd__mux4_2 R180 0.56222 |
| urow272__domor8_cdf_2 | 55 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.68171 |
| urow272__domor8_dfd_1 | 58 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.68402 |
| urow272__domor8_k3_1 | 42 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.62011 |
| urow272__domor8_sk2_1 | 51 | 0 | 0 | pass | PASS | PASS | hd__lpflow_isobufsrc_16 MY 0.65921 |
| urow272__fill_1 | 1 | 0 | 0 | pass | N/A | N/A | hd__fill_1 MX 0.26154 |
| urow272__fill_2 | 2 | 0 | 0 | pass | N/A | N/A | hd__fill_2 MX 0.26154 |
| urow272__inv_1 | 4 | 0 | 0 | pass | PASS (46/47 ps) | PASS (67/58 ps) | hd__clkinvlp_2 R0 0.33214 |
| urow272__inv_4 | 6 | 0 | 0 | pass | PASS (21/35 ps) | PASS (30/43 ps) | hd__nor3b_1 R0 0.32514 |
| urow272__sdlclkp_1 | 26 | 0 | 0 | pass | PASS | PASS | hd__edfxbp_1 R0 0.53919 |
| urow272__tap_1 | 1 | 0 | 0 | pass | PASS | PASS | hd__tapvpwrvgnd_1 MY 0.21272 |
<!-- end generated signoff-urow272 -->

