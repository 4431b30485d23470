"""Re-simulation check of a Liberty file: each cell's main arc simulated again by
an independent bench (urowlift.compare_rows: extracted netlist with C, tt,
50 ps 10-90 % input, 10 fF, its own deck, not the characteriser's) and
compared with the file's tables at that point (bilinear, 37.5 ps 20-80 %
transition, 0.010 pF).  An arc whose cell_rise or cell_fall differs by 10 % or
more is reported.

    python -m urowlift.arccheck lib/urow333/urow333__tt_025C_1v80.lib [--cells inv_1 buf_2] [-j N]

Exit 1 when an arc is reported.  The check reads the file it is given (a
damaged copy is checked as such).
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import liberty
from .compare_rows import measure
from .signoff import cells_of

TOLERANCE = 0.10
SLEW_2080_NS = 0.0375      # the bench's 50 ps 10-90 % ramp
LOAD_PF = 0.010
ARC_PREFIXES = ("inv_", "buf_", "clkbuf_", "dl", "sdl", "domor8_")


def table_point(cell: liberty.Group, a: str, y: str) -> dict[str, float]:
    """{'cell_rise': ps, 'cell_fall': ps} of the a -> y arc at the bench's point."""
    t = [t for t in cell.one("pin", y).find("timing") if t.attrs.get("related_pin") == a
         and t.attrs.get("timing_type", "combinational") in ("combinational", "combinational_rise")]
    if len(t) != 1:
        raise ValueError(f"{cell.args[0]}: {len(t)} combinational {a} -> {y} arcs")
    out = {}
    for k in ("cell_rise", "cell_fall"):
        g = t[0].find(k)
        if g:
            out[k] = liberty.lookup(g[0], SLEW_2080_NS, LOAD_PF) * 1e3
    out["inverting"] = t[0].attrs.get("timing_sense") == "negative_unate"
    return out


def bench_edges(m: dict, inverting: bool) -> dict[str, float]:
    """compare_rows' d1 (input rise) / d2 (input fall) as output rise / fall."""
    rise, fall = (m["d2"], m["d1"]) if inverting else (m["d1"], m["d2"])
    return {"cell_rise": rise, "cell_fall": fall}


def _measure(args):
    lib, name = args
    return name, measure(lib, name)


def check(lib_file: Path, lib: str, cells: list[str] | None = None, jobs: int | None = None,
          measured: dict | None = None) -> tuple[list[str], list[str]]:
    """(failures, lines): one line per arc and table compared; failures name
    '<cell> <A>-><Y> <cell_rise|cell_fall>'.  measured: compare_rows results by cell,
    to reuse a simulation."""
    text = Path(lib_file).read_text()
    names = cells or [c for c in cells_of(lib) if c.startswith(ARC_PREFIXES)]
    measured = dict(measured or {})
    todo = [(lib, n) for n in names if n not in measured]
    if todo:
        with ProcessPoolExecutor(jobs) as ex:
            measured.update(ex.map(_measure, todo))
    failures, lines = [], []
    for n in names:
        full = f"{lib}__{n}"
        m = re.search(rf'\bcell\s*\(\s*"?{re.escape(full)}"?\s*\)\s*\{{', text)
        if not m:
            failures.append(f"{full}: not in {Path(lib_file).name}")
            continue
        cell = _cell_group(text, m)
        a, y = measured[n]["arc"].split("->")
        tab = table_point(cell, a, y)
        bench = bench_edges(measured[n], tab.pop("inverting"))
        for k, v in tab.items():
            b = bench[k]
            err = v / b - 1
            bad = abs(err) >= TOLERANCE
            line = f"{full} {a}->{y} {k}: table {v:.1f} ps, bench {b:.1f} ps ({err * 100:+.1f} %)"
            lines.append(("FAIL " if bad else "ok   ") + line)
            if bad:
                failures.append(f"{full} {a}->{y} {k}")
    return failures, lines


def _cell_group(text: str, m: re.Match) -> liberty.Group:
    depth, i = 0, m.end() - 1
    while True:
        depth += (text[i] == "{") - (text[i] == "}")
        i += 1
        if depth == 0:
            break
    return liberty.parse("library (x) {\n" + text[m.start():i] + "\n}\n").one("cell")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.arccheck", description=__doc__.split("\n")[0])
    ap.add_argument("liberty", type=Path)
    ap.add_argument("--lib", help="library (default: from the file name)")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("-j", type=int, default=None)
    a = ap.parse_args(argv)
    lib = a.lib or a.liberty.name.split("__")[0]
    failures, lines = check(a.liberty, lib, a.cells, a.j)
    print("\n".join(lines))
    print(f"{len(failures)} arc tables off the bench by {TOLERANCE * 100:g} % or more"
          + ("".join(f"\n  {f}" for f in failures)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
