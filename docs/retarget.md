# urowlift retarget: urow272 (2.72 um) -> urow333 (3.33 um)

    make retarget                       # every urow272 cell -> build/urow333/cells/
    .venv/bin/python -m urowlift.retarget inv_1 --from urow272 --to urow333
    make signoff                        # both libraries, every step
    make before-after                   # docs/before_after.md
    .venv/bin/python bench/retarget_speed.py

## Stages (src/urowlift/retarget.py, one function each)

1. **read** (`magfile.read`): Magic's .mag with magscale, layer sections,
   rects, flabel/rlabel + port lines, properties and subcell uses; anything
   else is an error naming the file and line.
2. **split_rows**: transistors into the N and P device rows of the source
   template (a device outside its row is an error), the rest is routing.
3. **build_graph**, one per axis (networkx): a node per distinct coordinate;
   consecutive coordinates keep their source distance, or the rule table's
   value where the source sits exactly at a rule (li.3, poly.2, difftap.3,
   m1.2, licon.5c, licon.11, li.5, poly.8, licon.14: `RELATIONS`).
   - vertical: lower bounds from the stretch between the two templates' key
     points (rails, N row, gap, P row, height); diffusion and gate edges fixed;
     the rails keep their width; the nwell edge comes from the target template.
   - horizontal: gates keep L and start no earlier than their place scaled
     by the site ratio; everything else packs by the rules; the cell is a
     whole number of target sites (one or two more if it does not fit).
4. **solve**: longest path (Bellman-Ford on negated weights). A positive
   cycle is reported with the constraints that form it.
5. **re-finger policy** (`width_ratio`, `scale_width`): every finger takes
   the same share of the target's diffusion row as of the source's, so
   W' = W x 1.5 (N) and W' = W x 1.25 (P) for 2.72 -> 3.33: we optimise delay
   and the taller row is free.  The stretch must give exactly that W for every
   device, or the cell is refused.  The urow333 schematic netlist is made from
   the urow272 schematic netlist by the same function (never from the layout),
   and LVS compares against it.
6. **snap_pins**: each signal pin's label moves to an x track (0.24 + k 0.48)
   inside its li1 shape, or a li1 stub reaches the nearest track that keeps
   li.3.
7. **write**: .mag (FIXED_BBOX, LEFsite, MASKHINTS_STDCELL/LVTN/NSDM/PSDM from
   the target template), the model renamed, the schematic netlist; all
   computed before anything is written, each file written to a temporary file
   and renamed.  LEF comes from Magic in batch (`make lef`).

The direction comes only from `rules/rows.yaml`: the code has no row height.

## Results

Generated from the build (`make signoff`, then `python -m urowlift.docgen`;
`tests/test_docs.py` fails when a region below is out of date).

Sign-off (`make signoff`; tables in build/<lib>/signoff.md): Magic DRC (full
style, both wrappers), KLayout, LVS without property errors, simulation PASS
at tt and ss, and no cell equal to a kit hd or hs cell:

<!-- generated signoff-summary: python -m urowlift.docgen -->
- urow272: 23 of 23 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
- urow333: 23 of 23 cells clean on every step (Magic DRC full style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)
<!-- end generated signoff-summary -->

Pins on the routing grid after the retarget (li1 pins on an x track, met1
pins on a y track, `python -m urowlift.lefcheck --grid`): each urow333 cell is
a target of rules/targets.yaml (`pins-on-grid/urow333/<cell>`), and a pin off
the grid is a row of `make unmet`.

Benchmark (`bench/retarget_speed.py`, median of 5 per cell; its times are
machine figures and are not regenerated here):

<!-- generated retarget-cells: python -m urowlift.docgen -->
95 cells: every urow272 cell is retargeted to urow333 (`make retarget`) and `bench/retarget_speed.py` times each of them: a211oi_1, a21o_1, a21o_2, a21oi_1, a22oi_1, a31oi_1, and2_1, and2_2, and2_4, and3_1, and3_2, and4_1, and4_2, buf_1, buf_16, buf_2, buf_4, buf_8, clkbuf_1, clkbuf_16, clkbuf_2, clkbuf_4, clkbuf_8, clkinv_1, clkinv_2, clkinv_4, clkinv_8, conb_1, decap_12, decap_4, decap_8, dfrbp_1, dfrtp_1, dfrtp_2, dfstp_1, dfxbp_1, dfxtp_1, dfxtp_2, dfxtp_4, dlclkp_1, dlclkp_4, dlrtp_1, dlxbp_1, dlxtn_1, dlxtp_1, dlygate4_1, doma2222o_2, domor8_cd_1, domor8_cdf_1, domor8_cdf_2, domor8_dfd_1, domor8_k3_1, domor8_sk2_1, fill_1, fill_2, fill_4, fill_8, inv_1, inv_16, inv_2, inv_4, inv_8, mux2_1, mux2_2, mux2_4, mux2i_1, nand2_1, nand2_2, nand2_4, nand2b_1, nand3_1, nand4_1, nor2_1, nor2_2, nor2_4, nor2b_1, nor3_1, nor4_1, o211ai_1, o21a_1, o21a_2, o21ai_1, o22ai_1, o31ai_1, or2_1, or2_2, or2_4, or3_1, or3_2, or4_1, or4_2, sdlclkp_1, tap_1, xnor2_1, xor2_1.
<!-- end generated retarget-cells -->

Every cell got faster on the 3.33 row (docs/before_after.md): the 1.5x / 1.25x
wider fingers win more than the added diffusion and wire capacitance cost.

Mission speed targets on the 3.33 row (rules/targets.yaml, measured on the
kit-reference bench of urowlift.kitref: extracted netlist with C, tt, 50 ps
10-90 % input, 10 fF unless stated, delays 50-50, the worst arc; latches
D->Q transparent, clock gates CLK->GCLK enabled, domino A0 rise -> X rise
0.3 ns into evaluate).  A target not met is also a row of `make unmet`:

<!-- generated speed-targets: python -m urowlift.docgen -->
| target | limit | measured | margin | status |
|---|---|---|---|---|
| speed/urow333/inv_1: inv_1 worst arc, 10 fF | <= 61 ps | 45.1 ps | +15.9 ps | met |
| speed/urow333/buf_8: buf_8 worst arc, 10 fF | <= 62 ps | 55.0 ps | +7.0 ps | met |
| speed/urow333/dlclkp_1: dlclkp_1 worst arc, 10 fF | <= 90 ps | 87.8 ps | +2.2 ps | met |
| speed/urow333/sdlclkp_1: sdlclkp_1 worst arc, 10 fF | <= 90 ps | 87.7 ps | +2.3 ps | met |
| speed/urow333/dlxtp_1/D-Q: dlxtp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 200.8 ps | +9.2 ps | met |
| speed/urow333/dlxtn_1/D-Q: dlxtn_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 209.8 ps | +0.2 ps | met |
| speed/urow333/dlxbp_1/D-Q: dlxbp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 207.1 ps | +2.9 ps | met |
| speed/urow333/dlrtp_1/D-Q: dlrtp_1 D->Q (transparent) worst edge, 10 fF | <= 210 ps | 207.3 ps | +2.7 ps | met |
| speed/urow333/dlclkp_4@40fF: dlclkp_4 CLK->GCLK at 40 fF | <= 123 ps | 86.7 ps | +36.3 ps | met |
| domino-race/urow333/tt: fastest domino A0->X rise, tt, 10 fF | <= 60 ps | 59.1 ps; domor8_cdf_2 | +0.9 ps | met |
| domino-race/urow333/ss: fastest domino A0->X rise, ss 100 C 1.60 V, 10 fF | stated | 84.4 ps; domor8_cdf_2 | - | stated |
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
