"""Kit-XOR check: prove no cell of ours equals a kit cell.

Each of our cells (top cell named as the GDS file stem) is compared against
every cell of the kit's sky130_fd_sc_hd and sky130_fd_sc_hs GDS on diff 65/20,
poly 66/20, li1 67/20 and met1 68/20, in orientations R0, MX, MY, R180.

Alignment: the lower-left corner of the bounding box of the four compared
layers of both cells (after mirroring) is put at the origin.  This is chosen
over the cell boundary (prBoundary 236/0) because it depends only on the
compared geometry: two cells whose four layers are identical up to translation
and mirroring always align, even if one had its boundary layer stripped or
moved.  (Cost: a near copy whose outermost shape moved aligns a little off and
scores higher than it would on boundary alignment; it is never called equal.)

"Equal" means the XOR is empty on all four layers (merged regions, exact, no
tolerance).  Score = sum of XOR areas / sum of union areas over the four
layers (0 = identical, 1 = disjoint).

Speed: kit libraries are read once per process; per cell the merged layer
regions and a coarse pixel map (area per PIXEL square, rows beyond ROWS folded
into the last row) are cached.  Equality: a kit cell is skipped only if its
per-layer areas or bounding-box size differ, which makes identity impossible.
Nearest: since |a-b| summed per pixel is a lower bound of the XOR area (at any
pixel coarseness), every (kit cell, orientation) pair gets an exact lower bound
on its score; pairs are XORed best-bound-first and the search stops once the
bound reaches the best score found, so the nearest cell is exact, not sampled.
"""
from __future__ import annotations

import argparse
import heapq
import math
import operator
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
DBU_UM = 0.001  # common grid: 1 nm; other dbu are scaled onto it
PIXEL = 200     # nm; pixel map for the lower bound only (any size is exact)
ROWS = 24       # pixel rows kept; taller cells fold into the last row
ORIENTS = {
    "R0": db.Trans(db.Trans.R0),
    "MX": db.Trans(db.Trans.M0),    # mirror in X axis: y -> -y
    "MY": db.Trans(db.Trans.M90),   # mirror in Y axis: x -> -x
    "R180": db.Trans(db.Trans.R180),
}


def kit_gds_paths() -> list[Path]:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return [
        Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        Path(flow) / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds",
    ]


@dataclass
class Placed:
    """One cell in one orientation, bbox lower-left at the origin."""
    regions: list   # merged db.Region per layer
    ncols: int
    pix: list       # per layer: flat column-major pixel areas, ROWS per column
    tails: list     # per layer: tails[i] = sum of columns >= i
    colsums: list   # per layer: area per pixel column (coarse bound tier)
    rowsums: list   # per layer: area per pixel row, ROWS long


@dataclass
class CellGeom:
    name: str
    regions: list  # merged db.Region per layer, in LAYERS order, 1 nm grid
    areas: tuple
    bbox: db.Box   # of the four layers

    @property
    def size(self):
        return (self.bbox.width(), self.bbox.height())

    def placed(self, orient: str) -> Placed:
        t = ORIENTS[orient]
        tb = self.bbox.transformed(t)
        full = db.Trans(-tb.left, -tb.bottom) * t
        regs = [r.transformed(full) for r in self.regions]
        nx = max(1, math.ceil(tb.width() / PIXEL))
        ny = max(1, math.ceil(tb.height() / PIXEL))
        pix, tails, colsums, rowsums = [], [], [], []
        for r in regs:
            rows = r.rasterize(db.Point(0, 0), db.Vector(PIXEL, PIXEL), nx, ny)
            if ny > ROWS:  # folding pixels keeps the bound valid
                last = [sum(col) for col in zip(*rows[ROWS - 1:])]
                rows = rows[:ROWS - 1] + [last]
            else:
                rows = rows + [[0.0] * nx] * (ROWS - ny)
            cols = list(zip(*rows))
            flat = [v for col in cols for v in col]
            tail = [0.0] * (nx + 1)
            for i in range(nx - 1, -1, -1):
                tail[i] = tail[i + 1] + sum(cols[i])
            pix.append(flat)
            tails.append(tail)
            colsums.append([sum(c) for c in cols])
            rowsums.append([sum(row) for row in rows])
        return Placed(regs, nx, pix, tails, colsums, rowsums)


def _cell_geom(layout: db.Layout, cell: db.Cell, idx: dict) -> CellGeom:
    scale = layout.dbu / DBU_UM
    mag = None if abs(scale - 1) < 1e-12 else db.ICplxTrans(scale)
    regions = []
    for key in LAYERS:
        r = db.Region()
        if idx[key] is not None:
            r = db.Region(cell.begin_shapes_rec(idx[key]))
        if mag is not None:
            r = r.transformed(mag)
        r.merge()
        regions.append(r)
    bbox = db.Box()
    for r in regions:
        bbox += r.bbox()
    return CellGeom(cell.name, regions, tuple(r.area() for r in regions), bbox)


def load_cells(path: Path, names=None) -> list[CellGeom]:
    layout = db.Layout()
    layout.read(str(path))
    idx = {k: layout.find_layer(l, d) for k, (l, d) in LAYERS.items()}
    cells = [layout.cell(n) for n in names] if names else list(layout.each_cell())
    out = []
    for c in cells:
        if c is None:
            continue
        g = _cell_geom(layout, c, idx)
        if not g.bbox.empty():
            out.append(g)
    return out


# path -> list of (CellGeom, Placed at R0); read once per process
_KIT_CACHE: dict[str, list] = {}


def kit_cells(paths=None) -> list:
    """All kit cells as (CellGeom, Placed R0), read once per process."""
    out = []
    for p in paths or kit_gds_paths():
        key = str(p)
        if key not in _KIT_CACHE:
            _KIT_CACHE[key] = [(g, g.placed("R0")) for g in load_cells(Path(p))]
        out.extend(_KIT_CACHE[key])
    return out


def _xor_union(a: Placed, b: Placed):
    """Exact (xor area, union area) summed over the layers."""
    x = u = 0
    for ra, rb in zip(a.regions, b.regions):
        i = (ra & rb).area()
        s = ra.area() + rb.area()
        x += s - 2 * i
        u += s - i
    return x, u


def _xor_lower_bound(a: Placed, b: Placed) -> float:
    """Sum over pixels of |area a - area b|: never above the true XOR area."""
    m = min(a.ncols, b.ncols) * ROWS
    longer = a if a.ncols > b.ncols else b
    lb = 0.0
    for pa, pb, tail in zip(a.pix, b.pix, longer.tails):
        lb += sum(map(abs, map(operator.sub, pa[:m], pb[:m])))
        lb += tail[m // ROWS]
    return lb


def _proj_lower_bound(a: Placed, b: Placed) -> float:
    """Same bound with whole columns / whole rows as pixels: cheaper, weaker."""
    m = min(a.ncols, b.ncols)
    longer = a if a.ncols > b.ncols else b
    bx = by = 0.0
    for ca, cb, tail, ra, rb in zip(a.colsums, b.colsums, longer.tails, a.rowsums, b.rowsums):
        bx += sum(map(abs, map(operator.sub, ca[:m], cb[:m]))) + tail[m]
        by += sum(map(abs, map(operator.sub, ra, rb)))
    return max(bx, by)


def _score(x, u) -> float:
    return x / u if u else 0.0


@dataclass
class Result:
    cell: str
    path: str
    equal: bool
    equal_to: list = field(default_factory=list)  # [(kit cell, orientation)]
    nearest: str | None = None
    orientation: str | None = None  # of our cell, relative to the kit cell
    score: float | None = None
    compared: int = 0  # (kit cell, orientation) pairs actually XORed


def compare_geom(ours: CellGeom, kit: list, path: str = "") -> Result:
    res = Result(ours.name, path, False)
    placed = {o: ours.placed(o) for o in ORIENTS}
    area_ours = sum(ours.areas)
    # Equality: identity needs equal per-layer areas and equal bbox size
    # (mirroring keeps both), so any other kit cell cannot be equal.
    for k, kp in kit:
        if k.areas != ours.areas or k.size != ours.size:
            continue
        for o in ORIENTS:
            x, _ = _xor_union(placed[o], kp)
            res.compared += 1
            if x == 0:
                res.equal_to.append((k.name, o))
    res.equal = bool(res.equal_to)
    if res.equal:
        res.nearest, res.orientation = res.equal_to[0]
        res.score = 0.0
        return res
    # Nearest: score = X/U = 2X/(A+B+X) rises with X, so a lower bound L on X
    # gives the lower bound 2L/(A+B+L) on the score.  Best-first search over
    # (kit cell, orientation) with bounds refined lazily in tiers: area
    # difference, row/column projections, pixels, then the exact XOR.  A pair
    # is dropped only once one of its exact lower bounds reaches the best score.
    tiers = (_proj_lower_bound, _xor_lower_bound)
    heap = []
    for n, (k, kp) in enumerate(kit):
        ab = area_ours + sum(k.areas)
        lb = sum(abs(x - y) for x, y in zip(ours.areas, k.areas))
        s0 = 2 * lb / (ab + lb) if ab + lb else 0.0
        for o in ORIENTS:
            heap.append((s0, 0, n, o))
    heapq.heapify(heap)
    best = (float("inf"), None, None)
    while heap:
        lb, tier, n, o = heapq.heappop(heap)
        if lb >= best[0]:
            break
        k, kp = kit[n]
        if tier < len(tiers):
            x = tiers[tier](placed[o], kp)
            ab = area_ours + sum(k.areas)
            s1 = 2 * x / (ab + x) if ab + x else 0.0
            heapq.heappush(heap, (max(lb, s1), tier + 1, n, o))
            continue
        res.compared += 1
        s = _score(*_xor_union(placed[o], kp))
        if s < best[0]:
            best = (s, k.name, o)
    res.score, res.nearest, res.orientation = best
    return res


def compare(gds_paths, kit_paths=None) -> list[Result]:
    """Compare each GDS's top cell (named as the file stem) against the kit."""
    kit = kit_cells(kit_paths)
    results = []
    for p in map(Path, gds_paths):
        cells = load_cells(p, [p.stem])
        if not cells:
            raise ValueError(f"{p}: no cell {p.stem} with geometry on {list(LAYERS)}")
        results.append(compare_geom(cells[0], kit, str(p)))
    return results


def format_table(results: list[Result]) -> str:
    lines = [f"{'cell':32} {'equal':5} {'nearest kit cell':40} {'orient':6} {'score':>8} {'xored':>5}"]
    for r in results:
        lines.append(f"{r.cell:32} {'YES' if r.equal else 'no':5} {str(r.nearest):40} "
                     f"{str(r.orientation):6} {r.score:8.5f} {r.compared:5d}")
        for name, o in r.equal_to[1:]:
            lines.append(f"{'':32} {'YES':5} {name:40} {o:6}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Kit-XOR check: no cell of ours may equal a kit cell.")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--report", help="write the table here")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    kit = kit_cells()
    t1 = time.perf_counter()
    results = compare(a.gds)
    t2 = time.perf_counter()
    table = format_table(results)
    table += (f"# {len(results)} cells vs {len(kit)} kit cells x 4 orientations; "
              f"kit load {t1 - t0:.2f} s, compare {t2 - t1:.2f} s\n")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(table)
    sys.stdout.write(table)
    bad = [r for r in results if r.equal]
    for r in bad:
        print(f"ERROR: {r.cell} equals kit cell(s): "
              + ", ".join(f"{n} ({o})" for n, o in r.equal_to), file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
