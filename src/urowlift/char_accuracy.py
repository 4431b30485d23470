"""How far the characteriser's time steps (chargrid.FAST) are from fine ones.

Runs the same session code twice on a sample of cells and grid points, once with
the steps `make lib` uses and once with a reference (chargrid.FINE: 1 ps at most),
and gives the worst error per output load of every delay (50 %-50 %), output
transition (20 %-80 %) and bisected constraint.  docs/characterization.md has the
table this prints; tests/test_char_accuracy.py runs a smaller sample.

    python -m urowlift.char_accuracy [--corner tt_025C_1v80] [--cells inv_1,dlxtp_1,...]

A relative error is |fast - fine| / max(|fine|, FLOOR): a delay near zero (a slow
input ramp into a small load, where the output switches mid-ramp) is compared with
FLOOR, not with itself.
"""
from __future__ import annotations

import argparse
import pickle
import sys
import time
from pathlib import Path

from . import ROOT
from .chargrid import FAST, FINE, LOADS_X1, Steps

FLOOR = 20e-12          # s: relative errors of smaller figures are taken against this
# the sample of make lib's grid (slew index, load index) and constraint points (clock, data)
POINTS = {(si, li) for si in (0, 3, 6) for li in range(len(LOADS_X1))}
CPOINTS = {(0, 0), (1, 2), (2, 1)}
CELLS = ("inv_1", "buf_8", "dlxtp_1", "dlrtp_1", "dlclkp_1", "domor8_cd_1", "domor8_dfd_1")


def run(corner: str, names, steps: Steps, work: Path, points=POINTS, cpoints=CPOINTS,
        libs=("urow272",)) -> tuple[dict, object]:
    """(run_corner's result, the plan) for the named cells with the given steps."""
    from . import characterize as C
    from .char_seq import Plan
    from .signoff import cells_of
    cells = [C.classify(lib, n, work / "models" / f"{lib}__{n}")
             for lib in libs for n in cells_of(lib) if n in names]
    res = C.run_corner(corner, cells, steps, work, points, cpoints)
    return res, Plan(cells, C.CORNERS[corner].vdd, steps, points, cpoints)


def _rel(a: float, b: float) -> float:
    return abs(a - b) / max(abs(b), FLOOR)


def compare(fast: dict, fine: dict, plan) -> dict:
    """{(figure, load index): (error, where)}, figure d (delay), s (transition),
    and ("c", None): worst constraint error in seconds."""
    worst: dict = {}

    def note(key, e, where):
        if e >= worst.get(key, (-1.0,))[0]:
            worst[key] = (e, where)
    # logic cells: d1 d2 s1 s2 ...
    for cell, pts in fine["arcs"].items():
        for (si, li), ref in pts.items():
            got = fast["arcs"][cell][(si, li)]
            for k, fig in ((0, "d"), (1, "d"), (2, "s"), (3, "s")):
                note((fig, li), _rel(got[k], ref[k]), f"{cell} slew {si} {fig}{k % 2 + 1}")
    # clocked cells: fields per slot
    for n, pts in fine["seq"]["delay"].items():
        r = plan.delay_role(n, 1e-10)
        fields = plan.delay_fields(r)
        for (si, li), ref in pts.items():
            got = fast["seq"]["delay"][n][(si, li)]
            for k, f in enumerate(fields):
                if f[0] in ("d", "s"):
                    note((f[0], li), _rel(got[k], ref[k]),
                         f"{plan.slots[n][0].full} {r.arc} edge {f[1]} {f[2]} slew {si}")
    for n, pts in fine["seq"]["cons"].items():
        c = plan.cons_role(n, 1e-10, 1e-10)
        for p, ref in pts.items():
            got = fast["seq"]["cons"][n][p]
            note(("c", None), abs(got[3] - ref[3]), f"{plan.slots[n][0].full} {c.what} {p}")
    return worst


def table(worst: dict) -> list[str]:
    loads = range(len(LOADS_X1))
    out = ["| load index (fF per drive) | " + " | ".join(f"{li} ({LOADS_X1[li] * 1e3:.1f})" for li in loads) + " |",
           "|---|" + "---|" * len(LOADS_X1)]
    for fig, name in (("d", "delay"), ("s", "transition (20-80 %)")):
        out.append(f"| {name} | " + " | ".join(f"{100 * worst[(fig, li)][0]:.1f} %" if (fig, li) in worst
                                               else "-" for li in loads) + " |")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.char_accuracy", description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--reuse-fine", action="store_true",
                    help="compare with the reference of an earlier run (build/char_accuracy/<corner>/fine)")
    a = ap.parse_args(argv)
    names = a.cells.split(",")
    work = ROOT / "build" / "char_accuracy" / a.corner
    got = {}
    # the reference depends only on the cells' netlists and the sample: kept between runs
    # (--reuse-fine) while the fast steps are tuned
    key = work / "fine" / "result.pkl"
    for tag, steps in (("fast", FAST), ("fine", FINE)):
        t0 = time.monotonic()
        if tag == "fine" and a.reuse_fine and key.exists():
            got[tag], plan = pickle.loads(key.read_bytes())
            if got[tag].get("sample") != (sorted(names), sorted(POINTS), sorted(CPOINTS)):
                raise SystemExit(f"{key} is for another sample: run without --reuse-fine")
        else:
            got[tag], plan = run(a.corner, names, steps, work / tag)
            if tag == "fine":
                got[tag]["sample"] = (sorted(names), sorted(POINTS), sorted(CPOINTS))
                key.write_bytes(pickle.dumps((got[tag], plan)))
        print(f"{tag}: {time.monotonic() - t0:.1f} s", file=sys.stderr)
    worst = compare(got["fast"], got["fine"], plan)
    print(f"{a.corner}, cells {', '.join(names)} (urow272), slews {sorted({s for s, _ in POINTS})}, "
          f"constraint points {sorted(CPOINTS)}")
    print("\n".join(table(worst)))
    for k in sorted(worst, key=str):
        e, where = worst[k]
        print(f"  {k}: {e * (1e12 if k[0] == 'c' else 100):.2f} {'ps' if k[0] == 'c' else '%'}  {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
