# Flip-flops on the 2.72 um row and, retargeted, on the 3.33 um row (issue 14)

Status: **8 cells** through every sign-off step on both rows (urow272 drawn, urow333 from
`urowlift retarget` with no site growth: sch, Magic DRC full, KLayout deck, ext, LVS,
sim_tt, sim_ss, LEF, kit XOR): `dfxtp_1`, `dfxtp_2`, `dfxtp_4`, `dfxbp_1`, `dfrtp_1`,
`dfrtp_2`, `dfrbp_1`, `dfstp_1`; Liberty ff groups, timing Verilog with specify and
notifiers, datasheets with a metastability figure, all made by `make lib`.  The flop
roles of the characteriser ran clean (no notes) on all eight urow333 cells at tt, at
ss_100C on dfrtp_1, dfxtp_4 (urow272), dfxbp_1, dfrbp_1 (urow333), at ff_n40C on dfstp_1
(urow272), dfrtp_1, dfxbp_1 (urow333) and at ss_n40C on dfstp_1, dfxtp_4 (urow333), about
75 s per cell and corner on this (loaded) machine; the committed lib/ and
datasheet pages of this branch predate the flops (the session's machine was too loaded
for a full `make lib`): run `make lib` after merging.  Not done: `edfxtp_1`, `sdfxtp_1`,
`sdfrtp_1` (see the end).

Regenerate everything of a cell: `make LIB=urow272 CELLS="tap_1 dfxtp_1" -j4 sch drc lvs
sim lef xor`, the same with `LIB=urow333`, then `make lib`.

## Circuits (our own; nfet_01v8_lvt / pfet_01v8, L 0.15; `char/flop/gen.py`)

The schematic and the Verilog model of every flip-flop come from one stage list in
`char/flop/gen.py` (cells as data: `inv`, `tg`, `cinv`, `nand2`); the drawing follows the
same stages and LVS proves they agree.

* **dfxtp_1** (CLK D VGND VNB VPB VPWR Q), a transmission-gate master-slave flip-flop:
  master (transparent while CLK = 0) TG1 D -> X (N gate CKB, P gate CLK), I_m X -> M,
  C2 clocked inverter M -> X (on while CLK = 1); slave TG2 M -> Y (N gate CLK, P gate CKB2),
  C4 clocked inverter Q -> Y (on while CLK = 0), I_s Y -> Q (2 fingers).  Each half has its
  own clock inverter (CLK -> CKB, CLK -> CKB2) next to the split gates it drives.
  CLK -> Q is TG2 and I_s only: TG2's N half switches on CLK itself (no clock buffer in
  the path for Q rising) and the slave takes M from a static inverter, not from a clocked
  stage.  22 devices, 22 sites.
* **dfxtp_2 / dfxtp_4**: I_s of 4 / 8 fingers (24 / 28 sites).
* **dfxbp_1**: dfxtp_1 plus I_q Q -> Q_N (24 sites).
* **dfrtp_1** (CLK D RESET_B ... Q): RESET_B low forces M = 1 and Y = 1 (Q = 0) in either
  clock phase with no inverter of RESET_B: I_m becomes NAND2(X, RESET_B); C4 becomes a
  clocked NAND (N stack Y-CKB2-Q-RESET_B-VGND, the RESET_B gate drawn N-only) and a P
  pull-up of Y gated by RESET_B (a P-only gate after I_s).  After a release with CLK high
  the master holds X = 0, M = 1, so Q stays 0 until the next rising edge.  26 sites.
  (A first version with dlrtp_1's NOR2 output and an inverter of RESET_B passed every check
  but had CLK -> Q rise 220.7 ps on urow272: the NOR's series P; replaced.)
* **dfrtp_2**: I_s of 4 fingers (28 sites).  **dfrbp_1**: plus I_q Q -> Q_N (29 sites).
* **dfstp_1** (CLK D SET_B ... Q): the dfrtp core storing !D: an input inverter D -> DN
  sharing TG1's input column, the output a buffer Y -> I_a -> YB -> I_s -> Q (C4 takes YB);
  SET_B (the core's RESET_B) low forces Y = 1, so Q = 1.  Forcing a node high with an
  active-low pin needs no inverter of SET_B.  30 sites.

## Layout (`cells/common/flop.tcl`, procedures `ff_*`, on the latch family's `lt_*`)

The split gates (N and P halves on opposite clocks) take latch.tcl's two contact rows in
the N-P gap (low row yl for N halves, high row yh for P halves).  Every gate needs a way
out to a poly contact: a split gate next to a drain column at the end of a strip jogs under
that column's li into the gap beyond it (`ff_tg_right`); a full gate next to a source
column takes a contact over it, nothing beyond it in that row (`ff_cinv_left`, `ff_inv`).
The clock inverters sit between the two split gates they feed, as dlxtp_1's I0
(`ff_ckinv`): the gate poly runs on to one split gate, the output li back to the other, so
the clocks need met1 only for CLK from the master's contact to the slave's.  met1: X on
the low track (y 0.5, over the N diffusion), M-side Y on the high track (y 2.1), CLK in the
high contact row, RESET_B / SET_B on the low track after X.  Shared stages: `ff_master`,
`ff_slave`, `ff_met1`; the cells: `ff_dfx {x0 nfo qn}` (dfxtp, dfxbp) and
`ff_dfr {x0 nfo qn set}` (dfrtp, dfrbp, dfstp).

## Checks

* **Extracted simulation** (`make sim`, `src/urowlift/sim_seq.py`): a flip-flop starts
  with CLK low; for each data/control vector v (D and RESET_B / SET_B) the complement is
  loaded first (asynchronous pins inactive), then v at a rising edge (the output moves),
  then the data walks all vectors in Gray order with CLK high; then the same after a
  falling edge with CLK low, so every vector meets both clock edges and the asynchronous
  pins act against either clock level; one event per 2 ns step, expected values from the
  Verilog model in iverilog, tt and ss.
* **Damage** (`tests/test_flops.py`, `@pytest.mark.damage`): D and CLK labels swapped on
  dfxtp_1 (each keeps its port index; caught by LVS and by the extracted simulation);
  RESET_B's poly contact on the master NAND's gate removed on dfrtp_1 (its only contact:
  the gate floats; caught by LVS and by the simulation's floating-gate check).
* **Liberty** (`tests/test_flops.py`): every flip-flop has its ff group (clocked_on CLK,
  next_state D, clear/preset), CLK->Q rising_edge, setup/hold_rising of D, CLK
  min_pulse_width, and for RESET_B / SET_B the clear/preset arc, recovery/removal_rising and
  min_pulse_width; the check is shown to fail on a copy with hold_rising / removal_rising
  renamed.
* **Yosys dfflibmap** (`src/urowlift/ffmap.py`, `tests/test_flops.py`): `synth -flatten`
  then `dfflibmap -liberty lib/urow333/urow333__tt_025C_1v80.lib` maps all 35 flip-flops of
  `$FLOW_HOME/designs/src/gcd/gcd.v` (synchronous reset: logic before dfxtp_1) and all 16
  of `tests/cases/ff_async.v` (plain, asynchronous reset -> dfrtp_1, asynchronous set ->
  dfstp_1, synchronous reset); no `$_DFF*` cell is left.  The check fails on a copy of the
  Liberty whose ff groups are renamed away.  By hand: `python -m urowlift.ffmap LIB TOP FILE.v`.

## Liberty (`char_seq.py` flop roles, `liberty_seq.py` `flop_groups`)

Delay roles: CLK -> Q, one slot per output direction (Q loaded with the complement by a
first CLK pulse, D changed with CLK low, then the measured rising edge); RESET_B -> Q
(clear) and SET_B -> Q (preset); the data pins' capacitance with CLK low.  Constraint roles
(3 x 3 clock x data transitions, the session's search to 2 ps): setup and hold of D on CLK
rise by capture (CLK -> Q at most 10 % over its value with D far away, and Q stays), CLK
high and low minimum pulse widths (the slave must pass / the master must take the new
value), recovery / removal and pulse width of RESET_B / SET_B.  Leakage: a flip-flop has
no state with a unique DC solution (one latch is always closed, and an operating point of
a closed latch can settle at its metastable point: a 43 uA crowbar current in the first
try), so the state is loaded in a transient and the supply current averaged over its last
0.5 ns.  The energy windows open after a breakpoint at 0.85 ns (without it one long
time step from the end of D's loading edge put a ramp of supply current into the window:
9 fC at one load).

## Against the kit's hs cells (generated: `docs/flop_compare.md`)

`python -m urowlift.flopref --all --out docs/flop_compare.md` measures ours (both rows)
and the kit's hs cell of the same name on one bench (`urowlift.kitref`: extracted with C,
tt, 50 ps 10-90 % ramps, 10 fF, delays 50 %-50 %), setup and hold by bisection with the
Liberty's criterion.  See that file for the figures and the ratios against the issue's
targets (CLK->Q <= 0.8x, setup + CLK->Q <= 0.8x, area <= 1.2x).

On urow333 (the kit's row): dfrtp_1 and dfrtp_2 meet all three targets; dfxtp_1,
dfxtp_2, dfxbp_1 and dfrbp_1 meet both delay targets (CLK->Q 0.62-0.73x, setup + CLK->Q
0.60-0.69x of the kit's) and dfxbp_1 the area exactly (1.20x); the misses are rows of the
unmet list below.  Our hold times are near 0 (-10..+26 ps) where the kit's are -25..-70 ps:
TG1 closes one clock-inverter delay after CLK rises.

### Unmet (issue 14 targets, `docs/flop_compare.md`)

| cell (urow333) | target | cause |
|---|---|---|
| dfxtp_1, dfxtp_2, dfxtp_4, dfrbp_1, dfstp_1 | area <= 1.2x | split-gate strips need a 0.81 um gap wherever a gate's contact leaves its strip, and each half has its own clock inverter; the kit's cells pack denser |
| dfxtp_4 | CLK->Q, setup + CLK->Q <= 0.8x | I_s of 8 fingers hangs on Y, which a one-finger I_m drives through TG2: CLK->Q fall at 10 fF is the slow edge; a buffered output stage is the fix |
| dfstp_1 | CLK->Q, setup + CLK->Q <= 0.8x | the set is the reset core storing !D: one more stage in front (setup) and behind (CLK->Q) |
| all | CLK high pulse independent of the load | the slave's feedback C4 takes Q (as the latch family's C2 does): a CLK fall before Q's 50 % point restores the old value, so the minimum high pulse grows with the load on Q (a 0.3 ns pulse failed at ss into 58.6 fF and 151 fF, found by the characterisation's loading pulse); the Liberty's min_pulse_width is measured at 8.8 fF per drive.  Fix: feed C4 from Y through its own small inverter |

## Metastability window

`char/flop/meta.py` (run by `make lib`) sweeps the data arrival before the CLK edge and
bisects the capture boundary in one ngspice session per cell and D edge; each datasheet
shows the curve (CLK->Q grows without bound at the boundary) with the Liberty setup.

## Not done

* `edfxtp_1`, `sdfxtp_1`, `sdfrtp_1`, and issue 12 item 4 (pulsed latch): not drawn.
* Area: every cell but dfrtp_1 is wider than 1.2x the kit's hs cell (docs/flop_compare.md):
  the latch family's split-gate strips need a gap (0.81 um) wherever a gate's contact
  leaves its strip; the kit packs its flip-flops denser.
* The characterisation adds 16 cells of 8-11 constraint roles each to every corner's
  session (about 1 min per cell on a loaded machine).
