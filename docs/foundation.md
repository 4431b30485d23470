# urow272 foundation: template cells and their sign-off

Regenerate everything below with `make check` (or `make signoff` for the
table alone; it is written to `build/urow272/signoff.md`).  Figures are from a
clean clone run with `taskset -c 0,1 bash .ci/run` (2 cores) on 2026-12-16:
sign-off 102 s, tests 82 s, 3 min 15 s in all including the venv.

Magic DRC is `drc(full)` on two wrappers per cell (tap | cell | tap, and
tap | cell | cell mirrored in X | cell | tap with the same row mirrored in Y
above, sharing VPWR); KLayout is the kit's `sky130A_mr.drc` with feol, beol and
offgrid on, on the same two wrappers.  LVS is netgen against the xschem
netlist, failing on property (W/L) errors too; tap and fill have no devices and
are checked by the port nets Magic extracts (tap: VGND=VNB, VPWR=VPB; fill:
four separate nets).  Simulation is ngspice on the C-extracted netlist (tt
1.80 V 25 C, ss 1.60 V 100 C, 50 ps slews, 10 fF) against the Verilog model
run in iverilog; the delays are the first output's two edges (50 %-50 %).
conb_1: HI/LO under 100 kOhm to the opposite rail (tt 1.767/0.023 V, ss
1.562/0.032 V; pass >= 0.95 VDD, <= 0.05 VDD).  decap_8: 14.1 fF at 1 MHz
(bound 9.5 fF = half of Cox x gate area).  XOR: diff, poly, li1, met1 against
all 836 kit hd and hs cells in four orientations; the score is XOR area over
union area (0 = equal).

| cell | sites | Magic DRC (taps, array) | KLayout DRC | LVS | sim tt | sim ss | nearest kit cell, orientation, XOR/union |
|---|---|---|---|---|---|---|---|
| urow272__buf_2 | 6 | 0 | 0 | pass | PASS (90/103 ps) | PASS (129/147 ps) | hd__and2_2 R0 0.37366 |
| urow272__buf_8 | 14 | 0 | 0 | pass | PASS (59/75 ps) | PASS (83/103 ps) | hd__inv_12 R0 0.35001 |
| urow272__clkbuf_4 | 9 | 0 | 0 | pass | PASS (69/75 ps) | PASS (100/104 ps) | hd__clkdlybuf4s15_2 R0 0.37308 |
| urow272__conb_1 | 5 | 0 | 0 | pass | PASS | PASS | hd__nor2_2 MY 0.41931 |
| urow272__decap_8 | 8 | 0 | 0 | pass | PASS | PASS | hd__o2111ai_1 R0 0.46234 |
| urow272__fill_1 | 1 | 0 | 0 | pass | N/A | N/A | hd__fill_1 MX 0.26154 |
| urow272__fill_2 | 2 | 0 | 0 | pass | N/A | N/A | hd__fill_2 MX 0.26154 |
| urow272__inv_1 | 3 | 0 | 0 | pass | PASS (44/79 ps) | PASS (64/99 ps) | hd__inv_1 R0 0.13778 |
| urow272__inv_4 | 6 | 0 | 0 | pass | PASS (21/35 ps) | PASS (30/43 ps) | hd__nor3b_1 R0 0.32514 |
| urow272__tap_1 | 1 | 0 | 0 | pass | PASS | PASS | hd__tapvpwrvgnd_1 MY 0.21272 |
