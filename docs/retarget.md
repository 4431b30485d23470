# urowlift retarget: urow272 (2.72 um) -> urow333 (3.33 um)

    make retarget                       # every urow272 cell -> build/urow333/cells/
    .venv/bin/python -m urowlift.retarget inv_1 --from urow272 --to urow333
    make signoff                        # both libraries, every step
    make before-after                   # docs/before_after.md
    .venv/bin/python bench/retarget_speed.py

## Stages (src/urowlift/retarget.py, one function each)

1. **read** (`magfile.read`): Magic's .mag with magscale, layer sections,
   rects, flabel/rlabel + port lines, properties and subcell uses; anything
   else is an error naming the file and line.  A shape other than the nwell
   outside FIXED_BBOX is refused.
2. **split_rows**: transistors into the N and P device rows of the source
   template (a device outside its row is an error), the rest is routing.
3. **strip_rails**: the rail contacts come out (they are redrawn on the
   target's site centres at the end) and the li1/met1 rail strip they sat
   in becomes one full-width rectangle.
4. **compaction_constraints**, one graph per axis.  A node is a distinct
   source coordinate; coordinates keep their order (the map is monotone, so
   every plane keeps its topology).  Along the axis, per band of the other
   axis, the merged intervals of each layer union give the constraints, and
   **every distance is at least min(source distance, rule), never the source
   gap itself**: widths (difftap.1, poly.1a, licon.1, li.1, ct.1, m1.1,
   nwell.1; gate length exact), spacings including the corners of bands
   closer than the rule (difftap.3, poly.2, licon.2, li.3, ct.2, m1.2,
   nwell.2a, poly.4, poly.5, licon.14, licon.9+psdm.5a, licon.11,
   difftap.9), enclosures including the corners (licon.5c/5a, licon.7,
   licon.8a/8, li.5, m1.5/m1.4, poly.7 along x, poly.8 along y,
   difftap.8), half of each spacing rule to a cell side a shape does not
   touch (the neighbour keeps the other half), and small li1/met1 shapes
   keep their area (li.6, m1.6).  A source distance below a rule is legal
   there only because the rule holds another way, so it is kept; a
   directional enclosure the source meets along x needs only its all-round
   value along y.  All values come from rules/rows.yaml (`COMPACT_RULES`).
5. **_solve_y**: diffusion outlines, gate edges (width policy) and the
   nwell edge fixed by the target template, the rails move with their row
   edge, everything else starts where the stretch between the two templates
   puts it (lower bounds).  Where the target row is shorter (the reverse
   retarget) and the squeeze leaves a rule short with a fixed edge above,
   the free coordinates take the lowest places the rules allow instead.
6. **_solve_x**: longest path from the left edge, then **pins on the x
   tracks as part of the solve**: a pin label is its own pair of nodes, a
   square one contact wide that must stay inside its li1 (or met1) shape in
   every band it covers; track alignment is not a difference constraint,
   so it is solved as the least fixed point of a monotone iteration (a pin
   off its track gets a lower bound at the next track and the graph is
   solved again; any legal placement with pins on tracks lies above every
   iterate, so the first one found is the narrowest).  The cell is then the
   smallest whole number of sites that holds the result (fillers, decaps and
   taps keep their sites: they are named by their width).
7. **longest_path**: queue-based Bellman-Ford over the difference
   constraints.  A positive cycle means the constraints cannot all hold: it
   is reported with the constraints that form it (`cannot fit along y:
   positive cycle ...`).
8. **re-finger policy** (`width_ratio`, `scale_width`): every finger takes
   the same share of the target's diffusion row as of the source's, so
   W' = W x 1.5 (N) and W' = W x 1.25 (P) for 2.72 -> 3.33 and the inverse
   back.  The layout must give exactly that W for every device, or the cell
   is refused.  The target schematic netlist is made from the source
   schematic netlist by the same function (never from the layout), and LVS
   compares against it.
9. **write**: .mag (FIXED_BBOX, LEFsite, MASKHINTS_STDCELL/LVTN/NSDM/PSDM from
   the target template), rail contacts on every target site centre, the
   model renamed, the schematic netlist; all computed before anything is
   written, each file written to a temporary file and renamed.  LEF comes
   from Magic in batch (`make lef`).

The direction comes only from `rules/rows.yaml`: the code has no row height,
and one rule table drives both directions.

## The reverse retarget and the round trip (issue 12 item 5)

    .venv/bin/python -m urowlift.retarget --from urow333 --to urow272     # -> build/urow272r/
    make roundtrip          # LIB=urow272r sch drc lvs sim lef xor, then docs/roundtrip.md
    make LIB=urow272r -j4 drc lvs sim  # any step, like LIB=urow272

Lifting onto the row of a drawn library never overwrites it: the cells form
the library `urow272r` (`--lib` names it; the default is `<to>r` when
`cells/<to>/` exists).  urow272r cells sit on `urow272_site`, are signed
off exactly like urow272 cells (both DRC decks between taps and in the
array, LVS against the netlist the retargeter derived from the urow333
one, extracted simulation at tt and ss) and their LEF goes to
build/urow272r/lef/, never lib/.  docs/roundtrip.md holds the table.

## Results

Generated from the build (`make signoff`, then `python -m urowlift.docgen`;
`tests/test_docs.py` fails when a region below is out of date).

Sign-off (`make signoff`; tables in build/<lib>/signoff.md): Magic DRC (full
style, both wrappers), KLayout, LVS without property errors, simulation PASS
at tt and ss, and no cell equal to a kit hd or hs cell:

<!-- generated signoff-summary: python -m urowlift.docgen -->
- urow272: 103 of 103 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
- urow333: 103 of 103 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
<!-- end generated signoff-summary -->

Pins on the routing grid after the retarget (li1 pins on an x track, met1
pins on a y track, `python -m urowlift.lefcheck --grid`): each urow333 cell is
a target of rules/targets.yaml (`pins-on-grid/urow333/<cell>`), and a pin off
the grid is a row of `make unmet`.

Benchmark (`bench/retarget_speed.py`, median of 5 per cell; its times are
machine figures and are not regenerated here):

<!-- generated retarget-cells: python -m urowlift.docgen -->
103 cells: every urow272 cell is retargeted to urow333 (`make retarget`) and `bench/retarget_speed.py` times each of them: a211oi_1, a21o_1, a21o_2, a21oi_1, a21oi_2, a22oi_1, a31oi_1, and2_1, and2_2, and2_4, and3_1, and3_2, and4_1, and4_2, buf_1, buf_16, buf_2, buf_4, buf_8, clkbuf_1, clkbuf_16, clkbuf_2, clkbuf_4, clkbuf_8, clkinv_1, clkinv_2, clkinv_4, clkinv_8, conb_1, decap_12, decap_4, decap_8, dfrbp_1, dfrtp_1, dfrtp_2, dfstp_1, dfxbp_1, dfxtp_1, dfxtp_2, dfxtp_4, dlclkp_1, dlclkp_4, dlrtp_1, dlxbp_1, dlxtn_1, dlxtp_1, dlygate4_1, doma2222o_2, domor8_cd_1, domor8_cdf_1, domor8_cdf_2, domor8_dfd_1, domor8_k3_1, domor8_sk2_1, fill_1, fill_2, fill_4, fill_8, inv_1, inv_16, inv_2, inv_4, inv_8, mux2_1, mux2_2, mux2_4, mux2i_1, nand2_1, nand2_2, nand2_4, nand2b_1, nand3_1, nand3_2, nand4_1, nand4_2, nor2_1, nor2_2, nor2_4, nor2b_1, nor3_1, nor3_2, nor4_1, nor4_2, o211ai_1, o21a_1, o21a_2, o21ai_1, o21ai_2, o22ai_1, o31ai_1, or2_1, or2_2, or2_4, or3_1, or3_2, or4_1, or4_2, sdlclkp_1, tap_1, xnor2_1, xnor2_2, xor2_1, xor2_2.
<!-- end generated retarget-cells -->

### The compacting retargeter (issue 17), measured 2026-12-16

Sign-off (`make LIB=urow333 -j8 sch magic-drc lvs sim lef`, `make LIB=urow333
klayout xor`; table in build/urow333/signoff.md): all 95 urow333 cells (the
23 of release 1 and the 72 merged from the other branches) have 0 Magic DRC
errors (full style, between taps and in the array), 0 KLayout errors, an LVS
match without property errors, simulation PASS at tt and ss, and no cell
equal to a kit hd or hs cell.  Every signal and clock pin sits on an x track
(tests/test_retarget.py::test_every_pin_sits_on_an_x_track).  The
hand-drawn awkward-pin cases (tests/cases/retarget/: awk_nand2, awk_inv2m)
are clean on urow272, lift without growing and without refusal, and are
clean and function-checked on urow333 (tests/test_retarget_cases.py).

Sites (table below): of the 23 release-1 cells none grows and 18 are
narrower than their urow272 source.  Of the 72 merged cells 5 grow by one
site (after the last merge of main, which redrew 21 of them): a22oi_1,
nand2_2, nand2_4, nor2_2 and o22ai_1 are rows of `make unmet`
(rules/targets.yaml `no-growth/urow333/<cell>`).  Each fits in its source sites with the pins left where
compaction puts them; what costs the site is a pin track together with the
solver's nodes: a node is a source x coordinate, so two unrelated edges
that the drawing procedures put on the same x (nand2_2: the right edge of
B's li1 pad and the left edge of a diffusion contact in the N row) move
together for good, and the pin's push onto its track drags the other one.
The fix is a node per shape edge with ordering only between shapes that
face each other (a visibility graph), not done in this session.

Delay: compaction packs to the rule values, and some cells got slower than
with the previous retargeter (docs/before_after.md against its previous
version): dlxbp_1 D->Q 207.1 -> 211.6 ps (the mission target <= 210 ps is
now missed by 1.6 ps), dlxtp_1 200.8 -> 205.1, domor8_cd_1 153.2 -> 159.9,
domor8_k3_1 143.8 -> 148.0, buf_2 81.8 -> 84.6 ps; others are within 1 ps
or faster.  The internal nets' extracted capacitance rose where wires came
closer (dlxbp_1 3.13 -> 3.28 fF).  Since delay comes first, the retargeter has
`--spread` (`_spread`): inside the smallest legal width, every coordinate
starts no earlier than its source place scaled to the new width, capped at
the greatest place the constraints allow (the least solution above these
bounds then stays inside the width), pins on their tracks.  Measured on four
cells (the same site counts; Magic DRC, KLayout and LVS clean; extracted
delay as docs/before_after.md; script in the session report):

| cell | sites | compacted (default) | --spread | previous retargeter |
|---|---|---|---|---|
| dlxbp_1 D->Q | 15 | 211.6 ps | 206.9 ps | 207.1 ps (16 sites) |
| dlxtp_1 D->Q | 12 | 205.1 ps | 201.4 ps | 200.8 ps (13 sites) |
| domor8_cd_1 A0->X | 16 | 159.9 ps | 158.9 ps | 153.2 ps (17 sites) |
| buf_2 A->X | 6 | 84.6 ps | 82.9 ps | 81.8 ps (6 sites) |

It is not the default yet.  A full sign-off of the 95 cells with spreading
as the default (session of 2026-12-16, 18:51-19:02) was clean in Magic DRC,
LVS and simulation but gave KLayout npc.2 errors on three cells (decap_4,
mux2i_1, nor2b_1): the nitride poly cut the deck grows 0.1 um around each
poly contact must either merge with its neighbour's or keep 0.27 um from it,
so two poly contacts may be at most 0.20 um or at least 0.47 um apart.
Spreading moved some pairs into the gap between.  That rule is disjunctive
(not one difference constraint); the next step is to add it to the graph as
"stay merged where the source is merged (<= 0.20), else at least
min(source, 0.47)", then make spreading the default and re-run make signoff,
make roundtrip and make before-after.  The default stays the compacted
result that is signed off here.

Wide cells against the row's taps: the flow's `tapcell -distance 14` puts a
tap every floor(28 / 0.48) = 58 sites, so the widest free run is 57 sites =
27.36 um.  After compaction the widest urow333 cell is domor8_dfd_1 at 53
sites = 25.44 um (it was 58 sites = 27.84 um): every cell fits between two
taps, none needs its own taps (column "row taps" below).

Benchmark (`.venv/bin/python bench/retarget_speed.py --reps 3`, median of 3
per cell, measured while other sign-offs loaded the 8 cores to a load
average of ~20): the whole library (95 cells) in 5.9 s from urow272 to
urow333 and 4.8 s back to urow272r, against the 30 s target; slowest cells
doma2222o_2 0.38 s forward and domor8_sk2_1 0.48 s back (the biggest
graphs); rule-table load with the kit check 0.11 s; Magic's LEF step for all
95 cells in one batch session 1.2 s.  (With the 23 release-1 cells at a
load average of ~35: 4.6 s and 5.1 s.)

The reverse retarget (issue 12 item 5, `make roundtrip`, table in
docs/roundtrip.md; the 23 release-1 cells, signed off and measured; the 72
merged cells are lifted back for the sites column below only, not signed
off on the 2.72 row in this session): 21 of the 23 urow333 cells lift back and are clean on
the 2.72 row in both DRC decks (between taps and in the array), match in
LVS and pass the extracted simulation at tt and ss (build/urow272r/
signoff.md).  Two are refused with a positive cycle along y, dlclkp_4 and
dlrtp_1: a stack of two poly-contact pads between a partial-height nfet and
a partial-height pfet needs 0.025 um more than the 2.72 row leaves between
the two gates' fixed edges (the chain is printed by the retargeter).  The
round-trip cells that came back wider grew because of the pins: the
retargeter puts every pin on the target's x tracks, and the drawn urow272
cells do not (their input pads sit 0.48 apart, so on a 0.46 grid each needs
two tracks); with the pins left where compaction puts them every one of
them is as narrow as the drawn cell or narrower (column "pins free").

Delay and energy before/after: docs/before_after.md (`make before-after`).

Mission speed targets on the 3.33 row (rules/targets.yaml, measured on the
kit-reference bench of urowlift.kitref: extracted netlist with C, tt, 50 ps
10-90 % input, 10 fF unless stated, delays 50-50, the worst arc; latches
D->Q transparent, clock gates CLK->GCLK enabled, domino A0 rise -> X rise
0.3 ns into evaluate).  A target not met is also a row of `make unmet`:

<!-- generated speed-targets: python -m urowlift.docgen -->
| target | limit | measured | margin | status |
|---|---|---|---|---|
| speed/urow333/inv_1: inv_1 worst arc, 10 fF | <= 61 ps | 45.0 ps | +16.0 ps | met |
| speed/urow333/buf_8: buf_8 worst arc, 10 fF | <= 62 ps | 54.6 ps | +7.4 ps | met |
| speed/urow333/dlclkp_1: dlclkp_1 worst arc, 10 fF | <= 90 ps | 87.8 ps | +2.2 ps | met |
| speed/urow333/sdlclkp_1: sdlclkp_1 worst arc, 10 fF | <= 90 ps | 87.8 ps | +2.2 ps | met |
| speed/urow333/dlxtp_1/D-Q: dlxtp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 205.1 ps | +4.9 ps | met |
| speed/urow333/dlxtn_1/D-Q: dlxtn_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 208.9 ps | +1.1 ps | met |
| speed/urow333/dlxbp_1/D-Q: dlxbp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 211.6 ps | -1.6 ps | unmet |
| speed/urow333/dlrtp_1/D-Q: dlrtp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 208.1 ps | +1.9 ps | met |
| speed/urow333/dlclkp_4@40fF: dlclkp_4 CLK->GCLK at 40 fF | <= 123 ps | 86.8 ps | +36.2 ps | met |
| domino-race/urow333/tt: fastest domino A0->X rise, tt, 10 fF | <= 60 ps | 58.1 ps; domor8_cdf_2 | +1.9 ps | met |
| domino-race/urow333/ss: fastest domino A0->X rise, ss 100 C 1.60 V, 10 fF | stated | 82.7 ps; domor8_cdf_2 | - | stated |
<!-- end generated speed-targets -->

The paragraphs below are the design record of the source changes: their
figures were measured on the drawings of the time (docs/before_after.md has
today's).

inv_1 and buf_8 met their targets only after a change at the source. The
retargeter widens P fingers x1.25 and N fingers x1.5, and pfet_01v8 has about
a third of the lvt nfet's drive. With the old drawings (P/N 1.00/0.65 per
finger) the rising edge was slow: inv_1 tpLH 71.4 ps against tpHL 36.3 ps,
and buf_8's A fall -> X fall 76.7 ps, because its 3-finger input stage's pfets
charged the 8 output gates. The width policy stays as it is, since it is
shared by 23 cells. The two drawings give their rising edges more P instead;
`sc_stage`'s `nfn` makes the extra fingers pfet-only:

- inv_1: pfet 2 x 1.00 (the second finger pfet-only), nfet 0.65, 4 sites
  instead of 3. Edges 38.1 / 45.1 ps on urow333 and 49.1 / 50.4 ps on urow272.
  The cost is input capacitance. The gate area on A (ANTENNAGATEAREA in
  lib/urow333/*.lef) goes from 0.334 to 0.521 um^2, +56 %.
- buf_8: input stage of 6 fingers, nfet on 4 (4 x 0.65) and pfet on all 6
  (6 x 1.00), then the same 8 x (0.65/1.00) output stage; 17 sites instead of
  14. Edges 51.3 / 55.0 ps on urow333 and 55.7 / 56.8 ps on urow272. The
  gate area on A goes from 1.001 to 1.710 um^2, +71 %. Other input stages we
  tried, each extracted and measured like docs/before_after.md (urow333):
  5 fingers with N on 3: 59.2 ps; 6 fingers with N on 3: 58.1 ps; 6 full
  fingers: 56.6 ps; 7 fingers with N on 4: 52.2 ps. Any of them can be
  remeasured by changing the spec in buf_8.tcl, then `make signoff` and
  `make before-after`.
- buf_2 (no target) got the same kind of fix, in the same 6 sites: its input
  stage's pfet went from 0.64 to a full 1.00 finger. That takes it from 100.7 to
  81.8 ps on urow333 (106.6 -> 93.5 on urow272). The gate area on A goes
  from 0.215 to 0.282 um^2.

The five drive-1 domino gates are sized
at the source to one iso-delay, 135 ps at 5 fF, set by the slowest variant that
still fits between taps (docs/domino.md), so they are not meant to meet 60 ps;
`domor8_cdf_2` is the footed gate sized for speed at 10 fF and meets it.

## Sites before and after

<!-- sites: generated by `make sites` (python -m urowlift.roundtrip --sites docs/retarget.md) -->

| cell | urow272 (source) | urow333 before (at efa95d6) | urow333 now | change vs source | urow333 width (um) | row taps (gap 27.36 um) | urow272r (round trip) |
|---|---|---|---|---|---|---|---|
| a211oi_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| a21o_1 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| a21o_2 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| a21oi_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| a22oi_1 | 6 | - | 7 | +1 | 3.36 | fits (24.00 um to spare) | 7 |
| a31oi_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| and2_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| and2_2 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| and2_4 | 10 | - | 10 | +0 | 4.80 | fits (22.56 um to spare) | 11 |
| and3_1 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| and3_2 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| and4_1 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| and4_2 | 9 | - | 9 | +0 | 4.32 | fits (23.04 um to spare) | 9 |
| buf_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| buf_16 | 26 | - | 23 | -3 | 11.04 | fits (16.32 um to spare) | 24 |
| buf_2 | 6 | 6 | 6 | +0 | 2.88 | fits (24.48 um to spare) | 7 |
| buf_4 | 9 | - | 8 | -1 | 3.84 | fits (23.52 um to spare) | 9 |
| buf_8 | 17 | 17 | 15 | -2 | 7.20 | fits (20.16 um to spare) | 16 |
| clkbuf_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| clkbuf_16 | 24 | - | 22 | -2 | 10.56 | fits (16.80 um to spare) | 23 |
| clkbuf_2 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 7 |
| clkbuf_4 | 9 | 9 | 8 | -1 | 3.84 | fits (23.52 um to spare) | 9 |
| clkbuf_8 | 13 | - | 12 | -1 | 5.76 | fits (21.60 um to spare) | 12 |
| clkinv_1 | 4 | - | 3 | -1 | 1.44 | fits (25.92 um to spare) | 5 |
| clkinv_2 | 4 | - | 3 | -1 | 1.44 | fits (25.92 um to spare) | 5 |
| clkinv_4 | 8 | - | 7 | -1 | 3.36 | fits (24.00 um to spare) | 7 |
| clkinv_8 | 14 | - | 12 | -2 | 5.76 | fits (21.60 um to spare) | 13 |
| conb_1 | 5 | 5 | 4 | -1 | 1.92 | fits (25.44 um to spare) | 6 |
| decap_12 | 12 | - | 12 | +0 | 5.76 | fits (21.60 um to spare) | 12 |
| decap_4 | 4 | - | 4 | +0 | 1.92 | fits (25.44 um to spare) | 4 |
| decap_8 | 8 | 8 | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| dfrbp_1 | 29 | - | 29 | +0 | 13.92 | fits (13.44 um to spare) | 30 |
| dfrtp_1 | 26 | - | 26 | +0 | 12.48 | fits (14.88 um to spare) | 27 |
| dfrtp_2 | 28 | - | 28 | +0 | 13.44 | fits (13.92 um to spare) | 29 |
| dfstp_1 | 30 | - | 28 | -2 | 13.44 | fits (13.92 um to spare) | 29 |
| dfxbp_1 | 24 | - | 24 | +0 | 11.52 | fits (15.84 um to spare) | 25 |
| dfxtp_1 | 22 | - | 21 | -1 | 10.08 | fits (17.28 um to spare) | 22 |
| dfxtp_2 | 24 | - | 23 | -1 | 11.04 | fits (16.32 um to spare) | 23 |
| dfxtp_4 | 28 | - | 27 | -1 | 12.96 | fits (14.40 um to spare) | 27 |
| dlclkp_1 | 21 | 21 | 19 | -2 | 9.12 | fits (18.24 um to spare) | 21 |
| dlclkp_4 | 46 | 46 | 42 | -4 | 20.16 | fits (7.20 um to spare) | not built |
| dlrtp_1 | 18 | 18 | 17 | -1 | 8.16 | fits (19.20 um to spare) | not built |
| dlxbp_1 | 16 | 18 | 15 | -1 | 7.20 | fits (20.16 um to spare) | 17 |
| dlxtn_1 | 13 | 15 | 12 | -1 | 5.76 | fits (21.60 um to spare) | 14 |
| dlxtp_1 | 13 | 14 | 12 | -1 | 5.76 | fits (21.60 um to spare) | 14 |
| dlygate4_1 | 11 | - | 11 | +0 | 5.28 | fits (22.08 um to spare) | 12 |
| doma2222o_2 | 56 | - | 53 | -3 | 25.44 | fits (1.92 um to spare) | 57 |
| domor8_cd_1 | 17 | 17 | 16 | -1 | 7.68 | fits (19.68 um to spare) | 24 |
| domor8_cdf_1 | 18 | 18 | 16 | -2 | 7.68 | fits (19.68 um to spare) | 25 |
| domor8_cdf_2 | 55 | 56 | 52 | -3 | 24.96 | fits (2.40 um to spare) | 53 |
| domor8_dfd_1 | 50 | 58 | 47 | -3 | 22.56 | fits (4.80 um to spare) | 55 |
| domor8_k3_1 | 42 | 42 | 38 | -4 | 18.24 | fits (9.12 um to spare) | 47 |
| domor8_sk2_1 | 51 | 51 | 47 | -4 | 22.56 | fits (4.80 um to spare) | 56 |
| fill_1 | 1 | 1 | 1 | +0 | 0.48 | fits (26.88 um to spare) | 1 |
| fill_2 | 2 | 2 | 2 | +0 | 0.96 | fits (26.40 um to spare) | 2 |
| fill_4 | 4 | - | 4 | +0 | 1.92 | fits (25.44 um to spare) | 4 |
| fill_8 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| inv_1 | 4 | 4 | 3 | -1 | 1.44 | fits (25.92 um to spare) | 5 |
| inv_16 | 18 | - | 16 | -2 | 7.68 | fits (19.68 um to spare) | 17 |
| inv_2 | 4 | - | 3 | -1 | 1.44 | fits (25.92 um to spare) | 5 |
| inv_4 | 6 | 6 | 5 | -1 | 2.40 | fits (24.96 um to spare) | 5 |
| inv_8 | 10 | - | 9 | -1 | 4.32 | fits (23.04 um to spare) | 9 |
| mux2_1 | 11 | - | 10 | -1 | 4.80 | fits (22.56 um to spare) | 11 |
| mux2_2 | 12 | - | 11 | -1 | 5.28 | fits (22.08 um to spare) | 12 |
| mux2_4 | 19 | - | 18 | -1 | 8.64 | fits (18.72 um to spare) | 19 |
| mux2i_1 | 9 | - | 8 | -1 | 3.84 | fits (23.52 um to spare) | 9 |
| nand2_1 | 4 | - | 4 | +0 | 1.92 | fits (25.44 um to spare) | 4 |
| nand2_2 | 6 | - | 7 | +1 | 3.36 | fits (24.00 um to spare) | 7 |
| nand2_4 | 10 | - | 11 | +1 | 5.28 | fits (22.08 um to spare) | 11 |
| nand2b_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| nand3_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| nand4_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| nor2_1 | 4 | - | 4 | +0 | 1.92 | fits (25.44 um to spare) | 4 |
| nor2_2 | 6 | - | 7 | +1 | 3.36 | fits (24.00 um to spare) | 7 |
| nor2_4 | 10 | - | 10 | +0 | 4.80 | fits (22.56 um to spare) | 11 |
| nor2b_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| nor3_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| nor4_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| o211ai_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| o21a_1 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| o21a_2 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| o21ai_1 | 5 | - | 5 | +0 | 2.40 | fits (24.96 um to spare) | 5 |
| o22ai_1 | 6 | - | 7 | +1 | 3.36 | fits (24.00 um to spare) | 7 |
| o31ai_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| or2_1 | 6 | - | 6 | +0 | 2.88 | fits (24.48 um to spare) | 6 |
| or2_2 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| or2_4 | 10 | - | 9 | -1 | 4.32 | fits (23.04 um to spare) | 10 |
| or3_1 | 7 | - | 7 | +0 | 3.36 | fits (24.00 um to spare) | 7 |
| or3_2 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| or4_1 | 8 | - | 8 | +0 | 3.84 | fits (23.52 um to spare) | 8 |
| or4_2 | 9 | - | 9 | +0 | 4.32 | fits (23.04 um to spare) | 9 |
| sdlclkp_1 | 26 | 26 | 23 | -3 | 11.04 | fits (16.32 um to spare) | 25 |
| tap_1 | 1 | 1 | 1 | +0 | 0.48 | own well and substrate taps | 1 |
| xnor2_1 | 9 | - | 9 | +0 | 4.32 | fits (23.04 um to spare) | 9 |
| xor2_1 | 9 | - | 9 | +0 | 4.32 | fits (23.04 um to spare) | 9 |

urow333 cells that grew under the retarget: a22oi_1, nand2_2, nand2_4, nor2_2, o22ai_1.  Round-trip cells wider than the drawn urow272 cell (cause: docs/roundtrip.md): a22oi_1 (6 -> 7), and2_4 (10 -> 11), buf_2 (6 -> 7), clkbuf_2 (6 -> 7), clkinv_1 (4 -> 5), clkinv_2 (4 -> 5), conb_1 (5 -> 6), dfrbp_1 (29 -> 30), dfrtp_1 (26 -> 27), dfrtp_2 (28 -> 29), dfxbp_1 (24 -> 25), dlxbp_1 (16 -> 17), dlxtn_1 (13 -> 14), dlxtp_1 (13 -> 14), dlygate4_1 (11 -> 12), doma2222o_2 (56 -> 57), domor8_cd_1 (17 -> 24), domor8_cdf_1 (18 -> 25), domor8_dfd_1 (50 -> 55), domor8_k3_1 (42 -> 47), domor8_sk2_1 (51 -> 56), inv_1 (4 -> 5), inv_2 (4 -> 5), nand2_2 (6 -> 7), nand2_4 (10 -> 11), nor2_2 (6 -> 7), nor2_4 (10 -> 11), o22ai_1 (6 -> 7).

Re-fingering candidates on urow333 (parallel fingers whose total width fits in fewer fingers of the taller diffusion; not re-fingered yet):

| cell | device | gate | source/drain | fingers now | W total (um) | fingers of 0.975 (N) / 1.25 (P) um |
|---|---|---|---|---|---|---|
| dlclkp_4 | pfet | M | NB/VPWR | 8 | 7.200 | 6 |
| dlclkp_4 | pfet | CLK | NB/VPWR | 8 | 7.200 | 6 |
| dlclkp_4 | pfet | NB | GCLK/VPWR | 8 | 7.200 | 6 |
| dlclkp_4 | nfet | NB | GCLK/VGND | 8 | 5.400 | 6 |
| domor8_dfd_1 | pfet | CLK | VPWR/dyn | 3 | 2.070 | 2 |
| domor8_sk2_1 | pfet | CLK | VPWR/dyn | 3 | 2.070 | 2 |

<!-- end of sites -->
