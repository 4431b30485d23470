# Routed blocks on urow333_site (issues 7 and 15)

    make block            # platform, then the blocks of BLOCK_LIST: flow + sign-off (part of make check)
    make block-compare    # the OR8 bank and gcd from the kit's hs cells on the flow's sky130hs platform
    make min-period       # benchmark: minimum clock period of gcd_hs and gcd (bench/min_period.py)
    .venv/bin/python -m urowlift.block run or8bank [--only drc klayout ...]   # one block, some stages
    .venv/bin/python -m urowlift.block report                                # the table below
    .venv/bin/pytest -q tests/test_block.py

Results go to `build/blocks/<block>/signoff.json` (figures, step times),
`build/blocks/<block>/signoff/` (reports, netlists, logs) and the flow's own
`results/`, `logs/`, `reports/` there.

## Platform (`src/urowlift/platform.py`, `flow/platform/`)

`python -m urowlift.platform` writes `build/platform/urow333/` at run time;
nothing of it is committed.

- **Tech LEF**: the kit's `sky130_fd_sc_hd__nom.tlef` (process layers, vias,
  rules), read from `$PDK_ROOT` and written with our `SITE urow333_site`
  (`lib/urow333/urow333_site.lef`) inserted before the first layer.
- **Tracks**: `lib/urow333/urow333_tracks.tcl` (li1, met1, met2 from the
  rule table) and met3..met5 at the tech LEF's pitch.
- **Power grid** (`pdn.tcl.in`): met1 follow-pins 0.48 wide every 6.66 um
  (rails and row height from `rules/rows.yaml`), met4/met5 straps as the
  sky130hs platform has them. **Taps** (`tapcell.tcl.in`): `urow333__tap_1`
  every 14 um (`tap.max_distance` in the rule table), checkerboard.
- **Cells**: our LEFs merged into one, `lib/urow333/urow333__tt_025C_1v80.lib`,
  `build/urow333/gds/*.gds`. Tie cell `conb_1`; clock gate `dlclkp_1`
  (`OPENROAD_CLKGATE` map); latches `dlxtp_1`/`dlxtn_1` (latch map);
  buffer `buf_2`; abc's driver cell `buf_1` once the library has it (as on
  sky130hs), else `buf_2`. Fill: every `decap_N` and `fill_N`. The domino gates (`dom*`),
  `dlclkp_4`, `sdlclkp_1`, `dlrtp_1` and `dlxbp_1` are dont_use: only
  explicit instances place them. No kit cell is in the platform.
- **Explicit instances** (`u_*`) and synthesised clock gates are dont_touch
  from floorplan to CTS (`keep_instances.tcl`, `release_instances.tcl`):
  otherwise buffer removal takes out a hand-placed `buf_8` and dead-logic
  elimination a clock gate. CTS has to rewire their clock pins, so they
  are released before CTS. After that only dont_use keeps the resizer off them.
- **Stream-out**: the sky130hd platform's `.lyt`. The sky130hs one streams
  routing to 1/0..12/0 (see /work/shared/toolchain.md). One addition: DEF
  pins are streamed on the drawing layer (xx/20) as well as the pin layer
  (xx/16). Without it, a pin exists only as a `.pin` shape, and the route
  stub that reaches it fails the KLayout deck's m3.6 (min area).
  `tests/test_block.py` checks the layers of every merged GDS.
- Layer R/C (`setRC.tcl`) and the RCX rules are the flow's sky130hd files
  (process data).
- **Antenna repair** is on only when the library has a `diode_*` cell whose
  LEF says `CLASS CORE ANTENNACELL` (the router's repair inserts that class);
  otherwise it is off. Without a diode the router reported 0 antenna
  violations on combo, or8bank and allcells.
- **Fill** (`FILL_CELLS`): every `decap_N` and `fill_N`, widest first. The
  filler step takes the first cell of each width, so a `fill_8` listed after
  a `decap_8` is never used by it (allcells places it by hand).
- **New cells need no template change**: synthesis maps flip-flops with
  `dfflibmap` from the platform's Liberty (any cell with an `ff` group:
  `dfxtp_1` for gcd), combinational logic with abc over every cell that is
  not dont_use, ties with `conb_1`; CTS takes the clock buffers and hold repair
  the buffers and delay cells from the same Liberty.

## Blocks (`flow/blocks/`)

| block | what | cells |
|---|---|---|
| `combo` | combinational only, so it needs no clocked Liberty: `y = ~a` and constants (synthesised: inv_1, conb_1, buf_2 port buffers), buf_8 and inv_4 by hand | 16 logic + tap/fill/decap |
| `or8bank` | the OR8 bank, structural (`or8bank.v`): 8 lanes × (dlclkp_1 on en[i], 8 × dlxtn_1 on the gated clock, domor8_cdf_2 on the gated clock, dlxtp_1 on the gated clock) | 88 + CTS buffers |
| `allcells` | every urow333 cell, generated from the cell list (below): synthesised latches (dlxtn_1, dlxtp_1), clock gate (dlclkp_1), inverters, tie, port buffers; by hand dlclkp_4, sdlclkp_1, dlrtp_1, dlxbp_1, the domino gates, buf_8, inv_4, clkbuf_4; one generated instance of every other cell; tap_1 (and fill, decap) from the flow | every cell of `cells/urow272` |
| `gcd` | the OpenROAD flow's `designs/src/gcd/gcd.v`, unchanged, on urow333 cells only (issue 15): the settings of the flow's own `designs/sky130hs/gcd/config.mk` (`ABC_AREA = 1`, no adder map, 50 % utilisation, `PLACE_DENSITY_LB_ADDON = 0.1`, `TNS_END_PERCENT = 100`), SDC `flow/blocks/gcd/constraint.sdc` | needs a flip-flop (`dfxtp_1`) and NAND/NOR-class cells in the Liberty |
| `gcd_hs` | reference: the same gcd.v, settings and SDC on the kit's hs cells and `$FLOW_HOME/platforms/sky130hs` | routed and timed only |
| `or8bank_hs` | comparison: the same bank from kit hs cells (dlclkp_1, dlxtn_1, dlxtp_1 by hand, a static OR8 per lane from synthesis) on `$FLOW_HOME/platforms/sky130hs`, same SDC, same core utilisation (40 %) | routed and timed only |

Both banks use one SDC (`flow/blocks/or8bank/constraint.sdc`): clk 2.0 ns,
inputs 0.8 ns after the edge, outputs 0.4 ns, 5 fF loads. The input delay is
set later than the clock's insertion delay through the clock gate and its
tree. With 0.4 ns, the hs bank got 64 hold delay cells on its inputs. One
exception applies only when the block has domino gates: no hold path through
their A0..A7 pins. While CLK is low the gate is precharged and X stays low
whatever the inputs do. The precharge itself (CLK falling, X falling) is
still checked against the output latch's hold.

### Domino choice: `domor8_cdf_2`

The input latches are transparent while the gated clock is low, so the
inputs change (and may rise) during precharge. A footless gate (`cd_1`)
then conducts through its pull-down network against its precharge pfet;
the diode-footed ones (`dfd_1`, `k3_1`, `sk2_1`) have the same fight
through their diode foot. Only a footer with gate = CLK (`cdf_*`) opens that
path, so the footed conventional gate is the one candidate. At the family's
equal delay (135 ps, 5 fF, urow272; docs/domino.md) cdf_1 has the same UNG as
cd_1 (1.18 V) and twice the precharge margin. For the bank's speed we took
the footed gate sized for it, `cdf_2` (extracted, tt):

| | A0->X 10 fF, 50 ps (docs/before_after.md) | UNG, 5 fF, urow272 (docs/domino.md) | protocol margin t_clk_x urow333 tt / ss | sites (urow272) |
|---|---|---|---|---|
| cd_1 | 153.2 ps | 1.18 V | 64.1 / 114.5 ps | 17 |
| cdf_1 | 152.0 ps | 1.18 V | 126.1 / 188.5 ps | 18 |
| **cdf_2** | **59.1 ps** | **0.86 V** | **49.8 / 65.1 ps** | 55 |

cdf_2 pays for its speed with noise margin (UNG 0.86 V, 48 % of VDD). In
this bank its inputs are latch outputs held through evaluate, full swing and
driven from the same gated clock, so no input moves while it evaluates; the
charge-sharing case (seven inputs low, A0 pulsed to VDD/2) droops the
dynamic node 432 mV without an X glitch.

### allcells from the cell list (`src/urowlift/allcells.py`)

`flow/blocks/allcells/allcells.v.in` is the hand part; `block.py` writes
`build/blocks/allcells/allcells.v` from it before the flow (`python -m
urowlift.allcells` prints it). Every cell of `signoff.cells_of("urow333")`
that the hand part does not instantiate by name gets one instance
`u_g_<cell>` (dont_touch until CTS, like every `u_*`), wired from its Verilog
model by the kit's pin names: combinational and tie cells from `g[7:0]` to
`o[]`; flip-flops and latches on `clk` (`RESET_B`/`SET_B` on `rst_n`, `SCE`
on `se`); a clock gate on `clk`/`en` whose `GCLK` opens a synthesised latch;
a domino gate on the held inputs `dl[]` and `gclk4`, its X captured by a
latch on `gclk4` as the hand part does; an antenna diode on `g`; fill and
decap with `(* keep *)`. `tap_1` comes from the tap step. The core is sized
by utilisation (35 %), so it grows with the library.
`tests/test_block.py::test_a_new_cell_is_placed_the_day_it_is_added` adds a
flip-flop to a copy of the cell list and finds it instantiated and clocked.

## Sign-off of a block (`src/urowlift/block.py`)

1. **flow**: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/blocks/<b>/config.mk
   PLATFORM_DIR=build/platform/urow333 WORK_HOME=build/blocks/<b>`, with
   TMPDIR=/tmp and at most 4 cores. This runs Verilog to `6_final.gds`, the
   flow's KLayout merge of our cell GDS into the routed DEF.
2. **netlist**: `write_verilog -include_pwr_gnd` from `6_final.odb`, then
   converted to SPICE: one X line per instance, pins in the order of the
   cell's schematic `.subckt` (`build/urow333/sch/*.spice`), and those
   schematic netlists included.
3. **drc**: Magic `drc(full)` on the merged GDS (`flow/magic/block_drc.tcl`).
4. **klayout**: `sky130A_mr.drc` with feol=1 beol=1 offgrid=1.
5. **ext**: Magic extraction of the merged GDS (hierarchical, no parasitics).
6. **lvs**: netgen with `flow/netgen/urow333_setup.tcl`. This setup sources the
   kit's setup and then says how our physical cells are handled: `fill_N` and
   `tap_1` are ignored on both sides (they have no devices; Magic writes no
   subcircuit for them; each cell's own sign-off checks which ports its layout
   joins). `decap_8` is compared instance by instance (no parallel merging,
   so a missing decap is a mismatch). netgen also matches every cell's
   extracted layout against its schematic, inside the block.
7. **sta**: OpenSTA with our Liberty at every characterisation corner
   (`characterize.CORNERS`: tt 25 C 1.80 V and ss 100 C 1.60 V under the keys
   `tt` and `ss`, the others under their full names), `6_final.v`,
   `6_final.sdc`, and the flow's SPEF (OpenRCX, typical RC, used at every
   corner), propagated clocks. Worst setup and hold slack, TNS, and
   `report_power` (OpenSTA default activities) at tt, at the block's period
   and at 1.0 ns (the same netlist, the clock period changed). "Met" means
   both slacks are >= 0. A missing corner Liberty is an error. A block of
   ours with a master that is not of its library fails after the area step.

Planted faults (`tests/test_block.py`, on `combo`):
- a 0.07 um cut across a routed met1 wire fails Magic (met1.2) and the KLayout deck (m1.2);
- an inverter's input and output swapped in the schematic netlist fails LVS, while the unchanged netlist still matches;
- a 0.05 ns clock gives a negative setup slack.

## Results

Produced by `make block` (`python -m urowlift.block report`), 2026-12-16 on
wip-blocks, with the committed Liberty (`lib/urow333`), timed at every
corner of `characterize.CORNERS`; the or8bank_hs row is from the earlier
`make block-compare` (no ff Liberty in the platform, no power at 1.0 ns then).

| block | platform | logic cells | cell area (um2) | core (um2) | utilisation | period (ns) | tt setup / hold (ns) | ss setup / hold (ns) | ff_n40C_1v95 setup / hold (ns) | power tt (mW) | power tt at 1.0 ns (mW) | DRC Magic / KLayout | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| allcells | urow333 | 121 | 2108.29 | 3827 | 55.1% | 4 | 0.000 / 0.159 | 0.000 / 0.155 | 0.000 / 0.117 | 0.570 | 2.278 | 0 / 0 | match |
| combo | urow333 | 16 | 193.406 | 2305 | 8.4% | 1 | 0.438 / 0.409 | 0.366 / 0.412 | 0.472 / 0.408 | 0.032 | 0.032 | 0 / 0 | match |
| or8bank | urow333 | 91 | 2840.357 | 6250 | 45.5% | 2 | 0.000 / 0.366 | 0.000 / 0.168 | 0.000 / 0.384 | 1.173 | 2.345 | 0 / 0 | match |
| or8bank_hs | sky130hs | 139 | 2447.2 | 4667 | 52.4 % | 2.0 | 0.504 / 0.218 | (no ss Liberty in the platform) | - | 2.208 | - | not signed off | - |

The ff corner (-40 C, 1.95 V) is met too; its hold slack is the smallest
(allcells 0.117 ns). allcells now has one generated instance of each of the
23 cells besides the hand part (121 logic cells, was 89) and its core comes
from the utilisation (3827 um2, was a fixed 4900).

Cell area counts the logic cells and taps (not fill or decap). Utilisation
is that area over the core area.

- A setup slack of 0.000 is a latch borrowing time: the path into a
  transparent latch (here the domino X into `dlxtp_1`, and the input
  latches) ends at the latch's opening edge, and OpenSTA borrows up to the
  closing edge. Nothing is violated at tt or ss; the borrowed time is in the
  reports (`build/blocks/<b>/signoff/sta_*.log`).
- The urow333 bank's 91 cells = 88 of the design + 3 clkbuf_4 (CTS); no hold
  buffers were needed. The hs bank's 139 are the 88, 27 clkbuf_4 (CTS), 8
  nand2 + 16 nor4 (the static OR8s) and 8 clock-delay inverters for hold
  (the static OR passes a new input to the output latch on the same edge that
  closes it: a real race, which the domino gate, low in precharge, does not have).
- Against the hs bank at the same 2.0 ns clock: 16 % more cell area (our
  domino gate is 26.9 um wide, the latches are drawn for delay, not area) and
  47 % less power (1.17 against 2.21 mW; the hs bank's clock tree has 27
  buffers against our 3).
- allcells: `HOLD_SLACK_MARGIN = 0.2` ns (its config.mk). The flow repairs
  hold with the tt Liberty only; without the margin the input path d[7] ->
  dlxtn_1 met hold at tt (+0.092) and missed it at ss by 86 ps.

## gcd: the flow's RTL on our cells (issue 15)

`flow/blocks/gcd` builds `$FLOW_HOME/designs/src/gcd/gcd.v` unchanged on
urow333; `flow/blocks/gcd_hs` builds the same file with the same settings on
the kit's hs cells (`$FLOW_HOME/platforms/sky130hs`). Settings: those of the
flow's own `designs/sky130hs/gcd/config.mk` (`ABC_AREA = 1`, no adder map,
`CORE_UTILIZATION = 50`, `PLACE_DENSITY_LB_ADDON = 0.1`, `TNS_END_PERCENT =
100`). One SDC for both (`flow/blocks/gcd/constraint.sdc`): the flow's own,
clock `core_clock` on `clk`, input and output delay 0.2 x period on every
non-clock port; the period is the literal `set clk_period 5.0` (the flow reads
it with sed for abc) unless `CLK_PERIOD` is set: `make block` signs gcd off at
5.0 ns, a period met at every corner of our Liberty (ss included), with
`HOLD_SLACK_MARGIN = 0.15` for the ff corner (the flow repairs hold on tt only).

### Minimum period (`bench/min_period.py`, `make min-period`)

A benchmark, not a test. Each trial runs the whole flow at period P
(`CLK_PERIOD`; abc gets the same figure through `ABC_CLOCK_PERIOD_IN_PS`, as
the flow would read it from a literal SDC) in `build/bench/min_period/<block>/pP/`,
then `block.stage_sta` (OpenSTA, the flow's SPEF, every corner). P closes when
the worst setup and hold slack at tt are >= 0. The nearest trial's slack
gives the next periods until a closing and a failing one bracket the minimum,
then k-section on a 10 ps grid (`--parallel k` trials at a time).
`--resume` starts from the finished trials. The flow re-optimises at every
period, so closure is not monotonic: the answer is the lowest period that
closed, with the highest failing one below it.

    .venv/bin/python bench/min_period.py gcd_hs --start 2.34 --parallel 3 --cores 3
    .venv/bin/python bench/min_period.py --table

Measured 2026-12-16 (8 trials: 2.20, 2.27, 2.34, 2.35, 2.37 fail; 2.36, 2.38,
2.40 close):

| block | platform | min period (ns) at corner (highest failing below) | slack there setup / hold | other corners setup / hold (ns) | cell area (um2) | core (um2) | power tt at min period (mW) | power tt at 1.0 ns (mW) | logic instances | flip-flops | trials |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gcd_hs | sky130hs | 2.36 (2.35 fails) | 0.009 / 0.218 | ss no Liberty; ff_n40C_1v95 no Liberty; tt_100C_1v80 -0.027 / 0.229; ss_n40C_1v60 no Liberty | 3980.0 | 6213 | 2.955 | 6.973 | 367 | 35 | 8 |

The platform has Liberty at tt 25 C and tt 100 C only, so the hs gcd has no
ss figure; at tt 100 C its 2.36 ns netlist misses setup by 27 ps (timed
afterwards with `block.stage_sta` on the stored trial, when the corner list
gained tt_100C_1v80). Issue 15's target for ours: <= 0.8 x 2.36 = 1.89 ns at tt, with no
more than 3980 um2 of cells.

### gcd on urow333 before the cells are on main (test merge)

Run 2026-12-16 on a throw-away merge of main (508b037), wip-gates-sp
(fe64bcf), wip-flops (a6296e3) and wip-gates-misc (357124c): 74 cells.
The new cells had no Liberty yet, so the flow ran with
`bench/stub_liberty.py` (functions from the cells' models, areas from their
LEF, made-up scalar delays; `UROW_BLOCK_EXTRA_LIBS`, timing not reported) and
`GPL_TIMING_DRIVEN=0` (with scalar delays the timing-driven placer's
rebuffering made no progress in 15 min).

- Synthesis of the unchanged gcd.v works on our cells alone: 397 cells,
  3924 um2 (Yosys, area mapping): 35 `dfxtp_1` (1231 um2, 31 %; 35.2 um2 each
  against 27.2 um2 for the kit's hs dfxtp_1), nor2_1 109, clkinv_1 52,
  nand2_1 35, o21ai_1 32, a21oi_1 25, a31oi_1 18, nand3_1 17, clkbuf_1 14,
  nand2b_1 13, and a few of the others. No kit cell.
- Routed and signed off: Magic full DRC 0, KLayout deck 0, netgen LVS
  match (against the cells' schematics), router antenna check 0 net / 0 pin
  violations (no diode cell yet, repair off). 458 logic cells (35 dfxtp_1,
  53 buf_2 port buffers, 22 CTS clock buffers and the synthesised gates),
  4657.7 um2 of cells with taps (the hs gcd: 3980.0), core 7313 um2 (6213).
  Timing not reported (stub Liberty).
- Detailed routing needed 11 iterations and 1390 CPU-s (the whole flow 1507
  CPU-s against 156 for the hs gcd): met1 spacing violations stayed for many
  iterations at pins of `dfxtp_1` (cell-local x 1.18 and 5.76, y 1.95, near
  CLK), `nor2_1`, `clkinv_1`, `o21ai_1` and `a211oi_1` (router reports of
  iterations 5 and 10). Cell pin access, for the cell owners; until it is
  fixed gcd costs CI about 12 min of detailed routing on 2 cores instead of
  about 2.
- allcells with all 74 cells (generated instances for the 51 new ones): every
  cell placed, LVS match, but one Magic error and KLayout ct.1 (1) + ct.1_a (2)
  at the router's mcon on a pin of `u_g_dfrtp_2` (cell-local x 7.20-7.37,
  y 1.20-1.37, MX): the via partially overlaps the cell's own contact
  ("can't abut or partially overlap between subcells", mcon.1).

## Step times

Seconds from `signoff.json`, from a clean clone's `taskset -c 0,1 bash .ci/run`
(2 cores), 2026-12-16.

| step | combo | or8bank | allcells |
|---|---|---|---|
| flow (synthesis to merged GDS) | 34.1 | 43.0 | 65.4 |
| of which: CTS / global route / detailed route / GDS merge (the flow's own table) | 1 / 0 / 1 / 2 | 1 / 3 / 8 / 2 | 1 / 13 / 20 / 2 |
| area, netlist | 0.4 | 0.4 | 0.4 |
| Magic DRC (full) | 1.7 | 2.0 | 2.4 |
| KLayout deck | 4.8 | 6.1 | 7.0 |
| Magic extraction | 6.4 | 29.1 | 26.9 |
| netgen LVS | 0.1 | 0.2 | 0.2 |
| OpenSTA tt + ss | 0.2 | 0.2 | 0.2 |
| **block total** | 48 | 81 | 103 |

The whole `make block` stage took 232 s. The last clean-clone CI run on 2
cores (`build/stage_times.txt`, after the faster characteriser): signoff
589 s, lib 897 s, block 209 s, tests 241 s; 32.5 min in all against the
60-minute budget. The hs comparison
(`make block-compare`) is not part of make check.

## What the block found in the library (fixed)

- **Rail contacts** of every retargeted urow333 cell sat where the stretch
  put them, not on the site grid. Rows share rails at any site offset, so
  contacts of cells above and below overlapped partially: Magic reported 720
  "can't abut or partially overlap between subcells" errors on the first
  block. The retargeter now puts rail contacts on every target site centre,
  as the source row has them (`retarget.rail_contacts`;
  `tests/test_signoff.py::test_rail_contacts_sit_on_every_site_centre`).
- **sdlclkp_1**: the router stopped on it ("No access point for
  u_scg/GATE"). In the first drawing GATE and SCE lay under CLK's met1 strip
  in the high contact row, so no via could reach them. The redrawn cell from
  main (OR folded into the latch) has the same fault for SCE ("No access point
  for u_scg/SCE"). CLK now leaves its via at 2.85 down to the low row, runs
  there to 4.60 and comes back up, so the high-row strip starts right of
  SCE's contact (`cells/urow272/sdlclkp_1/sdlclkp_1.tcl`). All sign-off steps
  pass on both rows. CLK->GCLK at tt is 99.7 ps on urow272 and 86.1 ps on
  urow333 (was 99.3 / 85.6; target 90 on urow333). GATE setup was not
  re-measured (`char/latch`).
