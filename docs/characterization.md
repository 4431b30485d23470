# Characterisation (urowlift characterize)

    make signoff lib          # extracted netlists, then Liberty, Verilog, datasheets
    .venv/bin/python -m urowlift.characterize [--corner tt_025C_1v80]

One ngspice session per corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95):
the model library loads once, every characterised cell of both libraries is
instantiated side by side with its own supply, input source and load, and the
.control script runs one transient per point of the 7 x 7 (input transition x
load) grid for all of them at once, then the leakage states.  The corners run
in parallel, each ngspice on one thread.  Extracted netlists are written in a
canonical element order (signoff.canonical_netlist), so a regenerated Liberty
equals the committed one byte for byte; CI regenerates it (`make check` runs
`make lib`) and tests/test_signoff.py fails on any difference in lib/.

Outputs, committed: lib/<lib>/<lib>__<corner>.lib (NLDM cell_rise/cell_fall,
rise/fall_transition, internal power, leakage per state, pin capacitance,
area, function, pg_pins), lib/<lib>/<lib>.v (functional models),
lib/<lib>/<lib>_timing.v (specify path delays from the tt tables at 0.053 ns,
8.8 fF per drive), docs/datasheets/<lib>/<cell>.md.

Checks (tests/test_liberty.py): OpenSTA reads all six files with no warning
(and does warn on a damaged copy); an independent bench (compare_rows, not the
characteriser) re-simulates each logic cell's arc at 50 ps / 10 fF and agrees
with the table within 10 % (a halved delay does not); iverilog compiles both
Verilog files and each timing model's output moves its specify delay after
the input; each datasheet equals what the committed files give.

Speed (2026-12-16): 980 arc points per corner (10 logic cells x 49 points x 2
edges); on 2 cores (`taskset -c 0,1 bash .ci/run`) the three corners took
21 s wall (47-67 points per second per corner).

Not yet characterised: the clocked families (latches, clock gates, domino
gates).  They are in the Liberty neither as latch groups nor as
clock_gating_integrated_cell, so Yosys's clockgate pass has nothing to find
yet; their datasheets say so and point to docs/latch.md and docs/domino.md,
whose benches measure them.
