"""Kit-XOR check: prove no cell of ours equals a kit cell.

Each of our cells (top cell named as the GDS file stem) is compared against
every cell of the kit's sky130_fd_sc_hd and sky130_fd_sc_hs GDS on diff 65/20,
poly 66/20, li1 67/20 and met1 68/20, in orientations R0, MX, MY, R180.

Alignment: the lower-left corner of the bounding box of the four compared
layers of both cells is put at the origin.  This is chosen over the cell
boundary because it depends only on the compared geometry: two cells whose
four layers are identical up to translation and mirroring always align, even
if one had its boundary layer stripped or moved.  For the nearest-cell score a
second alignment on the prBoundary (236/0) corners is also tried when both
cells have one (a near copy with one edge shape changed still scores low).

"Equal" means the XOR is empty on all four layers (merged regions, exact, no
tolerance).  Score = sum of XOR areas / sum of union areas over the four
layers (0 = identical, 1 = disjoint).

Speed: kit libraries are read once per process and their merged per-layer
regions cached.  Kit cells are visited in order of an exact lower bound on the
score (XOR area >= |area difference| per layer, union <= sum of areas), and
the search stops when the bound reaches the best score found; for equality a
kit cell is skipped only if its per-layer areas or bounding box size differ,
which makes identity impossible.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BOUNDARY = (236, 0)
DBU_UM = 0.001  # common grid: 1 nm; other dbu are scaled onto it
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
class CellGeom:
    name: str
    regions: list  # merged db.Region per layer, in LAYERS order, 1 nm grid
    areas: tuple
    bbox: db.Box          # of the four layers
    boundary: db.Box | None

    @property
    def size(self):
        return (self.bbox.width(), self.bbox.height())


def _cell_geom(layout: db.Layout, cell: db.Cell, idx: dict, bidx) -> CellGeom:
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
    boundary = None
    if bidx is not None:
        b = db.Region(cell.begin_shapes_rec(bidx)).bbox()
        if not b.empty():
            boundary = b.transformed(mag) if mag is not None else b
    return CellGeom(cell.name, regions, tuple(r.area() for r in regions), bbox, boundary)


def _layer_indexes(layout: db.Layout):
    idx = {k: layout.find_layer(l, d) for k, (l, d) in LAYERS.items()}
    return idx, layout.find_layer(*BOUNDARY)


def load_cells(path: Path, names=None) -> list[CellGeom]:
    layout = db.Layout()
    layout.read(str(path))
    idx, bidx = _layer_indexes(layout)
    cells = [layout.cell(n) for n in names] if names else list(layout.each_cell())
    out = []
    for c in cells:
        if c is None:
            continue
        g = _cell_geom(layout, c, idx, bidx)
        if not g.bbox.empty():
            out.append(g)
    return out


_KIT_CACHE: dict[str, list[CellGeom]] = {}


def kit_cells(paths=None) -> list[CellGeom]:
    """All kit cells, read once per process and cached."""
    out = []
    for p in paths or kit_gds_paths():
        key = str(p)
        if key not in _KIT_CACHE:
            _KIT_CACHE[key] = load_cells(Path(p))
        out.extend(_KIT_CACHE[key])
    return out


def _placed(g: CellGeom, orient: str, anchor: str):
    """Regions of g in an orientation, moved so the anchor box's LL is at 0."""
    t = ORIENTS[orient]
    box = g.bbox if anchor == "bbox" else g.boundary
    tb = box.transformed(t)
    full = db.Trans(-tb.left, -tb.bottom) * t
    return [r.transformed(full) for r in g.regions]


def _score(ours, kit):
    """(equal, score) for two lists of placed regions."""
    xor_total = 0
    union_total = 0
    for a, b in zip(ours, kit):
        xor_total += (a ^ b).area()
        union_total += (a + b).merged().area()
    if union_total == 0:
        return True, 0.0
    return xor_total == 0, xor_total / union_total


def _lower_bound(a: CellGeom, b: CellGeom) -> float:
    diff = sum(abs(x - y) for x, y in zip(a.areas, b.areas))
    tot = sum(a.areas) + sum(b.areas)
    return diff / tot if tot else 0.0


@dataclass
class Result:
    cell: str
    path: str
    equal: bool
    equal_to: list = field(default_factory=list)  # [(kit cell, orientation)]
    nearest: str | None = None
    orientation: str | None = None
    score: float | None = None
    compared: int = 0  # kit cells actually XORed


def compare_geom(ours: CellGeom, kit: list[CellGeom], path: str = "") -> Result:
    res = Result(ours.name, path, False)
    placed_bbox = {o: _placed(ours, o, "bbox") for o in ORIENTS}
    placed_bnd = ({o: _placed(ours, o, "boundary") for o in ORIENTS}
                  if ours.boundary is not None else None)
    w, h = ours.size
    # Equality candidates: identity needs equal per-layer areas and equal
    # bbox size (mirrors keep both), so anything else cannot be equal.
    for k in kit:
        if k.areas != ours.areas or k.size != (w, h):
            continue
        kp = _placed(k, "R0", "bbox")
        for o in ORIENTS:
            eq, _ = _score(placed_bbox[o], kp)
            if eq:
                res.equal_to.append((k.name, o))
    res.equal = bool(res.equal_to)
    if res.equal:
        res.nearest, res.orientation = res.equal_to[0]
        res.score = 0.0
        res.compared = len(res.equal_to)
        return res
    # Nearest: best-first by exact lower bound; stop once it cannot win.
    best = (float("inf"), None, None)
    for lb, k in sorted(((_lower_bound(ours, k), k) for k in kit), key=lambda t: t[0]):
        if lb >= best[0]:
            break
        res.compared += 1
        kp = _placed(k, "R0", "bbox")
        kb = _placed(k, "R0", "boundary") if (placed_bnd and k.boundary is not None) else None
        for o in ORIENTS:
            _, s = _score(placed_bbox[o], kp)
            if kb is not None:
                s = min(s, _score(placed_bnd[o], kb)[1])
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
    lines = [f"{'cell':32} {'equal':5} {'nearest kit cell':36} {'orient':6} {'score':>8} {'xored':>5}"]
    for r in results:
        lines.append(f"{r.cell:32} {'YES' if r.equal else 'no':5} {str(r.nearest):36} "
                     f"{str(r.orientation):6} {r.score:8.5f} {r.compared:5d}")
        for name, o in r.equal_to[1:]:
            lines.append(f"{'':32} {'YES':5} {name:36} {o:6}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--report", help="write the table here")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    kit = kit_cells()
    t1 = time.perf_counter()
    results = compare(a.gds)
    t2 = time.perf_counter()
    table = format_table(results)
    table += (f"# {len(results)} cells vs {len(kit)} kit cells; kit load {t1 - t0:.2f} s, "
              f"compare {t2 - t1:.2f} s\n")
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
