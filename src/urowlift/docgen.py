"""Generated tables in docs/: each figure comes from this build, never retyped.

    python -m urowlift.docgen            # rewrite every generated region in docs/*.md
    python -m urowlift.docgen --check    # exit 1 and name each region that is out of date

A region in a Markdown file:

    <!-- generated NAME: python -m urowlift.docgen -->
    ...
    <!-- end generated NAME -->

NAME picks a generator (GENERATORS): signoff-<lib> (the sign-off table that
make signoff writes, build/<lib>/signoff.md), signoff-summary (cells clean on
every step, both rows), special-<lib> (conb_1 levels, decap_8 capacitance from
the simulation reports), speed-targets (the speed targets of rules/targets.yaml,
measured now by urowlift.unmet), retarget-cells (what the retargeter and its
benchmark cover).  Everything between the markers is replaced.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import ROOT
from .signoff import cells_of

DOCS = ROOT / "docs"
REGION = re.compile(r"(<!-- generated (\S+?): [^\n]*-->\n)(.*?)(<!-- end generated \2 -->)", re.S)
LIBS = ("urow272", "urow333")


def g_signoff(lib: str) -> str:
    from .report import table
    return table(lib)


def g_signoff_summary() -> str:
    from .report import table
    out = []
    for lib in LIBS:
        rows = [l for l in table(lib).splitlines()[2:]]
        clean = [r for r in rows if not re.search(r"FAIL|not run|EQUAL", r)]
        out.append(f"- {lib}: {len(clean)} of {len(rows)} cells clean on every step (Magic DRC full "
                   f"style in both wrappers, KLayout deck, LVS, simulation at tt and ss, no kit cell equal)")
    return "\n".join(out) + "\n"


def _measures(p: Path) -> dict[str, float]:
    if not p.is_file():
        return {}
    return {k: float(v) for k, v in re.findall(r"^measure (\S+) = (\S+)", p.read_text(), re.M)}


def g_special(lib: str) -> str:
    sim = ROOT / "build" / lib / "sim"
    tt, ss = (_measures(sim / f"{lib}__conb_1.{c}.txt") for c in ("tt", "ss"))
    dc = _measures(sim / f"{lib}__decap_8.tt.txt")
    if not (tt and ss and dc):
        raise SystemExit(f"docgen: {lib} conb_1/decap_8 simulation reports missing (make LIB={lib} sim)")
    return (f"- conb_1 under 100 kOhm to the opposite rail: HI/LO tt {tt['V_HI']:.3f}/{tt['V_LO']:.3f} V, "
            f"ss {ss['V_HI']:.3f}/{ss['V_LO']:.3f} V (pass >= 0.95 VDD, <= 0.05 VDD)\n"
            f"- decap_8: {dc['C_fF']:.1f} fF at 1 MHz (bound {dc['bound_fF']:.1f} fF = half of Cox x gate area)\n")


def g_speed_targets() -> str:
    from . import unmet
    rows = [r for r in unmet.expand(unmet.load())
            if r.target.startswith(("speed/", "domino-race/"))]
    unmet.measure_all(rows)
    out = ["| target | limit | measured | margin | status |", "|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r.target}: {r.what} | {r.limit} | {r.measured_text()} | {r.margin_text()} | {r.status} |")
    return "\n".join(out) + "\n"


def g_retarget_cells() -> str:
    names = cells_of("urow272")
    return (f"{len(names)} cells: every urow272 cell is retargeted to urow333 (`make retarget`) and "
            f"`bench/retarget_speed.py` times each of them: {', '.join(names)}.\n")


GENERATORS = {
    "signoff-urow272": lambda: g_signoff("urow272"),
    "signoff-urow333": lambda: g_signoff("urow333"),
    "signoff-summary": g_signoff_summary,
    "special-urow272": lambda: g_special("urow272"),
    "special-urow333": lambda: g_special("urow333"),
    "speed-targets": g_speed_targets,
    "retarget-cells": g_retarget_cells,
}


def regions(text: str) -> list[str]:
    return [m.group(2) for m in REGION.finditer(text)]


def render(text: str, cache: dict[str, str], only: set[str] | None = None) -> str:
    def sub(m):
        name = m.group(2)
        if name not in GENERATORS:
            raise SystemExit(f"docgen: unknown generated region {name!r} (known: {', '.join(GENERATORS)})")
        if only is not None and name not in only:
            return m.group(0)
        if name not in cache:
            cache[name] = GENERATORS[name]()
        return m.group(1) + cache[name] + m.group(4)
    return REGION.sub(sub, text)


def stale(files: list[Path], only: set[str] | None = None) -> list[str]:
    """'<file>: <region>' for each region whose text differs from a fresh generation."""
    cache: dict[str, str] = {}
    out = []
    for f in files:
        text = f.read_text()
        new = render(text, cache, only)
        if new != text:
            old = {m.group(2): m.group(3) for m in REGION.finditer(text)}
            fresh = {m.group(2): m.group(3) for m in REGION.finditer(new)}
            out += [f"{f.relative_to(ROOT) if f.is_relative_to(ROOT) else f}: {n}"
                    for n in old if old[n] != fresh.get(n)]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.docgen", description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if a generated region is out of date")
    ap.add_argument("--only", nargs="*", help="region names (default: all)")
    ap.add_argument("files", nargs="*", type=Path)
    a = ap.parse_args(argv)
    files = a.files or sorted(DOCS.glob("*.md"))
    only = set(a.only) if a.only else None
    if a.check:
        bad = stale(files, only)
        for b in bad:
            print(f"out of date: {b} (python -m urowlift.docgen)")
        return 1 if bad else 0
    cache: dict[str, str] = {}
    for f in files:
        text = f.read_text()
        new = render(text, cache, only)
        if new != text:
            f.write_text(new)
            print(f"wrote {f.relative_to(ROOT) if f.is_relative_to(ROOT) else f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
