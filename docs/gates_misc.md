# Inverters, buffers, the delay cell, mux/xor and physical cells (issue 13, second half)

    python char/chain/gen.py                 # inverter/buffer/delay cells: .tcl, .sch, .v from char/chain/specs.json
    python char/complex/gen.py               # mux/xor cells: .sch, .v (their .tcl are a few lines by hand)
    flow/draw.sh urow272 <cell>              # .mag from the .tcl (or make cells)
    make LIB=urow272 CELLS="tap_1 <cells>" -j4 sch magic-drc lvs sim lef && make LIB=urow272 CELLS="tap_1 <cells>" klayout xor
    make LIB=urow333 CELLS="tap_1 <cells>" -j4 sch magic-drc lvs sim lef && make LIB=urow333 CELLS="tap_1 <cells>" klayout xor
    python bench/kit_compare.py              # docs/kit_compare.md: delay and area beside the kit hs cells

## Cells and how they are drawn

| family | cells | drawing |
|---|---|---|
| inverters, buffers | inv_2/8/16, clkinv_1/2/4/8, buf_1/4/16, clkbuf_1/2/8/16 | `sc_chain` (stdcell.tcl); one spec line each in char/chain/specs.json |
| delay | dlygate4_1 | `cx_chain` (complex.tcl): sc_chain with a gate length per stage; min inverter, two L = 0.55 inverters, output inverter |
| mux | mux2i_1, mux2_1/2/4 | `cx_mux_core` (AOI22 Z = !(S ? D1 : D0) with its select inverter) and `cx_mux_out` (output inverters) |
| xor | xor2_1, xnor2_1 | `cx_xor_core`: the mux core with S = A and a B inverter |
| xor, drive 2 | xor2_2, xnor2_2 | `cx_xor_buf`: B inverter on the left, the mux core with a select inverter of two fingers (`cx_mux_core` nsel 2), an output inverter of two fingers on the select inverter's rail column |
| physical | fill_4/8 (LEF CLASS CORE SPACER), decap_4/12 | sc_begin only; `sc_tie` with long gates |

The mux core uses the latch family's narrow diffusions (`lt_init 0.42 0.755`)
so that the N-P gap holds two rows of poly contacts: SB on g0 (low row), D0 on
g1 and D1 beside g2 (high row), S along the high row in poly to the select
inverter's gate; Z's N and P drains join in li1 along the low row; the P
pairs' middle node and SB run on met1.  Every signal pin label sits on a
site centre (0.23 + 0.46 k), which the retargeter maps onto urow333's tracks
without moving anything: before that, mux2i_1 and the mux2 cells grew by two
sites under the retarget.  Every cell keeps its site count on urow333.
The compacting retargeter on branch wip-retarget2, run on these cells from a
scratch copy (site counts only, not signed off), keeps or shrinks every one of
them (inv_2, clkinv_1, clkinv_2 to 3 sites, mux2i_1 to 8, mux2_1 to 10)
once buf_1 and clkbuf_1 carry their output li1 to the right edge
(`out_li_to_edge`; without it they grew 5 -> 6).

## Measured (docs/kit_compare.md, generated)

Inverters and buffers are faster than the hs cells on the same bench (0.73 to
0.96 of the hs delay on urow333).  The misses, each with its cause:

- Area above 1.2 x hs: inv_2, clkinv_1 (4 sites against 3), buf_1, clkbuf_1
  (5 against 4), clkbuf_2 (6 against 4), buf_4 (9 against 7), xnor2_1
  (9 against 7), mux2_1 (11 against 9), dlygate4_1 (11 against the 8 of
  dlygate4sd3_1).  Cause: sc_chain's contacted gate pitch (0.46) and its
  margins (input pad 0.33 from the left edge, 0.28 after the last column, 0.56
  between stages) put two fingers in no fewer than 4 sites and two stages in
  no fewer than 5; a denser drawing (shared source columns between stages,
  the input pad beside the first gate) is the fix.  buf_4 fits 8 sites with a
  one-finger input stage, but that drawing measured 128 ps against the hs
  cell's 120 ps at 40 fF, and delay comes first.
- Slower than hs: mux2i_1, mux2_4, xor2_1, xnor2_1 (1.13 to 1.32 x), xor2_2, xnor2_2 (1.07, 1.55 x; below).  Cause:
  the AOI22 core's rising output goes through two pfet_01v8 in series (Vt near
  1 V; the second one turns on only as the middle node passes it), and the
  two contact rows cap the pfet at 0.755 um on urow272 (0.94 on urow333).
  Narrowing the nfet to 0.42 (from 0.45) for more pfet, narrowing the
  pfets of the output stage that loads Z (mux2_2), and three output stages
  for mux2_4 brought mux2_1 and mux2_2 under the hs delay; the rest needs a
  core without series pfets (NAND2-NAND2: series nfet_01v8_lvt, parallel
  pfets) or pfets of two fingers.
- dlygate4_1 is slower than dlygate4sd3_1 on purpose (0.52 ns at tt, 10 fF:
  issue 13 asks about 0.5 ns); only its area counts against it.

## xor2_2, xnor2_2 (cx_xor_buf)

The core makes the complement (xor2_2: Z = XNOR with D0 = B, D1 = !B;
xnor2_2: Z = XOR with D0 = !B, D1 = B) and an inverter of two fingers
drives the pin: nfets 0.65 (the row's full width), pfets 0.45 (xor2_2) or
0.55 (xnor2_2), narrow to load the core's slow rising Z less (each the
fastest of 0.8 / 1.0 / 1.2 x on its extracted urow333 netlist).  The select
inverter has two fingers (`cx_mux_core` nsel 2; nsel 1, the default, redraws
the mux and xor cells unchanged).  In cx_xor_core Z had no way out: B (yl),
BB (1.85), SB (0.5) and m (2.225) all cross c3 on met1 and the B inverter's
drain is a met1 wall from 0.5 to 1.85.  cx_xor_buf moves the B inverter to
the left of the core, so that both data gates are fed from the left (g1
along yh, xp along 1.85 and down) and yl is free right of c3: Z runs on
met1 along yl to the output gates' contact at o2 (mid track).  The output
inverter shares the select inverter's rail column i1; its nfets' diffusion
widens 0.075 right of the select gate (poly.4), its first gate sits 0.075
clear of the select inverter's wider P diffusion (poly.4) with 0.25 of N
diffusion beyond it (poly.7).  The B inverter's gate takes its contact on
the gate, not at its rail column on the cell edge: the retargeter keeps no
npc half-spacing to the cell edge (a contact there landed 0.195 from the
edge on urow333 and gave npc.1/npc.2 in the mirrored array); its drain joins
N and P in li1 round that contact.

14 sites on urow272, 13 on urow333 (the retargeter's compaction); both rows
signed off (Magic full, KLayout, LVS, sim tt/ss, LEF, XOR against the kit).
Against hs (docs/kit_compare.md): delay 1.07 x (xor2_2, 193 against 180 ps)
and 1.55 x (xnor2_2, 198 against 128 ps): slower; area 1.30 x (xor2_2, 13 /
10 sites: a miss) and 1.18 x (xnor2_2, 13 / 11).  Delay came first: the
version with a one-finger select inverter and 0.755 output pfets (commit
acf6b05) is 13 / 12 sites and meets area (1.20 x, 1.09 x) at 217 and 216
ps.  The worst arc is Z's rise through the core's two series pfets after an
input inverter; reaching the hs cells (xnor2_2 above all) needs a core
without series pfets (see above).

## diode_2 (branch wip-gates-misc-diode)

An ndiode 0.63 x 0.65 (sky130_fd_pr__diode_pw2nd_05v5) from the p-well to
DIODE, LEF CLASS CORE ANTENNACELL with ANTENNADIFFAREA 0.4095 (Magic also
writes the diode's area as ANTENNAGATEAREA; signoff drops it for antenna
cells), signed off on urow272 (Magic and KLayout DRC, LVS, the sim check
`kind=diode`: at DIODE = -0.8 V it draws 40.6 uA at tt, at VDD it leaks
3.6 pA).  It does not lift to urow333: magfile does not know `ndiode` /
`ndiodec`, and the retargeter stretches the diode with the N row (0.65 ->
0.975 high) while `retarget_netlist` passes its area and perimeter through
unchanged, so LVS would fail on area.  With both (layers known; the diode's
area x 1.5 and its perimeter 2 w + 2 h x 1.5 in the target schematic) it
lifts in 2 sites.

## Platform (flow/platform/config.mk.in, for the lead)

- FILL_CELLS: platform.py already lists every fill_ and decap_ cell, largest
  first, so fill_4/8 and decap_4/12 join by themselves.
- Antenna repair, once diode_2 is on urow333: `SKIP_ANTENNA_REPAIR` and
  `SKIP_ANTENNA_REPAIR_POST_DRT` to 0 (the template sets both to 1 because
  the library had no diode), `MAX_REPAIR_ANTENNAS_ITER_GRT` /
  `MAX_REPAIR_ANTENNAS_ITER_DRT` (the flow's default 5).  The flow's
  `repair_antennas` takes no cell name: it finds the LEF master of CLASS CORE
  ANTENNACELL, and treats CORE_ANTENNACELL as physical only.
- Hold fixing: no variable; the resizer's hold repair chooses among the
  Liberty buffers, and dlygate4_1 (function X = A) is one once it is in the
  Liberty.  Do not put it in DONT_USE_CELLS.  Before `make lib` can
  characterise it, `char_seq.family()` must stop taking it for a latch (it
  tests the prefix `dl`; `sim.py` now checks `dly` first).
- `ABC_DRIVER_CELL` could become buf_1, as on the kit's platform, now that
  the library has one.
