# Routed blocks on urow333_site (issue 7)

    make block            # platform, then combo, or8bank, allcells: flow + sign-off (part of make check)
    make block-compare    # the OR8 bank from the kit's hs cells on the flow's sky130hs platform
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
  buffer `buf_2`. Fill: `decap_8`, `fill_2`, `fill_1`. The domino gates,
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
  (process data). There are no antenna diodes in the library, so antenna
  repair is off. The router reports 0 antenna violations on all three blocks.

## Blocks (`flow/blocks/`)

| block | what | cells |
|---|---|---|
| `combo` | combinational only, so it needs no clocked Liberty: `y = ~a` and constants (synthesised: inv_1, conb_1, buf_2 port buffers), buf_8 and inv_4 by hand | 16 logic + tap/fill/decap |
| `or8bank` | the OR8 bank, structural (`or8bank.v`): 8 lanes × (dlclkp_1 on en[i], 8 × dlxtn_1 on the gated clock, domor8_cdf_1 on the gated clock, dlxtp_1 on the gated clock) | 88 + CTS buffers |
| `allcells` | every urow333 cell: synthesised latches (dlxtn_1, dlxtp_1), clock gate (dlclkp_1), inverters, tie, port buffers; CTS clkbuf_4; by hand dlclkp_4, sdlclkp_1, dlrtp_1, dlxbp_1, the five domino gates, buf_8, inv_4, clkbuf_4; tap_1, fill_1, fill_2, decap_8 from the flow | all 22 |
| `or8bank_hs` | comparison: the same bank from kit hs cells (dlclkp_1, dlxtn_1, dlxtp_1 by hand, a static OR8 per lane from synthesis) on `$FLOW_HOME/platforms/sky130hs`, same SDC, same core utilisation (40 %) | routed and timed only |

Both banks use one SDC (`flow/blocks/or8bank/constraint.sdc`): clk 2.0 ns,
inputs 0.8 ns after the edge, outputs 0.4 ns, 5 fF loads. The input delay is
set later than the clock's insertion delay through the clock gate and its
tree. With 0.4 ns, the hs bank got 64 hold delay cells on its inputs. One
exception applies only when the block has domino gates: no hold path through
their A0..A7 pins. While CLK is low the gate is precharged and X stays low
whatever the inputs do. The precharge itself (CLK falling, X falling) is
still checked against the output latch's hold.

### Domino choice: `domor8_cdf_1`

The input latches are transparent while the gated clock is low, so the
inputs change (and may rise) during precharge. A footless gate (`cd_1`)
conducts through its pull-down network against its precharge pfet whenever
an input is high during precharge. The footer of `cdf_1` (gate = CLK) opens
that path. On urow333 `cdf_1` is also the faster of the two conventional
gates, at the larger margin (docs/domino.md, docs/retarget.md; extracted, tt):

| | A0->X 10 fF, 50 ps (docs/retarget.md) | protocol margin t_clk_x on urow333 (docs/domino.md) | sites |
|---|---|---|---|
| cd_1 | 137.2 ps | 54.1 ps | 17 |
| **cdf_1** | **131.8 ps** | **114.0 ps** | 18 |
| dfd_1 / k3_1 / sk2_1 | 220.6 / 232.5 / 214.9 ps | 21.3 / 129.1 / 5.5 ps | 46 / 44 / 46 |

The diode-footed gates are about 1.6x slower and 2.5x wider, so they are not used here.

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
7. **sta**: OpenSTA with our Liberty at tt (25 C, 1.80 V) and ss (100 C,
   1.60 V), `6_final.v`, `6_final.sdc`, and the flow's SPEF (OpenRCX, typical
   RC, also used at ss), propagated clocks. Worst setup and hold slack, TNS,
   and `report_power` (OpenSTA default activities) at tt. "Met" means both
   slacks are >= 0.

Planted faults (`tests/test_block.py`, on `combo`):
- a 0.07 um cut across a routed met1 wire fails Magic (met1.2) and the KLayout deck (m1.2);
- an inverter's input and output swapped in the schematic netlist fails LVS, while the unchanged netlist still matches;
- a 0.05 ns clock gives a negative setup slack.

## Results

Produced by `make block` and `make block-compare` (`python -m urowlift.block report`), 2026-12-17.
**or8bank and allcells were routed with a stub Liberty for the clocked cells.**
That stub was flow-local, in build/, never committed; it was passed as
`UROW_BLOCK_EXTRA_LIBS=<lib> python -m urowlift.block run ...`, which marks
the result `stub_liberty`, skips OpenSTA, and
makes `test_block_is_signed_off` fail. Its timing is not
reported. Their DRC and LVS are real; their timing, power and final area are
still to come (see below).

| block | platform | logic cells | cell area (um2) | core (um2) | utilisation | period (ns) | tt setup / hold slack (ns) | ss setup / hold slack (ns) | power tt (mW) | DRC Magic / KLayout | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| combo | urow333 | 16 | 182.2 | 2305 | 7.9 % | 1.0 | 0.421 / 0.409 | 0.338 / 0.412 | 0.040 | 0 / 0 | match |
| or8bank (stub) | urow333 | 91 | 2346.5 | 5169 | 45.4 % | 2.0 | pending | pending | pending | 0 / 0 | match |
| allcells (stub) | urow333 | 103 | 1804.6 | 4635 | 38.9 % | 4.0 | pending | pending | pending | 0 / 0 | match |
| or8bank_hs | sky130hs | 139 | 2447.2 | 4667 | 52.4 % | 2.0 | 0.504 / 0.218 | (no ss Liberty in the platform) | 2.208 | not signed off | - |

Cell area counts the logic cells and taps (not fill or decap). Utilisation
is that area over the core area.

- The hs bank's 139 cells are the 88 of the design, 27 clkbuf_4 (CTS), 8
  nand2 + 16 nor4 (the static OR8s), and 8 clock-delay inverters inserted
  for hold. The static OR passes a new input to the output latch on the
  same edge that closes the latch, which is a real race.
- The urow333 bank's 91 = 88 + 3 clkbuf_4, from a stub run with the flow's
  timing repair on. Its area, timing and power are stub figures until the
  real Liberty lands, so they are not yet comparable with the hs bank's.

## Step times

Seconds from `signoff.json`, all three blocks run with `taskset -c 0,1`
(2 cores). or8bank and allcells were run with the stub Liberty, so there is
no STA time for them.

| step | combo | or8bank | allcells |
|---|---|---|---|
| flow (synthesis to merged GDS) | 26.3 | 38.0 | 43.0 |
| of which: CTS / global route / detailed route / GDS merge (the flow's own table) | 1 / 0 / 0 / 2 | 1 / 2 / 7 / 2 | 1 / 5 / 11 / 2 |
| area, netlist | 0.4 | 0.4 | 0.4 |
| Magic DRC (full) | 1.3 | 1.9 | 2.2 |
| KLayout deck | 4.0 | 5.8 | 5.5 |
| Magic extraction | 5.0 | 24.0 | 20.8 |
| netgen LVS | 0.1 | 0.1 | 0.2 |
| OpenSTA tt + ss | 0.1 | - | - |
| **block total** | 37 | 70 | 72 |

`make block` therefore takes about 3 min on 2 cores. The rest of `make
check` takes about 11 min on 2 cores, so the whole run is near 15 min
against the 60-minute budget. Most of the flow's time is the start-up of its
many short steps, not the work itself. The real Liberty adds OpenSTA (under
1 s) and real timing repair; the stub run already included the repair steps.
The hs comparison takes 88 s on 4 cores and is not part of make check.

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

## Still to do when the clocked Liberty is merged

`lib/urow333/*.lib` has only the 10 combinational cells today.
`urowlift.block` refuses to run a block whose cells lack Liberty timing, and
names the cells. With the real Liberty, `make block` must be rerun, and then
`tests/test_block.py::test_block_is_signed_off[or8bank|allcells]` must pass.
They need:

- timing (tt and ss), power and final area of `or8bank` and `allcells`. The
  flow's hold repair will run with real figures. Watch the capture of X by
  `dlxtp_1`, which closes on the same gated-clock edge that starts the
  domino's precharge;
- the comparison rows above with real figures.
