"""urowlift retarget: lift a cell from one row template to another.

Stages, each a function with one job, all reading the one rule table:
  read .mag (magfile) -> split device rows and routing (split_rows)
  -> vertical and horizontal constraint graphs (build_graph) -> solve by
  longest path (solve) -> re-finger policy check (check_widths) -> pins onto
  the site grid (snap_pins) -> write .mag (write) -> LEF through Magic (lef).

The direction comes only from the two templates: nothing here knows 2.72 or
3.33.  Coordinates are integers in Magic's internal units (5 nm).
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

import networkx as nx

from . import ROOT, magfile
from .rules import RuleTable, RowTemplate, load_rules

UNIT_NM = 5  # magscale 1 2

NDEV = {"nmos", "nmoslvt"}
PDEV = {"pmos"}
DIFF = {"ndiff", "pdiff", "psubdiff", "nsubdiff"}
CONT = {"ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"}
LI = {"locali"}

# Relations between a rectangle edge at the lower coordinate (layer set A,
# which edge) and one at the next coordinate (layer set B, which edge), and
# the rule that governs the distance.  When the source distance equals the
# kit's value of that rule the layout sits at the rule, and the target takes
# the distance from the table: this is where the rule table shapes the cell.
RELATIONS = [
    (LI, "hi", LI, "lo", "li.3"),
    ({"poly"}, "hi", {"poly"}, "lo", "poly.2"),
    ({"ndiff", "pdiff"}, "hi", {"ndiff", "pdiff"}, "lo", "difftap.3"),
    ({"metal1"}, "hi", {"metal1"}, "lo", "m1.2"),
    ({"ndiffc"}, "hi", {"ndiff"}, "hi", "licon.5c"),
    ({"ndiff"}, "lo", {"ndiffc"}, "lo", "licon.5c"),
    ({"pdiffc"}, "hi", {"pdiff"}, "hi", "licon.5c"),
    ({"pdiff"}, "lo", {"pdiffc"}, "lo", "licon.5c"),
    (NDEV | PDEV, "hi", CONT, "lo", "licon.11"),
    (CONT, "hi", NDEV | PDEV, "lo", "licon.11"),
    ({"ndiffc", "pdiffc", "polycont"}, "hi", LI, "hi", "li.5"),
    (LI, "lo", {"ndiffc", "pdiffc", "polycont"}, "lo", "li.5"),
    (NDEV | PDEV, "hi", {"poly"}, "hi", "poly.8"),
    ({"poly"}, "lo", NDEV | PDEV, "lo", "poly.8"),
    ({"ndiff", "pdiff"}, "hi", {"polycont"}, "lo", "licon.14"),
    ({"polycont"}, "hi", {"ndiff", "pdiff"}, "lo", "licon.14"),
]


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


def _edges_at(mag: magfile.Mag, axis: int) -> dict[int, list[tuple[str, str, list[int]]]]:
    """coordinate -> [(layer, 'lo'|'hi', rect)] along axis 0 (x) or 1 (y)."""
    at: dict[int, list] = {}
    for layer, rects in mag.rects.items():
        if layer == "checkpaint":
            continue
        for r in rects:
            at.setdefault(r[axis], []).append((layer, "lo", r))
            at.setdefault(r[axis + 2], []).append((layer, "hi", r))
    return at


def _facing(r1: list[int], r2: list[int], axis: int) -> bool:
    o = 1 - axis
    return min(r1[o + 2], r2[o + 2]) > max(r1[o], r2[o])


def gap_weight(a: list, b: list, gap: int, axis: int, table: RuleTable) -> tuple[int, str | None]:
    """Weight of the edge between consecutive coordinates: the source gap, or
    the table's value where the source sits exactly at a rule."""
    best, why = gap, None
    # li1 cut by Magic around a contact is one shape: the contact carries li1
    bridged = any(l in CONT | {"viali", "mcon"} and e == "lo" and r[axis + 2] == r[axis] + gap
                  for (l, e, r) in a)
    for la, ea, lb, eb, rule in RELATIONS:
        if rule == "li.3" and bridged:
            continue
        if rule not in table.rules or rule not in table.kit:
            continue
        kit = u(table.kit[rule].value)
        if gap != kit:
            continue
        for (l1, e1, r1) in a:
            if l1 not in la or e1 != ea:
                continue
            for (l2, e2, r2) in b:
                if l2 in lb and e2 == eb and _facing(r1, r2, axis):
                    w = u(table.rules[rule])
                    if why is None or w > best:
                        best, why = w, rule
    return best, why


@dataclass
class Graph:
    axis: int
    g: nx.DiGraph
    nodes: list[int]
    why: dict[tuple, str]


SRC = "origin"


def build_graph(mag: magfile.Mag, axis: int, table: RuleTable, lower: dict[int, int],
                exact: dict[int, int], extra_coords: set[int]) -> Graph:
    """Difference constraints along one axis.  Node = a distinct source
    coordinate; x_v - x_u >= w is an edge u->v of weight w.  Consecutive
    coordinates keep at least their source distance (or the rule's, where the
    source is at a rule); `lower` gives lower bounds, `exact` fixed positions."""
    at = _edges_at(mag, axis)
    coords = sorted(set(at) | set(lower) | set(exact) | extra_coords)
    g = nx.DiGraph()
    why: dict[tuple, str] = {}
    g.add_node(SRC)
    for c in coords:
        g.add_node(c)
    for c0, c1 in zip(coords, coords[1:]):
        w, rule = gap_weight(at.get(c0, []), at.get(c1, []), c1 - c0, axis, table)
        g.add_edge(c0, c1, w=w)
        why[(c0, c1)] = f"{rule} {w}" if rule else f"source gap {w}"
    for c, v in lower.items():
        if not g.has_edge(SRC, c) or g[SRC][c]["w"] < v:
            g.add_edge(SRC, c, w=v)
            why[(SRC, c)] = f"lower bound {v}"
    for c, v in exact.items():
        g.add_edge(SRC, c, w=v)
        g.add_edge(c, SRC, w=-v)
        why[(SRC, c)] = why[(c, SRC)] = f"fixed at {v}"
    return Graph(axis, g, coords, why)


def solve(gr: Graph, cell: str) -> dict[int, int]:
    """Positions by longest path from the origin (Bellman-Ford on negated
    weights).  A positive cycle means the constraints cannot all hold: it is
    reported with the constraints that form it."""
    neg = nx.DiGraph()
    for a, b, d in gr.g.edges(data=True):
        neg.add_edge(a, b, w=-d["w"])
    try:
        dist = nx.single_source_bellman_ford_path_length(neg, SRC, weight="w")
    except nx.NetworkXUnbounded:
        cyc = nx.find_negative_cycle(neg, SRC, weight="w")
        steps = [f"{a}->{b}: {gr.why.get((a, b), '?')}" for a, b in zip(cyc, cyc[1:])]
        axis = "xy"[gr.axis]
        raise RetargetError(f"{cell}: cannot fit along {axis}: positive cycle " + "; ".join(steps))
    return {c: -dist[c] for c in gr.nodes}


# ---------------------------------------------------------------- pins

def snap_pins(mag: magfile.Mag, site: int, cell: str, li3: int) -> list[str]:
    """Signal pins on li1: move each label's centre onto an x track
    (site/2 + k*site) inside its li1 shape; where no track lies inside, widen
    the shape by a stub to the nearest track if li.3 allows."""
    notes = []
    # contact types carry li1 in Magic: they are part of the li1 shapes
    li = [r for l in {"locali", "viali", "mcon"} | CONT for r in mag.rects.get(l, [])]
    li_paint = mag.rects.setdefault("locali", [])
    half = 17  # the label square is one contact wide (0.17)
    for lb in mag.labels:
        if lb.layer != "locali" or not lb.port or lb.port[2] != "signal":
            continue
        x1, y1, x2, y2 = lb.rect
        cx = (x1 + x2) // 2
        # li1 rects at the label's height that touch it form its shape
        shape = [r for r in li if r[1] <= y1 and r[3] >= y2 and r[0] <= cx <= r[2]]
        if not shape:
            raise RetargetError(f"{cell}: pin {lb.text} has no li1 under its label")
        s = shape[0]
        # grow the run left/right through abutting rects at the same height
        lo, hi = s[0], s[2]
        changed = True
        while changed:
            changed = False
            for r in li:
                if r[1] <= y1 and r[3] >= y2:
                    if r[2] == lo and r[0] < lo:
                        lo, changed = r[0], True
                    if r[0] == hi and r[2] > hi:
                        hi, changed = r[2], True
        tracks = [site // 2 + k * site for k in range(-1, 200)]
        inside = [t for t in tracks if lo <= t - half and t + half <= hi]
        if inside:
            t = min(inside, key=lambda t: abs(t - cx))
        else:
            # nearest track whose stub keeps li.3 to every other li1 shape
            t, why = None, ""
            for cand in sorted(tracks, key=lambda t: abs(t - cx))[:4]:
                stub = [min(lo, cand - half), y1, max(hi, cand + half), y2]
                clash = [r for r in li if not (r[3] <= y1 - li3 or r[1] >= y2 + li3)
                         and not (r[0] >= lo and r[2] <= hi)
                         and r[2] > stub[0] - li3 and r[0] < stub[2] + li3]
                if not clash:
                    t = cand
                    break
                why = why or f"li.3 against li1 at {clash[0]}"
            if t is None:
                raise RetargetError(f"{cell}: pin {lb.text} cannot reach an x track ({why})")
            li_paint.append(stub)
            notes.append(f"pin {lb.text}: li1 stub to track x={t * UNIT_NM / 1000:.3f}")
        lb.rect = [t - half, y1, t + half, y2]
    return notes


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

def _solve_x(mag, table, xlower, xexact, xs, pin_left, site, cell) -> dict[int, int]:
    """Horizontal positions; each pin label's left edge in pin_left is pushed
    to the next track until all sit on one (pushes only move things right)."""
    half = 17
    pin_lb: dict[int, int] = {}
    for _ in range(8):
        low = dict(xlower)
        for c, v in pin_lb.items():
            low[c] = max(low.get(c, v), v)
        gx = build_graph(mag, 0, table, low, xexact, xs)
        for r in [r for l in NDEV | PDEV for r in mag.rects.get(l, [])]:
            gx.g.add_edge(r[2], r[0], w=-(r[2] - r[0]))  # L is kept: right - left <= L
            gx.why[(r[2], r[0])] = f"gate length {r[2] - r[0]}"
        xpos = solve(gx, cell)
        off = [c for c in pin_left if (xpos[c] + half - site // 2) % site]
        if not off:
            return xpos
        for c in off:
            t = xpos[c] + half
            pin_lb[c] = t + (site // 2 - t) % site - half
    raise RetargetError(f"{cell}: pins do not settle on the x tracks")


def _map(mag, xpos, ypos, dst_cell) -> magfile.Mag:
    out = magfile.Mag(Path(dst_cell + ".mag"), mag.tech, (1, 2))
    for layer, rects in mag.rects.items():
        if layer == "checkpaint":
            continue
        out.rects[layer] = [[xpos[r[0]], ypos[r[1]], xpos[r[2]], ypos[r[3]]] for r in rects]
    for lb in mag.labels:
        r = lb.rect
        out.labels.append(magfile.Label(lb.kind, lb.layer, [xpos[r[0]], ypos[r[1]], xpos[r[2]], ypos[r[3]]],
                                        list(lb.rest_pre), lb.text, list(lb.port) if lb.port else None))
    return out


def rail_contacts(out: magfile.Mag, site: int, sites: int, height: int) -> None:
    """Rail contacts on every target site centre, as the source row has them
    on every source site centre.  In a placed block the rows above and below
    share the rail at any site offset: contacts that follow the site grid
    coincide exactly or not at all; contacts where the stretch put them
    overlap partially (two merged mcons: ct.1, and Magic's 'can't abut or
    partially overlap between subcells')."""
    w = sites * site
    for yc in (0, height):
        strip = [r for r in out.rects.get("viali", []) if r[1] + r[3] == 2 * yc]
        if not strip:
            continue
        y0, y1 = strip[0][1], strip[0][3]
        half = (y1 - y0) // 2
        cuts = [[i * site + site // 2 - half, y0, i * site + site // 2 + half, y1]
                for i in range(sites)]
        gaps, x = [], 0
        for c in cuts:
            gaps.append([x, y0, c[0], y1])
            x = c[2]
        gaps.append([x, y0, w, y1])
        out.rects["viali"] = [r for r in out.rects["viali"] if r not in strip] + cuts
        for layer in ("metal1", "locali"):
            keep = [r for r in out.rects.get(layer, []) if not (r[1] >= y0 and r[3] <= y1)]
            out.rects[layer] = keep + [g for g in gaps if g[2] > g[0]]


# rule values the retargeter reads directly (RELATIONS adds those it meets)
REQUIRED_RULES = ["li.3", "nsd.2"] + sorted({r[4] for r in RELATIONS})


def retarget_mag(src_mag: Path, src: RowTemplate, dst: RowTemplate, table: RuleTable,
                 dst_cell: str) -> Result:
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
    rows = split_rows(mag, src, cell)
    # ---- vertical: stretch by the template key points, diffusion edges fixed
    pts = ymap_points(src, dst)
    ys = set(_edges_at(mag, 1)) | {y for lb in mag.labels for y in (lb.rect[1], lb.rect[3])}
    lower = {y: ymap(y, pts) for y in ys}
    exact = {0: 0, u(src.height): u(dst.height)}
    # the rails keep their widths: what lies within a rail of a row edge moves with that edge
    rail = u(max(src.met1_rail_width, src.li1_rail_width)) // 2
    for y in ys:
        if abs(y) <= rail:
            exact[y] = y
        elif abs(y - u(src.height)) <= rail:
            exact[y] = y - u(src.height) + u(dst.height)
    # a gate keeps the edge on its row's fixed side (N: bottom, P: top) where
    # the stretch puts it; its other edge is W' = policy(W) away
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
    for layer in ("ndiff", "pdiff"):
        for r in mag.rects.get(layer, []):
            for y in (r[1], r[3]):
                exact.setdefault(y, ymap(y, pts))
    for r in mag.rects.get("nwell", []):
        exact[r[1]] = u(dst.nwell_bottom)
    gy = build_graph(mag, 1, table, lower, exact, ys)
    ypos = solve(gy, cell)
    # ---- horizontal: gates keep L and start no earlier than their scaled
    # place; everything else packs by the rules; the cell is whole sites
    xs = set(_edges_at(mag, 0)) | {x for lb in mag.labels for x in (lb.rect[0], lb.rect[2])}
    xlower, xexact = {}, {0: 0}
    for layer in NDEV | PDEV:
        for r in mag.rects.get(layer, []):
            xlower[r[0]] = (r[0] * dst_site + src_site // 2) // src_site
    # Pins onto the x tracks, in this order of preference, each tried with the
    # source's site count and then one or two more: (grid) the pins' label
    # edges are pushed in the graph until every label sits on a track; (stub)
    # the plain solution, and li1 stubs from each pin to its nearest track.
    pin_left = [lb.rect[0] for lb in mag.labels
                if lb.port and lb.port[2] == "signal" and lb.layer == "locali"]
    li3 = u(table.rules["li.3"])
    last_err = None
    for sites in (nsites, nsites + 1, nsites + 2):
        xexact_s = dict(xexact)
        xexact_s[bx[2]] = sites * dst_site
        # what lies outside the cell (the nwell overhang) keeps its distance to the edge
        for c in xs:
            if c < 0:
                xexact_s[c] = c
            elif c > bx[2]:
                xexact_s[c] = sites * dst_site + c - bx[2]
        for mode in ("grid", "stub"):
            try:
                xpos = _solve_x(mag, table, xlower, xexact_s, xs, pin_left if mode == "grid" else [],
                                dst_site, cell)
                out = _map(mag, xpos, ypos, dst_cell)
                notes = snap_pins(out, dst_site, dst_cell, li3)
            except RetargetError as e:
                last_err = e
                continue
            break
        else:
            continue
        break
    else:
        raise last_err
    rail_contacts(out, dst_site, sites, u(dst.height))
    res = Result(dst_cell, out, sites, nsites, notes=notes)
    if sites != nsites:
        res.notes.append(f"needs {sites} sites (source {nsites})")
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
                  out_root: Path, src_root: Path = ROOT) -> Result:
    src, dst = table.templates[src_lib], table.templates[dst_lib]
    sdir = src_root / "cells" / src_lib / name
    src_cell, dst_cell = f"{src_lib}__{name}", f"{dst_lib}__{name}"
    res = retarget_mag(sdir / f"{src_cell}.mag", src, dst, table, dst_cell)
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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift retarget", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="short names (default: every source cell)")
    ap.add_argument("--from", dest="src", default="urow272")
    ap.add_argument("--to", dest="dst", default="urow333")
    ap.add_argument("--rules", default=None, help="rule table (default rules/rows.yaml)")
    ap.add_argument("--out", type=Path, default=None, help="default build/<to>")
    a = ap.parse_args(argv)
    from .signoff import cells_of
    try:
        table = load_rules(a.rules)
    except Exception as e:  # RuleError
        print(f"FAIL rules: {e}", file=sys.stderr)
        return 1
    out = a.out or ROOT / "build" / a.dst
    names = a.cells or cells_of(a.src)
    rc = 0
    for n in names:
        try:
            r = retarget_cell(n, a.src, a.dst, table, out)
        except (RetargetError, magfile.MagError) as e:
            print(f"FAIL retarget {a.src}__{n}: {e}", file=sys.stderr)
            rc = 1
            continue
        print(f"ok   retarget {a.dst}__{n}: {r.src_sites} -> {r.sites} sites, {r.seconds * 1000:.0f} ms"
              + ("; " + "; ".join(r.notes) if r.notes else ""))
    return rc


if __name__ == "__main__":
    sys.exit(main())
