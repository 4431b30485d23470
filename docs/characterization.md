# Characterisation (urowlift characterize)

    make signoff lib          # extracted netlists, then Liberty, Verilog, datasheets
    .venv/bin/python -m urowlift.characterize [--corner tt_025C_1v80]
    .venv/bin/python -m urowlift.datasheet

Every cell of both libraries (urow272, urow333) at every corner of
`char/corners.yaml` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80,
ss_n40C_1v60), from the extracted netlists with C (`build/<lib>/ext/`),
whatever their sizes are when `make lib` runs.

## Corners

`char/corners.yaml` is the one list: name (the Liberty file's suffix), the
kit's model section, VDD, temperature. `urowlift.corners` reads it
(`CORNERS`, `TYPICAL`, `liberty_path(lib, corner)`); the characteriser, the
datasheets and the tests take the corners from there, and other code (the
blocks' timing report) should too. tests/test_corners.py checks that every
corner has a committed Liberty per library with the listed voltage and
temperature (planted fault: a changed supply in a copy of the list).

## What is characterised

| family | cells | Liberty | arcs (7 x 7 transition x load) | checks (3 x 3, searched) |
|---|---|---|---|---|
| logic | inv, buf, clkbuf, conb, phys | function | A -> Y/X combinational | - |
| multi-input logic | nand, nor, and, or, aoi/oai, xor, mux, ... (any combinational Verilog model) | function: minimal sum of products from the model's truth table | one per input, output and sensitising state of the other inputs; positive_unate or negative_unate; `when`/`sdf_cond` where an input has several states (a non-unate pin such as a xor input or a mux select then has one arc per sense) | - |
| latches | dlxtp_1, dlxtn_1, dlxbp_1, dlrtp_1 | `latch ("IQ", "IQ_N")` with `enable` (`!GATE_N` for dlxtn), `data_in`, `clear : "!RESET_B"` (dlrtp); Q = IQ, Q_N = IQ_N | D -> Q combinational positive_unate (Q_N negative_unate); GATE -> Q rising_edge (GATE_N falling_edge) non_unate; RESET_B -> Q clear | D setup/hold_falling (dlxtn: _rising) rise and fall; RESET_B recovery/removal_falling; min_pulse_width of GATE (high; GATE_N low) and RESET_B (low) |
| clock gates | dlclkp_1, dlclkp_4, sdlclkp_1 | `clock_gating_integrated_cell : "latch_posedge"` (sdlclkp: `"latch_posedge_precontrol"`), `statetable ("CLK GATE [SCE]", "M0")`, internal pin M0, GCLK `state_function : "(CLK*M0)"`, `clock_gate_clock/enable/test/out_pin` | CLK -> GCLK combinational positive_unate; CLK pin power with the gate closed | GATE (and SCE) setup/hold_rising rise and fall; CLK min_pulse_width (low) |
| domino OR8 | domor8_cd/cdf/dfd/k3/sk2_1 | X has no function (timed from its arcs); keeper margins as `urowlift_ung_v`, `urowlift_share_droop_mv`, `urowlift_share_x_peak_mv` (defined attributes) | CLK -> X rising_edge (evaluate) and falling_edge (precharge); A0..A7 -> X combinational_rise positive_unate, each input measured | A0 setup_rising and hold_rising on the clock pin CLK (not non_seq_*: OpenSTA then pairs the wrong edge for an input from a falling-edge latch, tests/test_liberty.py; fall_constraint; A0 stands for all eight inputs, the same PDN device each); CLK min_pulse_width high and low |

The forms follow the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` for
dlxtp_1, dlxtn_1, dlxbp_1, dlrtp_1, dlclkp_1 and sdlclkp_1 (same timing types,
senses, latch/statetable groups, pin attributes). Units: ns, pF, pJ, nW.
Delays 50 %-50 %, transitions 20 %-80 %; internal energy = energy from VPWR
over the edge less leakage, less C_load VDD^2 on a rising output (the tool
counts that as switching power). Leakage: DC operating points of states
whose DC solution is unique (latch open or reset, clock gate with CLK low,
domino precharged or evaluated high): a closed latch is bistable and its
transient current takes microseconds to settle, so it is not given.

Multi-input cells follow the kit's hs Liberty (`sky130_fd_sc_hs__*`, the
form it writes for nand2, a21oi, a22oi, xor2, mux2): `urowlift.logic` takes
the truth table of the cell's Verilog model (Icarus, every input vector) and
gives the function (a minimal cover by prime implicants, e.g. `(!A1&!B1) |
(!A2&!B1)`), the arcs (input `a`, output `y`, side state `s` where
`y(s, a=0) != y(s, a=1)`; positive_unate when `y` follows `a`), a timing
group per arc with `when`/`sdf_cond` = the side state (`(A2&!B1&B2)`) when
the pin has more than one, one `internal_power` per pin and sense whose
`when` is the minimal sum of its states (`(!A1) | (!A2)`; energies averaged
over them), one `leakage_power` per input state (`!A1&A2&!B1`), and pin
capacitance averaged over the pin's arcs. tests/test_comb_char.py checks
these texts against the hs Liberty for nand2/3, nor2, nand2b, xor2, xnor2,
mux2, mux2i, a21oi, o21ai, a22oi, o211ai and maj3 (planted fault: a mux whose
select reads inverted). Each arc is an instance of its own in the logic
circuit (side inputs from DC sources, so their Miller charge is not counted
as VPWR energy), swept like the one-input cells, both edges per transient.
The timing Verilog gives each arc a path delay (`if (...)` state-dependent
paths where the pin has several); the datasheet lists every arc at tt and
each input's first arc at the other corners.

## How

One ngspice session per corner, the corners in parallel (one process each).
The session loads the logic cells' circuit, runs the 7 x 7 grid for them,
then loads, one after the other, a circuit per clocked cell for its delay
arcs and a circuit per constraint figure, runs its `.control` loops and
frees it (`remcirc`). A transient evaluates every device of its circuit at
every time point that any part of the circuit needs, so a big shared circuit
costs every idle instance and every other instance's edges: one session with
all 162 instances took 10-30 s per grid point. The small circuits load fast
because the models come from `build/char/<corner>/models_<tt|ss|ff>.spice`,
the kit's combined library section cut to the two devices the netlists use
(`urowlift.models`; it falls back to the full `.lib` if a netlist names any
other device). tests/test_liberty.py checks that the cut file gives the same
figures as the full library to the last printed digit at every corner.

Time steps (`chargrid.Steps`, the `FAST` set): ngspice's own error control,
with a charge tolerance that sees our nodes. ngspice picks each step from the
local truncation error of every charge, tolerated up to trtol x max(reltol x
|q|, chgtol); its default chgtol (1e-14 C) is more than a small output's whole
swing (0.5 fF x 1.8 V = 9e-16 C), so with the defaults the steps came from
tmax alone and a fast edge fell into one or two of them. With `chgtol=1e-17`
the steps are fine wherever a node moves, at every load, and up to tmax = 1 ns
in quiet time (first step 2 ps). trtol (ngspice's default 7) sets how fine: 1
for the delay grid at loads 0-4, 0.5 and 0.25 at the two largest (a slow edge
into a large load: the 20-80 % points are interpolated linearly between
steps), 2 in the constraint searches. KLU solves the matrix. Against 1.9 ps
steps throughout (`chargrid.FINE`), `python -m urowlift.char_accuracy`
(urow272 inv_1, buf_8, dlxtp_1, dlrtp_1, dlclkp_1, domor8_cd_1, domor8_dfd_1;
input transitions 0.01, 0.122 and 1.5 ns at every load; constraint points
(clock, data index) (0,0), (1,2), (2,1); tt; 52 s against 995 s) gives these
worst relative errors:

| load index (fF per drive) | 0 (0.5) | 1 (1.3) | 2 (3.4) | 3 (8.8) | 4 (22.7) | 5 (58.6) | 6 (151.2) |
|---|---|---|---|---|---|---|---|
| delay | 0.4 % | 0.4 % | 0.4 % | 0.3 % | 0.3 % | 5.4 % | 0.2 % |
| transition (20-80 %) | 1.8 % | 1.9 % | 2.0 % | 1.9 % | 1.1 % | 0.7 % | 0.4 % |

and 2.45 ps for the constraints (domor8_dfd_1 setup_fall at (1,2); the
search stops at a 2 ps bracket, see below). The one outlier, 5.4 % at load 5,
is domor8_cd_1 CLK->X rise at 1.5 ns CLK transition, an absolute error: the
delay is near zero (X crosses 50 % before the slow CLK ramp does: -5.28 ps,
fine steps -6.37 ps), so 1.1 ps counts against the 20 ps floor. At loads 4
and 6 the same arc is off by 0.26 and 1.3 ps. It is not in the smaller
sample of tests/test_char_accuracy.py, which bounds delays at 2 %,
transitions at 3 % and constraints at 5 ps (planted fault: the old 50 ps
steps with ngspice's default tolerances).

Delay arcs (`src/urowlift/char_seq.py`, delay roles): each transient has two
measured edges of one input, 8 ns apart, at the grid's transition (0.01 ..
1.5 ns, 20-80 %) and load (0.5 .. 151 fF per drive); the other inputs set
the state before each edge with 60 ps edges (a latch's GATE->Q: close, change
D, reopen). Domino data arcs: CLK rises first, A_k rises in evaluate, then a
precharge and A_k+4 rises. Domino CLK->X: A0 is high exactly when the CLK
ramp starts (not earlier: a footless cell, or a diode-footed one whose foot is
grounded in precharge, would fight its precharge device). Input capacitance:
charge of the input source over the swept edges at the smallest load,
averaged over the transitions.

Constraints (constraint roles), at clock and data transitions 0.01, 0.5,
1.5 ns (3 x 3, the kit's index; pulse widths 3 x 1): a search in ngspice
inside a -2.5 .. 2.5 ns bracket (pulse widths: ramp .. ramp + 1.5 ns), the
output loaded with 8.8 fF per drive. Each criterion gives a margin f (V, the
largest of its terms, < 0 on a pass); the search looks for where f changes
sign (`char_seq.Plan._search_next`). It starts from a seed: the same figure
of the same cell in the other library where that ran first (urow333 is
urow272 retargeted: the two differ by a few to a few tens of ps), corrected
by the difference the two showed at the neighbouring points; else the
neighbours' own boundaries ((ci-1, di) + (ci, di-1) - (ci-1, di-1): clock and
data transition act nearly independently); else the nearest point done;
the very first point of a figure starts in the middle. From the seed it
steps away (3 ps after a twin's seed, else 10 ps, doubling) until the
boundary is bracketed, then uses regula falsi with the Illinois rule, a
bisection whenever two steps did not halve the bracket or both ends' margins
are beyond 6 % of VDD (a margin that jumps: a GCLK pulse either comes or
not), and every new point at least 0.8 ps inside the bracket. It stops when
the bracket is under 2 ps (`TOL`; 30 steps at most, 18 the most seen); the
figure is the linear interpolation of f between the bracket's ends, as
before. 6.5 transients a point on average (tt: urow272 8.0, urow333 4.9) instead
of 11, and the reference run
(below) once per slot and triggering ramp instead of once per point: the
reference delay moved by 0.1 ps at most across the other pin's three
transitions in the 11-halving tt run. Against the 11-halving figures (HEAD before
this change, all 7380 constraint values of the six files): see Speed.
The pass criterion (DEGRADE = 10 %, NEAR = 10 % VDD) is one of:

* capture: the output crosses 50 % toward the expected level no later than
  the reference delay plus 10 % (delays from the start of the triggering
  ramp; the reference is the same circuit with the constrained edge 2.5 ns
  away), stays within 10 % VDD of the level from two reference 50->90 %
  times after that until the check time, and is there at the check time.
  Used for setup (latch: D; clock gate: GATE/SCE, the GCLK pulse must be
  full and on time), recovery, hold of an enable that must stay on (clock
  gate hold_fall, domino hold_fall) and pulse widths that must capture.
* steady: the output stays within 10 % VDD of its old level over the whole
  window. Used for latch hold, removal, clock-gate setup_fall/hold_rise
  (GCLK must stay low), domino setup_fall (X must not rise) and the domino
  precharge width.
* peak: as capture, but X need only reach 90 % VDD before the end (domino
  evaluate width).

So setup is where the D->Q (CLK->GCLK) delay has pushed out by 10 %, and hold
where the old value begins to glitch by 10 % VDD: the window between them is
positive (the older bench's capture-only criterion gave setup = -hold).
A search that passes at the low end of its bracket is reported (the
figure is then an upper bound); one that never passes stops the run.
Minimum pulse widths are not below the ramp itself (a pulse at least as wide
as its own edge), as in the kit's tables.

Domino keeper margins (margin loop, each corner): unity noise gain (a pulse
on A0 with 50 ps edges and 200 ps top, 0.2 ns into evaluate, amplitude in
50 mV steps up to VDD, 5 fF; UNG = the amplitude at which X's peak equals
it) and charge sharing (A0 evaluates in cycle 1, a VDD/2 50 ps pulse on A0 in
cycle 2; droop of the dynamic node `dyn` and peak of X): the conditions of
`char/domino/bench.py` (docs/domino.md).

Verilog: `lib/<lib>/<lib>.v` collects the functional models;
`lib/<lib>/<lib>_timing.v` has, per cell, specify path delays from the tt
Liberty at 0.053 ns / 8.8 fF per drive, and for the clocked cells a notifier
and `$setuphold`, `$recrem`, `$setup`/`$hold` (domino) and `$width` checks at
the nominal transitions (negative limits clamped to 0: they need the
delayed-signal form, which simulators treat differently). Icarus Verilog 13
parses timing checks but does not run them ("Timing checks are not
supported"), so each model repeats its limits in plain Verilog under
`` `ifdef __ICARUS__ ``.

## Checks (tests)

| test | what | planted fault |
|---|---|---|
| test_liberty: opensta_reads_liberty_without_warnings | OpenSTA reads all six files, no warning | a damaged copy warns |
| test_liberty: opensta_times_every_clocked_family, domino_input_from_a_falling_edge_latch | a clock gate driving a latch feeding a domino gate links and times: latch D->Q into the domino input's setup on CLK, latch hold, the clock gate's enable as a clock-gating check; a falling-edge latch into a domino input is checked at the next evaluate edge | without the setup_rising groups the domino check is gone; written as non_seq_* the half-cycle path shows a false violation |
| test_liberty: independent_bench_agrees_with_the_table | compare_rows' own bench (not the characteriser) re-simulates one arc per cell (logic A->Y, latch D->Q open, clock gate CLK->GCLK enabled, domino A0->X rise in evaluate) at 50 ps / 10 fF: within 10 % of the tt table | a halved delay (inv_1, dlxtp_1, dlclkp_1, domor8_cd_1) is caught |
| test_liberty: yosys_clockgate_uses_our_clock_gate | `clockgate -liberty <lib>` on an enabled 8-bit register bank picks `<lib>__dlclkp_1` and converts the 8 flops | without `clock_gating_integrated_cell` no clock gate is found |
| test_liberty: cut_model_file_simulates_like_the_kit_library | the cut model file equals the full library at tt, ss, ff | the ff file in a tt run differs |
| test_timing_models | every clocked cell's timing model in Icarus: specify delays at the output, and a setup (latch, clock gate) or hold (domino) violation makes the output x | with the Icarus check block cut out, no x |
| test_comb_char: function_arcs_and_conditions_are_the_kits | function terms, arcs with when/sdf_cond and senses, internal_power conditions from the truth table equal the hs Liberty's (13 functions) | a mux with its select inverted |
| test_comb_char: nand (tests/cases stand-in, characterised at tt in the test) | OpenSTA reads and times it without warning; Yosys `abc -liberty` maps a 4-input NAND tree onto it with no generic cell left; the timing Verilog's state paths show in Icarus; the datasheet lists every arc | - |
| test_comb_char: independent_bench_agrees (nand, and every multi-input cell of the committed tt Liberty) | a fixed-step (1 ps) bench of its own, every arc at its `when` state (or the one state the function gives), 50 ps / 10 fF: within 10 % of the table, rise and fall | the nand's delays halved: all four caught |
| test_corners | every corner of char/corners.yaml has a committed Liberty per library with its voltage and temperature; the tools read the one list | a changed supply in a copy of the list |
| test_liberty: verilog/datasheets | both Verilog files compile; logic cells' specify delays show; every datasheet equals what the committed files give | - |
| test_signoff: committed_lef_equals_regenerated | `git status lib/` is clean after `make lib` (the Liberty is deterministic: one thread per ngspice, canonical netlists, fixed formats) | - |

## Speed

### Throughput benchmark (arc points per second per core)

    .venv/bin/python bench/char_throughput.py [--corner tt_025C_1v80] [--lib urow272]

runs one corner's session for one library exactly as `make lib` does and
divides the arc points (delay arc points + constraint points,
`characterize.count_arcs`) by the ngspice process's CPU seconds (one
thread: points per second per core). The machine was shared (load 30-60 on 8
cores) during these runs, which inflates CPU seconds too (shared caches and
hyper-threads), so before and after were run side by side under the same
load: HEAD before this work (efa95d6, a copy of its src/) and now, urow272
tt, 23 cells, 4802 delay arc points and 486 constraint points:

| run (same load, side by side) | code | ngspice CPU (s) | arc points / s / core |
|---|---|---|---|
| 1 (load about 35) | efa95d6 (before) | 348.5 | 15.17 |
| 1 | with the domino `.ic` start (left out, below) | 300.3 | 17.61 |
| 2 (load about 30) | efa95d6 (before) | 326.0 | 16.22 |
| 2 | now | 309.6 | 17.08 (1.05x) |

(The same "before" code alone under load 50 gave 356.1 s, 14.85.)

**The issue's 3x is not reached.** What changed: the delay grid runs at
chgtol 1e-16 with half the trtol (0.5 at loads 0-4, 0.25, 0.125; was chgtol
1e-17, trtol 1, 0.5, 0.25): 1.07-1.2x fewer Newton iterations in every delay
circuit (ngspice's own count, `rusage all` before each `remcirc`: load
independent), and against the 1.9 ps reference (`python -m
urowlift.char_accuracy --reuse-fine`, the sample below) delays within 0.42 %
at every load but one near-zero point (domor8_cd_1 CLK->X rise at 1.5 ns CLK
transition into 58.6 fF: -5 ps, 1.45 ps off, was 1.09 ps), transitions
within 1.86 % (were 2.04 %), constraints 2.45 ps (unchanged). The constraint
searches are unchanged and are about half of the device evaluations (8.0
transients a point in urow272, which has no twin seed).

Tried and left out (same harness): starting the domino data arcs in evaluate
(CLK high in the operating point, `dyn` held high by `.ic`: 1.4-1.7x fewer
iterations in those circuits, but domor8_dfd_1 A -> X came out 10 % off:
its diode foot is not where a CLK edge leaves it); aiming regula falsi 0.45
TOL past its estimate (7.99 transients a point against 7.94); a 4 ps first
step from the seed (8.42); ngspice `bypass=1` (no faster here, delays moved
0.9 %); `abstol=1e-10` / `vntol=1e-5` (5 % fewer iterations, delays moved
1 %); `method=gear` (25 % more iterations); trtol x2 / x4 on the delay grid
(transitions 3.0 / 7.7 % off the 1.9 ps reference); chgtol 1e-15 (5.4-6.9
%); interpolating table points (a middle load's delay from its neighbours is
4-38 % off: the tables are not linear in load). A transient needs about 3.3
Newton iterations per time point with 16 % of the steps rejected, and its
time points are where the edges are: the cost is device evaluations there.
What is left to try: fewer constraint search transients (a search that
starts from the other corner's boundary: the corners run in separate
processes today), and the domino data arcs' CLK edge done once per circuit
(`snsave`/`snload` of the evaluate state) instead of once per grid point.

### Earlier measurements

Measured 2026-12-16 on this machine kind (8 cores shared with other jobs,
load 3-7 during the runs), after `make signoff`.

Two cores, `taskset -c 0,1 .venv/bin/python -m urowlift.characterize` (three
corner processes on two cores; a pytest run shared the machine for its
first 80 s):

| corner | wall (s) | delay arc points | constraint points | points per s |
|---|---|---|---|---|
| tt_025C_1v80 | 864.0 | 9604 | 972 | 12.2 |
| ss_100C_1v60 | 842.5 | 9604 | 972 | 12.6 |
| ff_n40C_1v95 | 778.3 | 9604 | 972 | 13.6 |
| all three | 867.4 (14.5 min) | | | |

**The issue's target, all three corners in 15 minutes on 2 cores, is met,
by 33 s (4 %)**: a thin margin, which a slower CI machine can eat. In a
clean clone's `taskset -c 0,1 bash .ci/run` (nothing else on those two
cores, after the signoff stage) the characterisation took 892.5 s (14.9 min).

`make lib` (three processes, a core each): 581 s wall for the
characterisation (tt 548 s, ss 541 s, ff 577 s; 18-20 points per s), against
882 s (each corner 840-880 s) in the last run with 11-halving bisections:
34 % less. Where a
corner's time goes now (tt, `build/char/tt_025C_1v80/profile.txt`, the
`make lib` run): constraint circuits 193 s (were about 480 s), delay
circuits and logic cells 353 s (unchanged; the domino cells' eight data
slots on the 7 x 7 grid are 200 s of it, 10-31 s per cell), model loads 4 s.
A delay arc point is one output edge at one (transition, load); a constraint
point one figure at one (clock, data) transition pair (6.5 searching
transients and a shared reference run, against 12 transients before).

What the constraint time went down by: the seeded regula falsi search (6.5
transients a point instead of 11; the first library's figures seed the
second library's, whose searches take 4.9), one reference run per
triggering ramp, and freeing the vectors each constraint circuit's loops
leave in ngspice's const plot: every control line costs time in proportion
to the vectors of the plot (0.35 ms a line with 3000 of them, 0.01 ms with
none), and the session used to keep about 15 per constraint slot to the end,
so the last circuits' loops ran several times slower than the first ones'.
Against the 11-halving figures (the Liberty before this change): delays,
transitions, energies, capacitances and leakage are byte-identical; of the
7380 constraint values of the six files the mean change is 0.16 ps, 11 move
by more than 2 ps and 2 by more than 3 ps: domor8_cdf_2 min_pulse_width low
at ss (urow333 397.4 -> 401.6 ps, urow272 403.2 -> 406.5 ps, 1 %), where
the precharge-width margin changes sign more than once (it passes at 403.4
ps, fails at 405.5 ps and passes at 407.2 ps in urow272): each method finds
one of the crossings. Two runs give byte-identical files.

Earlier steps on the way, measured then: one shared circuit for all 162
instances took 10-30 s per grid point (every device is evaluated at every
time point any instance needs: 45 minutes per corner); small circuits per
cell and per constraint with the cut model file took the three corners to
17.5 minutes with 50 ps steps throughout. Ways still open: the domino data
slots (a third of a corner: eight copies of the cell per grid point, their
first 40 % of time points spent on the clock edge that only sets up
evaluate), ngspice's OpenMP device evaluation (kept at one thread for
bit-identical results). A shorter transient for the one-edge delay circuits
moved delays by up to 0.7 % (ngspice's step choice depends on the stop
time) for 4 % fewer time points and was left out; trtol 4 in the constraint
searches moved figures by up to 5.4 ps and was left out.

## Key figures

Every cell's figures at tt, ss and ff (delay and energy at three loads,
setup/hold, pulse widths, domino keeper margins) are in its datasheet,
`docs/datasheets/<lib>/<cell>.md`, written from the committed Liberty by
`python -m urowlift.datasheet` (test_liberty checks they equal what the
committed files give). The domino keeper margins at tt agree with
`char/domino/bench.py`'s own runs (docs/domino.md, urow272): UNG 1.180 /
1.177 / 1.494 / 1.437 / 1.437 V for cd / cdf / dfd / k3 / sk2 (bench: 1.180
/ 1.177 / 1.495 / 1.437 / 1.437 V), charge-sharing droop 219.3 / 241.4 /
182.1 / 188.2 / 181.5 mV (bench: 219.0 / 241.1 / 182.0 / 187.3 / 181.1 mV).

## Known limits

* Latch setup at a slow closing edge is large (about 1 ns at 1.5 ns GATE
  transition): a D edge that arrives while GATE is still falling sees a
  weakened pass gate and its D->Q delay pushes out by more than 10 %. The
  kit's tables are smaller there; ours follow the stated criterion.
* A0's constraints stand for A1..A7.
* Constraint figures are found to 2 ps (the search's bracket; where the
  margin jumps, as for a GCLK pulse that comes or not, the figure is only
  known inside it) and are within 2.5 ps of 1.9 ps time steps in the sample
  above.
* Domino hold_fall passes at the low end of its bracket at some points
  (slow data transitions, 21-29 of the 90 per corner and library; the run
  prints them): A0's fall cannot start before its rise has ended, so those
  figures are upper bounds.
* At ss (VDD 1.6 V) the diode-footed cells (dfd, k3, sk2) on both rows have
  no unity-gain point below VDD ("none below VDD" in the datasheet): the peak
  of X stays below the pulse amplitude up to a full-swing pulse.

* urow272 `domor8_dfd_1` at ss (1.60 V, 100 C) does not evaluate when its
  data input rises slowly: X never rises for a 0.282 ns (20-80 %) A edge into
  151 fF per drive, a 0.651 ns edge into 8.8 fF per drive or more, nor a 1.5 ns
  edge at any load. Fine 1.9 ps
  steps agree (A0 at 0.122 ns / 0.5 fF: 214 ps either way; at 0.282 ns /
  151 fF and 1.5 ns / 0.5 fF no edge with either). The run notes it, and the
  Liberty's A0..A7 tables and `max_transition` stop at 0.122 ns in that one
  file (`lib/urow272/urow272__ss_100C_1v60.lib`), so a timing tool keeps the
  inputs faster. A cell weakness, not fixed here: the diode foot needs the
  fast edge to switch against the keeper at 1.6 V. The urow333 cell and the
  other corners switch at every grid point. Remeasure: `char_accuracy.run("ss_100C_1v60",
  ["domor8_dfd_1"], FINE, <dir>, {(4, 6), (6, 0)}, set())`.

## Regenerate

    make signoff              # build/<lib>/ext/ (extracted netlists)
    make lib                  # characterize + datasheet; then git status lib/ docs/datasheets/
    taskset -c 0,1 .venv/bin/python -m urowlift.characterize     # the 2-core timing above
