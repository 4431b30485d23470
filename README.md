# urowlift

A SKY130 standard-cell library and the Python tool that makes it.
Cells are drawn in Magic on a 2.72 um row (`urow272`: 0.46 um site, met1
pitch 0.34) and retargeted by `urowlift retarget` to a 3.33 um high-speed row
(`urow333`: 0.48 um site, met1 pitch 0.37; docs/retarget.md).  Every cell starts as an xschem
schematic and is signed off against it: Magic DRC (full style) and the kit's
KLayout deck between taps and in an abutment array, netgen LVS, ngspice on the
extracted netlist against the cell's Verilog model at tt and ss, and a KLayout
XOR proving no cell equals a kit hd or hs cell.

## Set up and run

On a fresh machine of this kind (the EDA tools and the kit at `$PDK_ROOT`):

    make signoff      # venv, then build, retarget and sign off every cell of both libraries
    make check        # the same sign-off, Liberty/Verilog/datasheets (make lib), routed blocks (make block), then the tests (what CI runs)

`make signoff` prints one sign-off table per library (also in
`build/<lib>/signoff.md`).

    make unmet        # every promised figure (rules/targets.yaml) measured from this build: the table of those not met
    make release      # refused while that table has a row

`make check` ends with the unmet table.  The tools are one command,
`urowlift <retarget|signoff|characterize|block|unmet|kitref|...>` (`urowlift --help`);
`python -m urowlift.kitref compare inv_1 --lib urow333 --load 10f` measures a
cell of ours and the kit's hs cell of the same name on one bench.

## Layout of the repository

| folder | what |
|---|---|
| `rules/rows.yaml` | the rule table: both row templates and every rule value, checked against the kit's Magic tech file at load time (`python -m urowlift.rules`) |
| `cells/common/stdcell.tcl` | Magic procedures that draw a cell on a row template |
| `cells/<lib>/<cell>/` | `<cell>.tcl` (drawing script), `<lib>__<cell>.mag` (layout), `<cell>.sch` (schematic, the source of truth), `<cell>.v` (Verilog model) |
| `flow/` | Magic batch scripts (draw, DRC + GDS, extraction, LEF; block DRC and extraction) |
| `flow/platform/`, `flow/blocks/`, `flow/netgen/` | the OpenROAD platform templates for urow333, the block configs (Verilog, SDC, config.mk), the netgen setup for blocks of our cells (docs/block.md) |
| `cells/common/latch.tcl`, `domino.tcl` | the latch/clock-gate and domino families' own drawing procedures |
| `cells/common/complex.tcl` | long-gate chains (delay cell), the mux/xor core (docs/gates_misc.md) |
| `cells/common/gates.tcl`, `cells/gates.json`, `cells/gen_gates.py` | static-CMOS gates (NAND/NOR/AOI/OAI, AND/OR): one procedure draws a gate from its pull-down network; the spec and its generator write each cell's script, schematic and model (docs/gates.md) |
| `src/urowlift/` | `signoff.py` (per-cell steps), `sim.py` (+ `sim_seq.py`, `sim_domino.py`: extracted simulation), `xor.py` (kit XOR), `rules.py` (rule table), `magfile.py` + `retarget.py` (the retargeter), `techlef.py` (sites, tracks), `characterize.py` (+ `char_seq.py`: clocked cells' arcs and bisected checks, `liberty_seq.py`: their Liberty groups and Verilog timing models, `chargrid.py`: the shared grid, `models.py`: the cut-down model file) + `liberty.py` + `datasheet.py` (Liberty, Verilog, datasheets), `compare_rows.py` (before/after table), `lefcheck.py`, `report.py`, `platform.py` + `block.py` + `allcells.py` (OpenROAD platform, routed-block sign-off, the every-cell block's Verilog) |
| `char/` | family benches: `char/latch/` (setup/hold, D->Q, glitch sweep), `char/domino/` (sizing, UNG, charge sharing, power, slow input edges, the keeper table, the AND-OR race); cells as data: `char/chain/` (inverters, buffers, delay), `char/complex/` (mux, xor) |
| `lib/<lib>/` | committed views: cell LEF from Magic, Liberty per corner, `<lib>.v`, `<lib>_timing.v`, `<lib>_site.lef`, `<lib>_tracks.tcl` |
| `bench/` | benchmarks (not tests); `bench/kit_compare.py` writes docs/kit_compare.md (our cells beside the kit hs cells) |
| `docs/` | reports, each saying how to regenerate it |
| `tests/` | the test suite; `tests/cases/` inputs the project wrote |

urow333 cells are build products: `build/urow333/cells/<cell>/` holds the
retargeted `.mag` and model, `build/urow333/sch/` the schematic netlists made
from urow272's by the sizing policy.

Build products live in `build/<lib>/` (git-ignored): `gds/CELL.gds`,
`sch/CELL.spice` (schematic netlist), `ext/CELL.spice` (extracted, with C),
`ext/CELL.lvs.spice`, `drc/`, `lvs/`, `sim/`, `log/`, and `ok/CELL.STEP`
stamps that exist only for a step the cell passed.

## Make targets

`make cells` redraws every urow272 `.mag` from its script; `make retarget`
makes urow333; `make before-after` measures both rows; `make sch`, `make drc` (Magic full DRC per cell, `make magic-drc`, then the kit's KLayout deck over all cells in one run, `make klayout`),
`make lvs`, `make sim`, `make lef`, `make xor` run one step for every cell
of `LIB` (default urow272; `make LIB=urow333 drc`; `make -j` runs cells in parallel); `make signoff` runs them all with
`-k -j$(nproc)` and prints the table; `make lib` characterises (docs/characterization.md);
`make block` builds the urow333 platform under build/platform/ and routes and signs off the blocks (docs/block.md; allcells is generated from the cell list by `allcells.py`); `make block-compare` builds the OR8 bank and the flow's gcd from the kit's hs cells for comparison; `make min-period` measures the minimum clock period of gcd and gcd_hs (bench/min_period.py, a benchmark); `make check` adds the blocks and the tests.
