"""urowlift retarget: lift a cell from one row template to another.

Stages, each a function with one job, all reading the one rule table:
  read .mag (magfile) -> split device rows and routing (split_rows) -> take
  the rail contacts out (strip_rails) -> vertical solve (_solve_y: the
  stretch or squeeze between the templates as lower bounds, diffusion and
  gates fixed by the width policy) -> horizontal solve (_solve_x:
  compaction, pins on the x tracks, the fewest whole sites) -> re-finger
  policy check -> rail contacts on the target's site centres -> write .mag;
  LEF through Magic in batch (make lef).

Both solves build a constraint graph from the rule table
(compaction_constraints: every distance is at least min(source distance,
rule), never the source gap itself) and take the longest path.

The direction comes only from the two templates: nothing here knows 2.72 or
3.33, and the same code lifts 2.72 -> 3.33 and back.  Coordinates are
integers in Magic's internal units (5 nm).
"""
from __future__ import annotations

import argparse
import bisect
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, magfile
from .rules import RuleTable, RowTemplate, load_rules

UNIT_NM = 5  # magscale 1 2

NDEV = {"nmos", "nmoslvt"}
PDEV = {"pmos"}
DIFF = {"ndiff", "pdiff", "psubdiff", "nsubdiff"}
CONT = {"ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"}
LI = {"locali"}

class RetargetError(Exception):
    """A cell that cannot be retargeted; the message names cell and reason."""


@dataclass
class Result:
    cell: str
    mag: magfile.Mag
    sites: int
    src_sites: int
    widths: list[tuple[str, int, int]] = field(default_factory=list)  # (type, W src, W dst)
    notes: list[str] = field(default_factory=list)
    seconds: float = 0.0


def u(v_um: float) -> int:
    return int(round(v_um * 1000 / UNIT_NM))


# ---------------------------------------------------------------- policy

def width_ratio(src: RowTemplate, dst: RowTemplate, dev: str) -> tuple[int, int]:
    """Device sizing policy: we optimise delay, so a finger takes the same
    share of the taller (or shorter) diffusion row: W' = W * ratio, where the
    ratio is that of the rows' largest drawn widths.  Returned as a fraction
    of internal units so the layout and the schematic round the same way."""
    if dev == "n":
        return (u(dst.ndiff_top_max) - u(dst.ndiff_bottom), u(src.ndiff_top_max) - u(src.ndiff_bottom))
    return (u(dst.pdiff_top) - u(dst.pdiff_bottom_min), u(src.pdiff_top) - u(src.pdiff_bottom_min))


def scale_width(w: int, ratio: tuple[int, int]) -> int:
    num, den = ratio
    return (w * num + den // 2) // den


def scale_width_um(w_um: float, ratio: tuple[int, int]) -> float:
    return scale_width(u(w_um), ratio) * UNIT_NM / 1000


# ---------------------------------------------------------------- split

def split_rows(mag: magfile.Mag, src: RowTemplate, cell: str) -> dict:
    """Device rows (N and P transistors with their diffusion) and everything
    else (routing).  Every transistor must sit inside its row of the template."""
    nb, nt = u(src.ndiff_bottom), u(src.ndiff_top_max)
    pb, pt = u(src.pdiff_bottom_min), u(src.pdiff_top)
    rows = {"n": [], "p": [], "routing": []}
    for layer, rects in mag.rects.items():
        for r in rects:
            if layer in NDEV:
                if r[1] < nb or r[3] > nt:
                    raise RetargetError(f"{cell}: nfet at {r} outside the N row {nb}..{nt} of {src.name}")
                rows["n"].append((layer, r))
            elif layer in PDEV:
                if r[1] < pb or r[3] > pt:
                    raise RetargetError(f"{cell}: pfet at {r} outside the P row {pb}..{pt} of {src.name}")
                rows["p"].append((layer, r))
            else:
                rows["routing"].append((layer, r))
    return rows


# ---------------------------------------------------------------- graphs

def ymap_points(src: RowTemplate, dst: RowTemplate) -> list[tuple[int, int]]:
    """Key points of the vertical stretch: rails, diffusion rows, height."""
    return [(0, 0),
            (u(src.ndiff_bottom), u(dst.ndiff_bottom)),
            (u(src.ndiff_top_max), u(dst.ndiff_top_max)),
            (u(src.pdiff_bottom_min), u(dst.pdiff_bottom_min)),
            (u(src.pdiff_top), u(dst.pdiff_top)),
            (u(src.height), u(dst.height))]


def ymap(y: int, pts: list[tuple[int, int]]) -> int:
    if y <= pts[0][0]:
        return y - pts[0][0] + pts[0][1]
    if y >= pts[-1][0]:
        return y - pts[-1][0] + pts[-1][1]
    xs = [p[0] for p in pts]
    i = bisect.bisect_right(xs, y) - 1
    (x0, y0), (x1, y1) = pts[i], pts[i + 1]
    return y0 + ((y - x0) * (y1 - y0) * 2 + (x1 - x0)) // (2 * (x1 - x0))


# ---------------------------------------------------------------- compaction
#
# One axis at a time.  A node is a distinct source coordinate along the axis
# (every rectangle edge and label edge).  Coordinates keep their order
# (x' = f(x) is monotone), so the topology of every plane is kept; the
# distances are then only what the rule table asks: for every pair of
# facing edges the new distance is at least min(source distance, rule).  A
# source distance below a rule is legal in the source only because the rule
# holds another way (a directional enclosure met on the other axis, two
# shapes of one net), so it is kept; everything above a rule can shrink to
# it.  The graph has no source gap as a minimum.

GATES = {"nmos", "nmoslvt", "pmos"}
DCONT = {"ndiffc", "pdiffc"}
TCONT = {"psubdiffcont", "nsubdiffcont"}
LICON = DCONT | TCONT | {"polycont"}
MCON = {"viali", "mcon"}
UNIONS = {
    "diff": {"ndiff", "pdiff", "psubdiff", "nsubdiff"} | GATES | DCONT | TCONT,
    "ndiff": {"ndiff", "ndiffc", "nmos", "nmoslvt"},
    "pdiff": {"pdiff", "pdiffc", "pmos"},
    "sd": {"ndiff", "pdiff", "ndiffc", "pdiffc"},
    "tap": {"psubdiff", "nsubdiff"} | TCONT,
    "poly": {"poly", "polycont"} | GATES,
    "fieldpoly": {"poly"},
    "polycont": {"polycont"},
    "gate": GATES,
    "dcont": DCONT,
    "tcont": TCONT,
    "licon": LICON,
    "li": {"locali"} | LICON | MCON,
    "mcon": MCON,
    "m1": {"metal1", "via1"} | MCON,
    "via1": {"via1"},
    "m2": {"metal2", "via1"},
    "nwell": {"nwell"},
    "pwell": {"pwell"},
}
# (union, rule): the merged width along the axis is at least min(source, rule);
# rule None: at least the source (a layer without a rule in the table)
WIDTH = [("diff", "difftap.1"), ("poly", "poly.1a"), ("licon", "licon.1"), ("li", "li.1"),
         ("mcon", "ct.1"), ("m1", "m1.1"), ("nwell", "nwell.1"), ("via1", None), ("m2", None)]
# (union a, union b, rule): spacing between a shape of a and one of b
SPACING = [("diff", "diff", "difftap.3"), ("poly", "poly", "poly.2"), ("licon", "licon", "licon.2"),
           ("li", "li", "li.3"), ("mcon", "mcon", "ct.2"), ("m1", "m1", "m1.2"),
           ("nwell", "nwell", "nwell.2a"), ("via1", "via1", None), ("m2", "m2", None),
           ("fieldpoly", "sd", "poly.4"), ("fieldpoly", "tap", "poly.5"),
           ("polycont", "diff", "licon.14"), ("polycont", "pdiff", "licon.9+psdm.5a"),
           ("gate", "dcont", "licon.11"), ("ndiff", "nwell", "difftap.9")]
# (inner, outer, rule): the outer shape extends past the inner one by at
# least min(source, rule) on each side (directional rules: met on one axis
# in the source, kept there)
#
# A directional rule (the enclosure met on both sides along one axis) has an
# all-round value beside it: where the source is below the directional value
# on a side, the source met it along the other axis (it is legal), and this
# side needs only min(source, all-round value).
ENCLOSE = [("dcont", "diff", "licon.5c", "licon.5a"), ("tcont", "diff", "licon.7", "licon.5a"),
           ("polycont", "poly", "licon.8a", "licon.8"), ("licon", "li", "li.5", 0),
           ("mcon", "li", 0, 0), ("mcon", "m1", "m1.5", "m1.4"),
           ("gate", "diff", "poly.7", "poly.7"), ("gate", "poly", "poly.8", "poly.8"),
           ("pdiff", "nwell", "difftap.8", "difftap.8"), ("via1", "m1", None, None), ("via1", "m2", None, None)]
INF = 1 << 40

COMPACT_RULES = sorted({r for _, r in WIDTH if r} | {r for *_, r in SPACING if r}
                       | {r for e in ENCLOSE for r in e[2:] if isinstance(r, str)})


def _strips(rects: list[list[int]], axis: int) -> list[tuple[int, int, list[list[int]]]]:
    """Bands across the axis where the union's merged intervals along the axis
    do not change: [(o0, o1, [[lo, hi, ...], ...])].  Each interval also
    lists the source rectangles it merges (for widths)."""
    o = 1 - axis
    if not rects:
        return []
    cuts = sorted({r[o] for r in rects} | {r[o + 2] for r in rects})
    by_lo = sorted(rects, key=lambda r: r[o])
    out = []
    active: list[list[int]] = []
    i = 0
    prev = None
    for b0, b1 in zip(cuts, cuts[1:]):
        while i < len(by_lo) and by_lo[i][o] <= b0:
            active.append(by_lo[i])
            i += 1
        active = [r for r in active if r[o + 2] > b0]
        cur = [r for r in active if r[o] <= b0 and r[o + 2] >= b1]
        cur.sort(key=lambda r: r[axis])
        ivs: list[list[int]] = []
        for r in cur:
            if ivs and r[axis] <= ivs[-1][1]:
                ivs[-1][1] = max(ivs[-1][1], r[axis + 2])
            else:
                ivs.append([r[axis], r[axis + 2]])
        key = tuple(map(tuple, ivs))
        if prev is not None and prev[2] == key and prev[1] == b0:
            prev[1] = b1
        else:
            prev = [b0, b1, key]
            out.append(prev)
    return [(a, b, [list(iv) for iv in k]) for a, b, k in out if k]


class Constraints:
    """x_v >= x_u + w for every edge (u, v, w); the largest w per pair is kept."""

    def __init__(self):
        self.w: dict[tuple, int] = {}
        self.why: dict[tuple, str] = {}

    def add(self, u, v, w: int, why: str) -> None:
        k = (u, v)
        if k not in self.w or w > self.w[k]:
            self.w[k] = w
            self.why[k] = why

    def exact(self, u, v, d: int, why: str) -> None:
        self.add(u, v, d, why)
        self.add(v, u, -d, why)


def compaction_constraints(mag: magfile.Mag, axis: int, table: RuleTable, lo: int, hi: int,
                           skip_labels: set[int] = frozenset(),
                           across: dict[int, int] | None = None) -> tuple[Constraints, list]:
    """Constraints along one axis for the cell between the boundaries lo and
    hi (source coordinates).  Returns the constraints and the sorted nodes.
    `across` maps the other axis's source coordinates to their solved
    places: two shapes face each other (and need a spacing along this axis)
    when they end up closer than the rule across it, which a squeeze along
    the other axis can make of two shapes that were not (corners)."""
    def o(v):
        return across[v] if across is not None else v
    C = Constraints()
    R = {k: u(v) for k, v in table.rules.items()}
    layers = {l: rs for l, rs in mag.rects.items() if l != "checkpaint" and rs}
    coords = {lo, hi}
    for rs in layers.values():
        for r in rs:
            coords.add(r[axis])
            coords.add(r[axis + 2])
    for i, lb in enumerate(mag.labels):
        if i not in skip_labels:
            coords.add(lb.rect[axis])
            coords.add(lb.rect[axis + 2])
    nodes = sorted(coords)
    # order: the map is monotone
    for a, b in zip(nodes, nodes[1:]):
        C.add(a, b, 0, "order")
    # every rectangle keeps a width (no tile vanishes)
    for l, rs in layers.items():
        for r in rs:
            w = r[axis + 2] - r[axis]
            if l in GATES and axis == 0:
                C.exact(r[axis], r[axis + 2], w, f"gate length {w}")
            else:
                C.add(r[axis], r[axis + 2], min(w, 1), f"{l} tile")
    strips = {}
    for name, ls in UNIONS.items():
        rs = [r for l in ls for r in layers.get(l, [])]
        strips[name] = _strips(rs, axis)

    def rule(name):
        return INF if name is None else name if isinstance(name, int) else R[name]

    for name, rname in WIDTH:
        v = rule(rname)
        for _, _, ivs in strips[name]:
            for a, b in ivs:
                C.add(a, b, min(b - a, v), f"{rname or name + ' width'} {name}")
    for na, nb, rname in SPACING:
        s = rule(rname)
        sa, sb = strips[na], strips[nb]
        if not sa or not sb:
            continue
        reach = s if s < INF else 0
        for (a0, a1, ivs_a) in sa:
            for (b0, b1, ivs_b) in sb:
                # bands closer than the rule across the axis (corners included)
                if o(b0) >= o(a1) + max(reach, 1) or o(a0) >= o(b1) + max(reach, 1):
                    continue
                # for each interval of a: the nearest interval of b to its right (and left)
                for (x0, x1) in ivs_a:
                    for (y0, y1) in ivs_b:
                        if y0 >= x1:
                            C.add(x1, y0, min(y0 - x1, s), f"{rname or na} {na}-{nb}")
                            break
                    for (y0, y1) in reversed(ivs_b):
                        if y1 <= x0:
                            C.add(y1, x0, min(x0 - y1, s), f"{rname or na} {nb}-{na}")
                            break
    def side(src, e, e0):
        return e if src >= e else min(src, e0)

    for ni, no, rname, rname0 in ENCLOSE:
        # gates are vertical: poly.7 (S/D beyond the gate) runs along L = x,
        # poly.8 (end cap) along W = y; the width policy fixes the other axis
        if (rname == "poly.7" and axis == 1) or (rname == "poly.8" and axis == 0):
            continue
        e, e0 = rule(rname), rule(rname0)
        si, so = strips[ni], strips[no]
        if not si or not so:
            continue
        # vertical solve of a directional rule: inner shapes that meet it
        # along x in the source keep it there (the x solve never lowers a
        # side at or above e), so along y they need only the all-round value
        met_x: list[list[int]] = []
        if axis == 1 and e != e0:
            outer0 = _strips([r for l in UNIONS[no] for r in layers.get(l, [])], 0)
            for r in (r for l in UNIONS[ni] for r in layers.get(l, [])):
                ok = True
                for b0, b1, ivs in outer0:
                    if b1 <= r[1] or b0 >= r[3]:
                        continue
                    iv = [iv for iv in ivs if iv[0] <= r[0] and r[2] <= iv[1]]
                    if not iv or r[0] - iv[0][0] < e or iv[0][1] - r[2] < e:
                        ok = False
                        break
                if ok:
                    met_x.append(r)
        reach = max(1, e if e < INF else 1)
        for (a0, a1, ivs_i) in si:
            for (b0, b1, ivs_o) in so:
                # the outer shape in the inner one's bands and in the bands
                # closer than the rule (the corners of the surround)
                if o(b1) <= o(a0) - reach or o(b0) >= o(a1) + reach:
                    continue
                near = b1 <= a0 or b0 >= a1
                for (x0, x1) in ivs_i:
                    ee = e
                    if met_x:
                        inner = [r for l in UNIONS[ni] for r in layers.get(l, [])
                                 if r[0] < a1 and r[2] > a0 and x0 <= r[1] and r[3] <= x1]
                        if inner and all(r in met_x for r in inner):
                            ee = e0
                    for (y0, y1) in ivs_o:
                        if y1 <= x0 or y0 >= x1:
                            continue
                        if y0 <= x0:
                            C.add(y0, x0, side(x0 - y0, ee, e0), f"{rname or no} {no} around {ni}")
                        if x1 <= y1:
                            C.add(x1, y1, side(y1 - x1, ee, e0), f"{rname or no} {no} around {ni}")
                        if not near:
                            break
    # the cell boundary: every shape keeps half of each spacing rule that
    # involves it from a boundary it does not touch (the neighbour, mirrored
    # or not, keeps the other half)
    half: dict[str, int] = {}
    for na, nb, rname in SPACING:
        if rname is None or na == "nwell" or nb == "nwell":
            continue
        for n in (na, nb):
            half[n] = max(half.get(n, 0), (R[rname] + 1) // 2)
    for name, h in half.items():
        for (_, _, ivs) in strips[name]:
            a, b = ivs[0][0], ivs[-1][1]
            if lo < a:
                C.add(lo, a, min(a - lo, h), f"half spacing to the cell edge {name}")
            if b < hi:
                C.add(b, hi, min(hi - b, h), f"half spacing to the cell edge {name}")
    # small li1 / met1 shapes keep their source extent (area rules li.6, m1.6)
    for name, arule in (("li", "li.6"), ("m1", "m1.6")):
        rs = [r for l in UNIONS[name] for r in layers.get(l, [])]
        amin = table.rules[arule] * 1e6 / UNIT_NM ** 2
        for comp in _components(rs):
            area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in comp)
            if area < 2 * amin:
                a = min(r[axis] for r in comp)
                b = max(r[axis + 2] for r in comp)
                if axis == 0:
                    need = b - a   # x keeps its extent ...
                else:              # ... so y needs only what the area asks of it
                    xe = max(r[2] for r in comp) - min(r[0] for r in comp)
                    need = min(b - a, -(-int(amin * (b - a) * xe / area) // xe) + 1)
                C.add(a, b, need, f"{arule} small {name} shape keeps its area")
    # labels stay inside their shape: they are nodes of the monotone order
    return C, nodes


def _components(rs: list[list[int]]) -> list[list[list[int]]]:
    """Connected groups of touching or overlapping rectangles."""
    n = len(rs)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    order = sorted(range(n), key=lambda i: rs[i][0])
    active: list[int] = []
    for i in order:
        r = rs[i]
        active = [j for j in active if rs[j][2] >= r[0]]
        for j in active:
            q = rs[j]
            if q[1] <= r[3] and r[1] <= q[3] and q[0] <= r[2]:
                # touching along a side (not only at a corner)
                if (q[2] > r[0] or q[0] < r[2]) and not ((q[2] == r[0] or q[0] == r[2]) and (q[3] == r[1] or q[1] == r[3])):
                    parent[find(i)] = find(j)
        active.append(i)
    groups: dict[int, list] = {}
    for i in range(n):
        groups.setdefault(find(i), []).append(rs[i])
    return list(groups.values())


def longest_path(C: Constraints, nodes, lower: dict, cell: str, axis: int) -> dict:
    """Least positions with x_v >= x_u + w for every constraint and
    x >= lower[x] (queue-based Bellman-Ford).  A positive cycle means the
    constraints cannot all hold; it is reported with the constraints."""
    out: dict = {}
    for (a, b), w in C.w.items():
        out.setdefault(a, []).append((b, w))
    allnodes = set(nodes) | set(lower) | {a for a, _ in C.w} | {b for _, b in C.w}
    dist = {n: lower.get(n, -INF) for n in allnodes}
    pred: dict = {}
    from collections import deque
    q = deque(n for n in allnodes if dist[n] > -INF)
    inq = set(q)
    count: dict = {}
    limit = len(allnodes) + 2
    while q:
        a = q.popleft()
        inq.discard(a)
        da = dist[a]
        for b, w in out.get(a, ()):
            if da + w > dist[b]:
                dist[b] = da + w
                pred[b] = a
                if b not in inq:
                    count[b] = count.get(b, 0) + 1
                    if count[b] > limit:
                        # walk back to a node on the cycle
                        seen, x = [], b
                        for _ in range(limit):
                            x = pred[x]
                        cyc, y = [x], pred[x]
                        while y != x and len(cyc) < limit:
                            cyc.append(y)
                            y = pred[y]
                        cyc.reverse()
                        steps = [f"{p}->{s} ({C.w.get((p, s), '?')}): {C.why.get((p, s), '?')}"
                                 for p, s in zip(cyc, cyc[1:] + cyc[:1])]
                        raise RetargetError(f"{cell}: cannot fit along {'xy'[axis]}: positive cycle "
                                            + "; ".join(steps[:12]))
                    q.append(b)
                    inq.add(b)
    return dist


# ---------------------------------------------------------------- hints

def implant_hints(row: RowTemplate, w: int, tap: bool, table: RuleTable) -> dict[str, list[str]]:
    """MASKHINTS as the drawing procedures make them (cells/common/stdcell.tcl,
    sc_implants): logic cells nsdm below, psdm above; a tap inverts them and
    keeps its opposite implants nsd.2 from its neighbours'."""
    h, ovh = u(row.height), u(0.19)
    ns, ps = u(row.nsdm_top), u(row.psdm_bottom)

    def box(*v):
        return [str(x) for x in v]
    hints = {"MASKHINTS_STDCELL": box(0, 0, w, h),
             "MASKHINTS_LVTN": box(0, 0, w, u(row.nwell_bottom))}
    if tap:
        gap = max(0, u(table.rules["nsd.2"]) - (ps - ns))
        hints["MASKHINTS_NSDM"] = box(0, -ovh, w, ovh, 0, ps + gap, w, h - ovh)
        hints["MASKHINTS_PSDM"] = box(0, ovh, w, ns - gap, 0, h - ovh, w, h + ovh)
    else:
        hints["MASKHINTS_NSDM"] = box(0, -ovh, w, ns)
        hints["MASKHINTS_PSDM"] = box(0, ps, w, h + ovh)
    return hints


# ---------------------------------------------------------------- main stage

PIN_USES = ("signal", "clock")
# Magic names a label's layer after the type under it: a pin on li1 over a
# contact is labelled on the contact, a met1 pin over an mcon on viali
PIN_LAYERS = {"locali": "li", "ndiffc": "li", "pdiffc": "li", "polycont": "li",
              "psubdiffcont": "li", "nsubdiffcont": "li",
              "metal1": "m1", "viali": "m1", "mcon": "m1", "via1": "m1"}


def _pins(mag: magfile.Mag) -> list[int]:
    return [i for i, lb in enumerate(mag.labels)
            if lb.port and len(lb.port) > 2 and lb.port[2] in PIN_USES and lb.layer in PIN_LAYERS]


def _pin_constraints(mag: magfile.Mag, C: Constraints, pins: list[int], table: RuleTable,
                     cell: str) -> dict[int, int]:
    """A pin label is its own pair of nodes: a square one contact wide that
    stays inside its li1 (or met1) shape in every band it covers.  Returns
    the label width per pin."""
    widths = {}
    for i in pins:
        lb = mag.labels[i]
        union = PIN_LAYERS[lb.layer]
        rs = [r for l in UNIONS[union] for r in mag.rects.get(l, [])]
        x0, y0, x1, y1 = lb.rect
        cx = (x0 + x1) // 2
        found = []
        for b0, b1, ivs in _strips(rs, 0):
            if b1 <= y0 or b0 >= y1:
                continue
            iv = [iv for iv in ivs if iv[0] <= cx <= iv[1]]
            if not iv:
                raise RetargetError(f"{cell}: pin {lb.text} label is not on its {lb.layer} shape")
            found.append(iv[0])
        if not found:
            raise RetargetError(f"{cell}: pin {lb.text} has no {lb.layer} under its label")
        w = min([u(table.rules["licon.1"]), x1 - x0] + [b - a for a, b in found])
        w -= w % 2
        lo, hi = ("pin", i, 0), ("pin", i, 1)
        C.exact(lo, hi, w, f"pin {lb.text} label")
        for a, b in found:
            C.add(a, lo, 0, f"pin {lb.text} inside its shape")
            C.add(hi, b, 0, f"pin {lb.text} inside its shape")
        widths[i] = w
    return widths


def _solve_x(mag, table, src_w, site, pins, cell, min_sites: int = 1,
             ypos: dict | None = None, spread: bool = False) -> tuple[dict, int, dict]:
    """Horizontal positions: compaction by the rule table, pins on the x
    tracks (site/2 + k site) as part of the solve, the smallest whole
    number of sites.  Track alignment is not a difference constraint; it
    is solved as the least fixed point of a monotone iteration: a pin off
    its track gets a lower bound at the next track and the system is solved
    again.  Every bound only moves things right and any legal placement
    with pins on tracks lies above every iterate, so the first placement
    with all pins on tracks is the narrowest one."""
    C, nodes = compaction_constraints(mag, 0, table, 0, src_w, set(pins), ypos)
    widths = _pin_constraints(mag, C, pins, table, cell)
    O = "origin"
    lower = {}
    for c in nodes:
        if c <= 0:
            C.exact(O, c, c, "left of the cell: fixed")
        elif c > src_w:
            C.exact(src_w, c, c - src_w, "right overhang keeps its distance to the edge")
        else:
            C.add(O, c, 0, "inside the cell")
    for i in pins:
        C.add(O, ("pin", i, 0), 0, "inside the cell")
    for _ in range(4 * len(pins) + 4):
        pos = longest_path(C, nodes, {O: 0}, cell, 0)
        moved = False
        for i in pins:
            lo = ("pin", i, 0)
            c = pos[lo] + widths[i] // 2
            off = (c - site // 2) % site
            if off:
                C.add(O, lo, pos[lo] + site - off, f"pin {mag.labels[i].text} on an x track")
                moved = True
        if not moved:
            break
    else:
        raise RetargetError(f"{cell}: pins do not settle on the x tracks")
    sites = max(min_sites, -(-pos[src_w] // site))
    C.exact(O, src_w, sites * site, f"cell width {sites} sites")
    pos = longest_path(C, nodes, {O: 0}, cell, 0)
    if spread:
        pos = _spread(C, nodes, pos, pins, src_w, sites * site, cell)
    return pos, sites, widths


def _spread(C: Constraints, nodes, pos: dict, pins, src_w: int, W: int, cell: str) -> dict:
    """Inside the smallest legal width, give back the source's spacing where
    there is room: every coordinate starts no earlier than its source place
    scaled to the new width, capped at the greatest place the constraints
    allow (so the least solution above these bounds stays within W).  Pins
    keep their tracks."""
    O = "origin"
    for i in pins:
        C.exact(O, ("pin", i, 0), pos[("pin", i, 0)], "pin on its track")
    # greatest positions: the least solution of the mirrored system y = W - x
    R = Constraints()
    for (a, b), w in C.w.items():
        R.add(b, a, w, C.why[(a, b)])
    S = "mirror origin"
    R.exact(S, src_w, 0, "right edge")
    R.exact(S, O, W, "left edge")
    y = longest_path(R, list(nodes), {S: 0}, cell, 0)
    for c in nodes:
        if 0 < c < src_w:
            g = W - y[c]
            C.add(O, c, min((c * W + src_w // 2) // src_w, g), "source place, scaled")
    return longest_path(C, nodes, {O: 0}, cell, 0)


def _solve_y(mag, table, src: RowTemplate, dst: RowTemplate, cell) -> dict:
    """Vertical positions: the template key points (rails, diffusion rows,
    height) map by the stretch between the two rows and are lower bounds for
    everything; diffusion and gate edges and the nwell edge are fixed; the
    compaction constraints keep every rule (the shorter row of a reverse
    retarget compresses, the taller one stretches)."""
    H = u(src.height)
    C, nodes = compaction_constraints(mag, 1, table, 0, H)
    pts = ymap_points(src, dst)
    O = "origin"
    exact = {0: 0, H: u(dst.height)}
    rail = u(max(src.met1_rail_width, src.li1_rail_width)) // 2
    for y in nodes:
        if abs(y) <= rail:
            exact[y] = y
        elif abs(y - H) <= rail:
            exact[y] = y - H + u(dst.height)
    for devs, dev in ((NDEV, "n"), (PDEV, "p")):
        ratio = width_ratio(src, dst, dev)
        for layer in devs:
            for r in mag.rects.get(layer, []):
                w1 = scale_width(r[3] - r[1], ratio)
                if dev == "n":
                    exact.setdefault(r[1], ymap(r[1], pts))
                    exact.setdefault(r[3], exact[r[1]] + w1)
                else:
                    exact.setdefault(r[3], ymap(r[3], pts))
                    exact.setdefault(r[1], exact[r[3]] - w1)
    # the diffusion outline is fixed; the edges of the tiles Magic splits
    # around a contact are the contact's and float with it
    cont = {y for l in DCONT for r in mag.rects.get(l, []) for y in (r[1], r[3])}
    for layer in ("ndiff", "pdiff"):
        for r in mag.rects.get(layer, []):
            for y in (r[1], r[3]):
                if y not in cont:
                    exact.setdefault(y, ymap(y, pts))
    for r in mag.rects.get("nwell", []):
        exact[r[1]] = u(dst.nwell_bottom)
    for y in nodes:
        if y in exact:
            C.exact(O, y, exact[y], "fixed by the template")
        else:
            C.add(O, y, 0, "inside the row")
    # Everything free starts where the stretch puts it.  Where the target row
    # is shorter (a reverse retarget) the squeeze can leave a rule short by
    # a rounding unit with a fixed edge above it: then the free coordinates
    # take the lowest places the rules allow instead.
    try:
        S = Constraints()
        S.w, S.why = dict(C.w), dict(C.why)
        for y in nodes:
            if y not in exact:
                S.add(O, y, ymap(y, pts), "stretch between the templates")
        return longest_path(S, nodes, {O: 0}, cell, 1)
    except RetargetError:
        if u(dst.height) >= H:
            raise
        return longest_path(C, nodes, {O: 0}, cell, 1)


def _map(mag, xpos, ypos, dst_cell, pin_w) -> magfile.Mag:
    out = magfile.Mag(Path(dst_cell + ".mag"), mag.tech, (1, 2))
    for layer, rects in mag.rects.items():
        if layer == "checkpaint":
            continue
        out.rects[layer] = [q for q in ([xpos[r[0]], ypos[r[1]], xpos[r[2]], ypos[r[3]]] for r in rects)
                            if q[0] < q[2] and q[1] < q[3]]
    for i, lb in enumerate(mag.labels):
        r = lb.rect
        layer = lb.layer
        if i in pin_w:
            x0 = xpos[("pin", i, 0)]
            rect = [x0, ypos[r[1]], x0 + pin_w[i], ypos[r[3]]]
            # a pin that moved off the contact it was labelled on is a label
            # on the wire it now sits on (Magic attaches a label to its layer)
            layer = "metal1" if PIN_LAYERS[lb.layer] == "m1" else "locali"
        else:
            rect = [xpos[r[0]], ypos[r[1]], xpos[r[2]], ypos[r[3]]]
        out.labels.append(magfile.Label(lb.kind, layer, rect, list(lb.rest_pre), lb.text,
                                        list(lb.port) if lb.port else None))
    return out


def strip_rails(mag: magfile.Mag, width: int, height: int) -> list[tuple[int, int, int]]:
    """Take the rail contacts out before the solve (they are redrawn on the
    target's site centres) and make the li1/met1 rail strip they sat in one
    full-width rectangle.  Returns (row edge, y0, y1) of each strip."""
    strips = []
    for yc in (0, height):
        strip = [r for r in mag.rects.get("viali", []) if r[1] + r[3] == 2 * yc]
        if not strip:
            continue
        y0, y1 = strip[0][1], strip[0][3]
        mag.rects["viali"] = [r for r in mag.rects["viali"] if r not in strip]
        for layer in ("metal1", "locali"):
            rs = mag.rects.get(layer, [])
            inside = [r for r in rs if r[1] >= y0 and r[3] <= y1]
            if inside:
                mag.rects[layer] = [r for r in rs if r not in inside] + [[0, y0, width, y1]]
        strips.append((yc, y0, y1))
    return strips


def rail_contacts(out: magfile.Mag, site: int, sites: int, strips: list[tuple[int, int]]) -> None:
    """Rail contacts on every target site centre, as the source row has them
    on every source site centre.  In a placed block the rows above and below
    share the rail at any site offset: contacts that follow the site grid
    coincide exactly or not at all; contacts where the stretch put them
    overlap partially (two merged mcons: ct.1, and Magic's 'can't abut or
    partially overlap between subcells')."""
    w = sites * site
    for y0, y1 in strips:
        half = (y1 - y0) // 2
        cuts = [[i * site + site // 2 - half, y0, i * site + site // 2 + half, y1]
                for i in range(sites)]
        gaps, x = [], 0
        for c in cuts:
            gaps.append([x, y0, c[0], y1])
            x = c[2]
        gaps.append([x, y0, w, y1])
        out.rects["viali"] = out.rects.get("viali", []) + cuts
        for layer in ("metal1", "locali"):
            keep = [r for r in out.rects.get(layer, []) if not (r[1] >= y0 and r[3] <= y1)]
            out.rects[layer] = keep + [g for g in gaps if g[2] > g[0]]


# rule values the retargeter reads directly (RELATIONS adds those it meets)
REQUIRED_RULES = ["nsd.2", "li.6", "m1.6"] + COMPACT_RULES


def retarget_mag(src_mag: Path, src: RowTemplate, dst: RowTemplate, table: RuleTable,
                 dst_cell: str, pin_tracks: bool = True, spread: bool = False) -> Result:
    """Lift one .mag.  pin_tracks=False leaves the pins where the compaction
    puts them (only to measure what the tracks cost: docs/roundtrip.md)."""
    t0 = time.monotonic()
    cell = src_mag.stem
    missing = [r for r in REQUIRED_RULES if r not in table.rules]
    if missing:
        raise RetargetError(f"{cell}: the rule table has no value for {', '.join(missing)}")
    mag = magfile.read(src_mag)
    if mag.uses:
        raise RetargetError(f"{cell}: subcells are not retargeted (flatten the cell first)")
    if mag.magscale != (1, 2):
        raise RetargetError(f"{cell}: magscale {mag.magscale} (expected 1 2)")
    if "FIXED_BBOX" not in mag.props:
        raise RetargetError(f"{cell}: no FIXED_BBOX property")
    bx = list(map(int, mag.props["FIXED_BBOX"]))
    if bx[1] != 0 or bx[3] != u(src.height):
        raise RetargetError(f"{cell}: height {bx[3] * UNIT_NM / 1000} is not the {src.name} row's {src.height}")
    src_site, dst_site = u(src.site_width), u(dst.site_width)
    if bx[2] % src_site:
        raise RetargetError(f"{cell}: width is not a whole number of {src.name} sites")
    nsites = bx[2] // src_site
    # only the nwell may reach past the cell's sides (it joins the neighbours')
    for layer, rs in mag.rects.items():
        if layer not in ("nwell", "checkpaint"):
            for r in rs:
                if r[0] < 0 or r[2] > bx[2]:
                    raise RetargetError(f"{cell}: {layer} at {r} outside the cell (FIXED_BBOX {bx})")
    rows = split_rows(mag, src, cell)
    rails = strip_rails(mag, bx[2], bx[3])
    ypos = _solve_y(mag, table, src, dst, cell)
    pins = _pins(mag) if pin_tracks else []
    # fillers, decaps and taps are named by their width: they keep their sites
    keep = nsites if re.match(r"(fill|decap|tap)_", cell.split("__")[-1]) else 1
    xpos, sites, pin_w = _solve_x(mag, table, bx[2], dst_site, pins, cell, keep, ypos, spread)
    out = _map(mag, xpos, ypos, dst_cell, pin_w)
    rail_contacts(out, dst_site, sites, [(ypos[y0], ypos[y1]) for _, y0, y1 in rails])
    res = Result(dst_cell, out, sites, nsites)
    if sites > nsites:
        res.notes.append(f"GROWS: needs {sites} sites (source {nsites})")
    # ---- re-finger policy: every device's W follows the policy exactly
    for dev, layers in (("n", NDEV), ("p", PDEV)):
        ratio = width_ratio(src, dst, dev)
        for layer in layers:
            for r0, r1 in zip(mag.rects.get(layer, []), out.rects.get(layer, [])):
                w0, w1 = r0[3] - r0[1], r1[3] - r1[1]
                if r1[2] - r1[0] != r0[2] - r0[0]:
                    raise RetargetError(f"{cell}: gate length changed at {r0}")
                if w1 != scale_width(w0, ratio):
                    raise RetargetError(f"{cell}: device at {r0} is W {w1} after the stretch, policy says "
                                        f"{scale_width(w0, ratio)}")
                res.widths.append((dev, w0, w1))
    # ---- properties
    w = sites * dst_site
    out.props = {k: v for k, v in mag.props.items() if not k.startswith("MASKHINTS_")
                 and k not in ("GDS_FILE", "GDS_START", "GDS_END")}
    out.props["FIXED_BBOX"] = ["0", "0", str(w), str(u(dst.height))]
    out.props["LEFsite"] = [dst.site_name]
    tap = not (rows["n"] or rows["p"]) and bool(mag.rects.get("psubdiff"))
    out.props.update(implant_hints(dst, w, tap, table))
    res.seconds = time.monotonic() - t0
    return res


# ---------------------------------------------------------------- schematic

def retarget_netlist(src_spice: Path, src_cell: str, dst_cell: str, src: RowTemplate,
                     dst: RowTemplate) -> str:
    """The target's schematic netlist from the source schematic's, by the
    same sizing policy (never from the layout)."""
    rn, rp = width_ratio(src, dst, "n"), width_ratio(src, dst, "p")
    out = []
    for line in src_spice.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            line = re.sub(rf"^(\.subckt\s+){re.escape(src_cell)}\b", rf"\g<1>{dst_cell}", line, flags=re.I)
        elif line[:1] in "Xx" and ("nfet" in line or "pfet" in line):
            ratio = rn if "nfet" in line else rp

            def sub(m):
                return f"{m.group(1)}{scale_width_um(float(m.group(2)), ratio):g}"
            line = re.sub(r"(\bW=)([\d.]+)", sub, line, flags=re.I)
        out.append(line)
    return "\n".join(out) + "\n"


def retarget_model(src_v: Path, src_cell: str, dst_cell: str) -> str:
    return re.sub(rf"\b{re.escape(src_cell)}\b", dst_cell, src_v.read_text())


# ---------------------------------------------------------------- driver

def retarget_cell(name: str, src_lib: str, dst_lib: str, table: RuleTable,
                  out_root: Path, src_root: Path = ROOT, dst_name: str | None = None,
                  spread: bool = False) -> Result:
    """Lift cell `name` of library src_lib onto the row of dst_lib; the
    cells are named after dst_name (default dst_lib: a round trip back to a
    drawn row is its own library, e.g. urow272r on the urow272 row)."""
    from .signoff import cell_dir, template_of
    dst_name = dst_name or dst_lib
    src, dst = table.templates[template_of(src_lib)], table.templates[template_of(dst_lib)]
    sdir = cell_dir(src_lib, name, src_root)
    src_cell, dst_cell = f"{src_lib}__{name}", f"{dst_name}__{name}"
    res = retarget_mag(sdir / f"{src_cell}.mag", src, dst, table, dst_cell, spread=spread)
    ddir = out_root / "cells" / name
    sch = out_root / "sch" / f"{dst_cell}.spice"
    src_sch = src_root / "build" / src_lib / "sch" / f"{src_cell}.spice"
    if not src_sch.exists():
        raise RetargetError(f"{src_cell}: no schematic netlist {src_sch} (run make sch first)")
    # everything is computed before anything is written
    texts = {ddir / f"{dst_cell}.mag": magfile.dumps(res.mag),
             ddir / f"{name}.v": retarget_model(sdir / f"{name}.v", src_cell, dst_cell),
             sch: retarget_netlist(src_sch, src_cell, dst_cell, src, dst)}
    for path, text in texts.items():
        magfile.write_atomic(path, text)
    return res


def default_name(dst: str, root: Path = ROOT) -> str:
    """Cells lifted onto a drawn library's row never overwrite it: they form
    a round-trip library named <row>r (urow333 -> urow272 gives urow272r)."""
    return f"{dst}r" if (root / "cells" / dst).is_dir() else dst


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift retarget", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="short names (default: every source cell)")
    ap.add_argument("--from", dest="src", default="urow272")
    ap.add_argument("--to", dest="dst", default="urow333")
    ap.add_argument("--rules", default=None, help="rule table (default rules/rows.yaml)")
    ap.add_argument("--lib", default=None, help="name of the target library (default: --to, or "
                    "--to + 'r' when --to is a drawn library, e.g. urow272r)")
    ap.add_argument("--out", type=Path, default=None, help="default build/<lib>")
    ap.add_argument("--spread", action="store_true",
                    help="inside the smallest legal width, give back the source's spacing where there "
                         "is room (less coupling, faster; docs/retarget.md)")
    a = ap.parse_args(argv)
    from .signoff import cells_of
    try:
        table = load_rules(a.rules)
    except Exception as e:  # RuleError
        print(f"FAIL rules: {e}", file=sys.stderr)
        return 1
    name = a.lib or default_name(a.dst)
    if name != a.dst and name in table.templates:
        print(f"FAIL retarget: --lib {name} is a row of its own, not a library on the {a.dst} row",
              file=sys.stderr)
        return 1
    out = a.out or ROOT / "build" / name
    names = a.cells or cells_of(a.src)
    rc = 0
    for n in names:
        try:
            r = retarget_cell(n, a.src, a.dst, table, out, dst_name=name, spread=a.spread)
        except (RetargetError, magfile.MagError) as e:
            print(f"FAIL retarget {a.src}__{n}: {e}", file=sys.stderr)
            # a cell that no longer lifts leaves nothing of an earlier lift
            # behind: no stale layout, netlist or pass marker
            shutil.rmtree(out / "cells" / n, ignore_errors=True)
            shutil.rmtree(out / "work" / n, ignore_errors=True)
            for stale in [*(out / "ok").glob(f"{n}.*"),
                          *(p for d in ("sch", "drc", "lvs", "sim", "ext", "gds", "lef")
                            for p in (out / d).glob(f"{name}__{n}.*"))]:
                stale.unlink(missing_ok=True)
            rc = 1
            continue
        print(f"ok   retarget {name}__{n}: {r.src_sites} -> {r.sites} sites, {r.seconds * 1000:.0f} ms"
              + ("; " + "; ".join(r.notes) if r.notes else ""))
    return rc


if __name__ == "__main__":
    sys.exit(main())
