# Static-CMOS gates (issue 13, series-parallel half)

NAND, NOR, AND-OR-INVERT and OR-AND-INVERT gates and their AND/OR forms, drawn
from their pull-down network by one Magic procedure, on the 2.72 um row and
lifted by `urowlift retarget` to the 3.33 um row.

    .venv/bin/python cells/gen_gates.py            # cells/gates.json -> cells/urow272/<cell>/<cell>.{tcl,sch,v}
    make cells                                     # .mag from each cell's script (flow/draw.sh)
    make LIB=urow272 CELLS="nand2_1 a21oi_1" -j4 sch drc lvs sim lef xor
    make LIB=urow333 CELLS="nand2_1 a21oi_1" -j4 sch drc lvs sim lef xor
    .venv/bin/python bench/gates_vs_hs.py          # docs/gates_vs_hs.md (beside the kit's hs cells)

## Cells as data

`cells/gates.json` holds every cell: its inputs (the kit's pin names), its
function and its stages.  A stage is `["gate", OUT, PDN, F, WN, WP]` (PDN the
pull-down network from OUT to VGND as nested `["s", ...]` / `["p", ...]`
lists, F fingers per device, WN/WP the nfet_01v8_lvt/pfet_01v8 finger
widths) or `["inv", OUT, IN, NF, WN, WP]`.  `cells/gen_gates.py` writes from
it each cell's drawing script (one `sg_cell` call), its xschem schematic
(devices derived by the same rules as the drawing: the pull-up is the dual of
the pull-down, a pull-up series group in reverse order) and its Verilog model
(the function of the network).  LVS against the schematic proves that the
drawing and the spec agree; the extracted simulation checks every input
combination against the model at tt and ss.

## The procedure (cells/common/gates.tcl)

Its interface is documented at the top of the file.  A gate stage is one N and
one P diffusion strip with shared poly gates 0.48 apart; the input order is a
common Euler trail of the N and P device graphs (searched, fingers included),
so the strips have no break.  Every input has a poly contact and li1 pad in
the N-P gap (two 0.27 poly pads need the 0.48 pitch, poly.2); contact strips
stop 0.17 short of the pads.  The output crosses the gap on li1 in every
column where it sits on both sides and no pad is within 0.34 (li.3); nets that
join more columns run on met1 tracks (above VGND, at the bottom and top of
the P contacts, over the pads for an input whose fingers are apart), chosen so
that met1 keeps m1.2 between nets and stays off the input pads (a router must
land on each pin).  Of all trails, pad places and tracks the narrowest is
drawn.  Two-stage cells (AND/OR, a21o, o21a, nand2b, nor2b) join a gate and an
`sc_stage` inverter through the mid li1 track or on met1 (a two-finger first
stage, as in and2_4, crosses on li1 inside and reaches the inverter on met1).
Drives: a gate stage takes F fingers per device (nand2_2/_4, nor2_2/_4; the
fingers of one input side by side, the pad beyond the end finger so that the
columns between them are free for the output); AND/OR drives widen the
output inverter.

Sizing: we optimise extracted delay.  Every finger starts at the row's full
widths (nfet 0.65, pfet 1.00 on urow272, x1.5 / x1.25 on urow333); where the
worst arc (a rising output through the pfet stack) was slower than the hs
cell's, the nfets were narrowed (0.55 or 0.42: less drain capacitance on the
output) and measured again on the kitref bench (`python -m urowlift.kitref
compare CELL --lib urow333`); the figures are in docs/gates_vs_hs.md.

The retargeter maps site centres onto its x tracks: the procedure widens each
pad's li1 by the room it has and chooses the cell offset (and the gap between
stages) that puts the pins nearest the site centres, so that no cell needs a
site more on the 3.33 row (urow333 sites = urow272 sites for every cell).

## Not done

- nand3_2, nor3_2, nand4_2, nor4_2, a21oi_2, a22oi_2, o21ai_2, o22ai_2: with
  two fingers per device one input's fingers end up apart on both sides of
  another input's, and the one met1 track over the pads cannot join both; the
  procedure reports "no routable layout".  They need a second way to join an
  input (e.g. met1 through the P strip) or two gate stages side by side.
- Speed and area against the hs cells: docs/gates_vs_hs.md (generated); the
  rows that say NO are misses.  Area: nand2_1 and nor2_1 (4 sites, hs 3),
  a21oi_1 and nor3_1 (5, hs 4), and2_2 and or2_2 (7, hs 5): two input pads
  need 0.48 between gates and the output column 0.34 from its pad, so a gate
  of G inputs needs 0.48 (G - 1) + 0.58 between its end columns.
