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
<!-- end generated special-urow272 -->

<!-- generated signoff-summary: python -m urowlift.docgen -->
<!-- end generated signoff-summary -->

The sign-off table of urow272 (`build/urow272/signoff.md`; urow333's is in
`build/urow333/signoff.md`):

<!-- generated signoff-urow272: python -m urowlift.docgen -->
<!-- end generated signoff-urow272 -->

