"""LEF against layout: every PIN and OBS rectangle of a cell's LEF must lie on
the cell's own drawn geometry of that layer (li1: locali and the contacts that
carry it; met1: metal1 and mcon), and every signal pin must have a shape.  A
pin moved off its shape, or a LEF from another version of the cell, fails.

With the cell's GDS (check_nets) every PIN rectangle must also lie on the net
of that name: KLayout extracts the nets of the GDS (diffusion less gate,
poly, licon, li1, mcon, met1; Magic's li1 and met1 labels name them) and the
rectangle must be covered by the li1/met1 shapes of nets named like the pin
and no other; a net carrying two labels (a short) is reported.  A pin moved
onto another net's shape passes the first check and fails this one.

    python -m urowlift.lefcheck lib/urow333/urow333__inv_1.lef build/urow333/cells/inv_1/urow333__inv_1.mag \
        [build/urow333/gds/urow333__inv_1.gds]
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


# GDS layers (the kit's numbers) and their connections for the net extraction
GDS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
       "mcon": (67, 44), "met1": (68, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
PG = {"VPWR", "VGND", "VPB", "VNB"}


def net_shapes(gds: Path, top: str | None = None) -> dict[str, dict[str, db.Region]]:
    """{net name: {'li1': Region, 'met1': Region}} of a cell's GDS; a net that carries
    several labels is named by all of them joined with ','."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {k: l2n.make_layer(ly.layer(*v), k) for k, v in GDS.items()}
    lbl = {k: l2n.make_text_layer(ly.layer(*v), f"{k}_label") for k, v in LABELS.items()}
    sd = lay["diff"] - lay["poly"]          # a gate separates source from drain
    l2n.register(sd, "sd")
    # wells: n-taps join the n-well (VPB label), p-taps the p-well: the cell's boundary
    # (areaid.standardc, 81/4) less the n-well (VNB label)
    lay["nwell"] = l2n.make_layer(ly.layer(64, 20), "nwell")
    pwell = l2n.make_layer(ly.layer(81, 4), "boundary") - lay["nwell"]
    l2n.register(pwell, "pwell")
    lay["pwell"] = pwell
    ntap, ptap = lay["tap"] & lay["nwell"], lay["tap"] - lay["nwell"]
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    for a, b in [(sd, lay["licon"]), (ntap, lay["licon"]), (ptap, lay["licon"]), (ntap, lay["nwell"]),
                 (ptap, lay["pwell"]), (lay["poly"], lay["licon"]), (lay["licon"], lay["li1"]),
                 (lay["li1"], lay["mcon"]), (lay["mcon"], lay["met1"])]:
        l2n.connect(a, b)
    for k in LABELS:
        l2n.connect(lay[k], lbl[k])
    for r in [sd, ntap, ptap, *lay.values()]:
        l2n.connect(r)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    out: dict[str, dict[str, db.Region]] = {}
    for n in circ.each_net():
        if not n.name:
            continue
        d = out.setdefault(n.name, {"li1": db.Region(), "met1": db.Region()})
        for k in ("li1", "met1"):
            d[k] += l2n.shapes_of_net(n, lay[k], True)
    return out


def check_nets(lef: Path, gds: Path, top: str | None = None) -> list[str]:
    nets = {frozenset(k.split(",")): v for k, v in net_shapes(gds, top).items()}
    errors = []
    for names in nets:
        # a tap joins VPWR/VPB and VGND/VNB by design; a signal sharing a net is a short
        if len(names) > 1 and names - PG:
            errors.append(f"{gds.name}: one net carries the labels {', '.join(sorted(names))} (a short)")
    for owner, rects in lef_shapes(lef.read_text()).items():
        if owner == "OBS":
            continue
        for layer, (x1, y1, x2, y2) in rects:
            if layer not in LAYER_OF:
                continue
            box = db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
            own = db.Region()
            for names, d in nets.items():
                if owner in names:
                    own += d[layer]
            off = box - own
            if off.is_empty():
                continue
            on = sorted(",".join(sorted(n)) for n, d in nets.items()
                        if owner not in n and not (box & d[layer]).is_empty())
            errors.append(f"{lef.name}: pin {owner} {layer} rect ({x1} {y1} {x2} {y2}) is not on net "
                          f"{owner} ({off.area() / 1e6:.4f} um^2 off it"
                          + (f"; it lies on net {', '.join(on)})" if on else ")"))
    return errors


def read_tracks(tcl: Path) -> dict[str, tuple[float, float, float, float]]:
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} from lib/<lib>/<lib>_tracks.tcl."""
    out = {}
    for m in re.finditer(r"make_tracks (\S+) -x_offset ([\d.]+) -x_pitch ([\d.]+) -y_offset ([\d.]+) "
                         r"-y_pitch ([\d.]+)", tcl.read_text()):
        out[m.group(1)] = tuple(float(v) for v in m.groups()[1:])
    return out


# The routing direction of each pin layer and the width of a wire on its track
# (the kit's tech LEF: li1 vertical 0.17, met1 horizontal 0.14)
PREFERRED = {"li1": ("x", 0.17), "met1": ("y", 0.14)}


def _on_track(lo: float, hi: float, offset: float, pitch: float, width: float) -> bool:
    """A wire of this width centred on a track (offset + k * pitch) lies inside [lo, hi];
    exact in nm."""
    lo_n, hi_n, off_n, p_n, h_n = (round(v * 1000) for v in (lo, hi, offset, pitch, width / 2))
    k = -(-(lo_n + h_n - off_n) // p_n)
    return off_n + k * p_n + h_n <= hi_n


def grid_errors(lef: Path, tracks: dict[str, tuple[float, float, float, float]]) -> list[str]:
    """Every signal pin must be on the routing grid on each of its li1 and met1 layers:
    some rectangle of the pin holds a whole wire on a track of that layer's routing
    direction (li1: an x track, vertical; met1: a y track, horizontal; tracks from
    lib/<lib>/<lib>_tracks.tcl)."""
    errors = []
    text = lef.read_text()
    shapes = lef_shapes(text)
    use = {m.group(1): m.group(2) for m in re.finditer(r"PIN (\S+)(?:(?!END).)*?USE (\w+)", text, re.S)}
    for pin, rects in shapes.items():
        if pin == "OBS" or pin in PG or use.get(pin, "SIGNAL") in ("POWER", "GROUND"):
            continue
        for layer in sorted({l for l, _ in rects if l in PREFERRED}):
            axis, width = PREFERRED[layer]
            xo, xp, yo, yp = tracks[layer]
            ok = [(_on_track(x1, x2, xo, xp, width) if axis == "x" else _on_track(y1, y2, yo, yp, width))
                  for l, (x1, y1, x2, y2) in rects if l == layer]
            if not any(ok):
                off, pitch = (xo, xp) if axis == "x" else (yo, yp)
                spans = "; ".join(f"({x1} {y1} {x2} {y2})" for l, (x1, y1, x2, y2) in rects if l == layer)
                errors.append(f"{lef.name}: pin {pin} {layer} holds no {width:g} wire on a {axis} track "
                              f"({off:g} + k*{pitch:g}): {spans}")
    return errors


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m urowlift.lefcheck", description=__doc__.split("\n")[0])
    ap.add_argument("lef", type=Path)
    ap.add_argument("mag", type=Path, nargs="?", help="the cell's .mag: pins on the drawn shapes")
    ap.add_argument("gds", type=Path, nargs="?", help="the cell's GDS: pins on the nets of their names")
    ap.add_argument("--grid", action="store_true", help="pins on the routing grid (lib/<lib>/<lib>_tracks.tcl)")
    a = ap.parse_args(argv)
    errs = []
    if a.mag:
        errs += check(a.lef, a.mag)
    if a.gds:
        errs += check_nets(a.lef, a.gds, a.lef.stem)
    if a.grid:
        lib = a.lef.stem.split("__")[0]
        errs += grid_errors(a.lef, read_tracks(a.lef.parent / f"{lib}_tracks.tcl"))
    print("\n".join(errs) or "LEF matches the layout")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
