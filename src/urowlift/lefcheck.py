"""LEF against layout: every PIN and OBS rectangle of a cell's LEF must lie on
the cell's own drawn geometry of that layer (li1: locali and the contacts that
carry it; met1: metal1 and mcon), and every signal pin must have a shape.  A
pin moved off its shape, or a LEF from another version of the cell, fails.

    python -m urowlift.lefcheck lib/urow333/urow333__inv_1.lef build/urow333/cells/inv_1/urow333__inv_1.mag
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

from . import magfile

LI = ("locali", "viali", "mcon", "ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont")
MET1 = ("metal1", "viali", "mcon")
LAYER_OF = {"li1": LI, "met1": MET1}


def lef_shapes(text: str) -> dict[str, list[tuple[str, tuple[float, float, float, float]]]]:
    """{pin name or 'OBS': [(layer, rect um)]}"""
    out: dict[str, list] = {}
    owner, layer = None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "PIN":
            owner = t[1]
        elif t[0] == "OBS":
            owner = "OBS"
        elif t[0] == "END" and len(t) > 1 and owner not in (None, "OBS") and t[1] == owner:
            owner = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and owner:
            x1, y1, x2, y2 = map(float, t[1:5])
            out.setdefault(owner, []).append((layer, (x1, y1, x2, y2)))
    return out


def check(lef: Path, mag: Path) -> list[str]:
    m = magfile.read(mag)
    nm = m.nm
    regions = {}
    for lyr, types in LAYER_OF.items():
        r = db.Region()
        for ty in types:
            for a in m.rects.get(ty, []):
                r.insert(db.Box(a[0] * nm, a[1] * nm, a[2] * nm, a[3] * nm))
        regions[lyr] = r.merged()
    errors = []
    shapes = lef_shapes(lef.read_text())
    pins = [lb.text for lb in m.labels if lb.port and lb.port[2] == "signal"]
    for p in pins:
        if not any(l in LAYER_OF for l, _ in shapes.get(p, [])):
            errors.append(f"{lef.name}: signal pin {p} has no li1/met1 shape")
    for owner, rects in shapes.items():
        for layer, (x1, y1, x2, y2) in rects:
            if layer not in LAYER_OF:
                continue
            box = db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
            off = box - regions[layer]
            if not off.is_empty():
                errors.append(f"{lef.name}: {owner} {layer} rect ({x1} {y1} {x2} {y2}) is off the drawn "
                              f"{layer} by {off.area() / 1e6:.4f} um^2")
    return errors


if __name__ == "__main__":
    errs = check(Path(sys.argv[1]), Path(sys.argv[2]))
    print("\n".join(errs) or "LEF matches the layout")
    sys.exit(1 if errs else 0)
