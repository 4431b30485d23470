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

## Results (2026-12-16, this machine)

Sign-off of urow333 (`make signoff`, table in build/urow333/signoff.md): all
ten cells 0 Magic DRC errors (full, both wrappers), 0 KLayout errors, LVS
match, simulation PASS at tt and ss, no cell equal to a kit hd or hs cell.

Benchmark (`bench/retarget_speed.py`, median of 5): the whole library in
0.027 s of retargeter time (slowest cell buf_8, 5.0 ms); rule-table load 26
ms; Magic's LEF step for all ten cells in one session 0.27 s.

Mission speed targets on the 3.33 row (docs/before_after.md, slower edge,
10 fF, 50 ps slew): inv_1 71.4 ps against <= 61 ps (misses by 10.4 ps,
17 %); buf_8 76.7 ps against <= 62 ps (misses by 14.7 ps, 24 %).  Both are
held back by their rising edge: the P fingers grow only x1.25 with the row
while the N fingers grow x1.5, and pfet_01v8 has about a third of the lvt
nfet's drive, so tpLH stays near twice tpHL.  The cure is a larger P/N ratio
at the source (inv_1 with two P fingers, buf_8's output stage with more P
than N), not a different stretch.
