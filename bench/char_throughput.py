"""Benchmark (not a test): characterisation throughput in arc points per second
per core: one corner's session (default tt) for one library (default urow272),
every cell, exactly as make lib runs it (urowlift.characterize.run_corner), in a
scratch folder under build/bench/ (never lib/).

    .venv/bin/python bench/char_throughput.py [--corner tt_025C_1v80] [--lib urow272] [--cells a,b]

A session is one ngspice process (one thread), so points per second of that
process's CPU time is points per second per core; the wall time is printed too
(it equals CPU time on an idle core).  A delay arc point is one output edge at one
(transition, load), a constraint point one searched figure at one (clock, data)
transition pair (characterize.count_arcs).  Needs make signoff (the extracted
netlists).  docs/characterization.md, Speed, has the figures.
"""
import argparse
import resource
import sys
import time
from pathlib import Path

from urowlift import ROOT
from urowlift import characterize as C
from urowlift.signoff import cells_of


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--lib", default="urow272")
    ap.add_argument("--cells", default="", help="comma-separated subset (default: all)")
    ap.add_argument("--work", default="", help="scratch folder (default build/bench/char/<corner>)")
    a = ap.parse_args()
    names = [n for n in cells_of(a.lib) if not a.cells or n in a.cells.split(",")]
    work = Path(a.work) if a.work else ROOT / "build" / "bench" / "char" / a.corner
    cells = [C.classify(a.lib, n, work / "models" / f"{a.lib}__{n}") for n in names]
    narcs, ncons = C.count_arcs(cells)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    C.run_corner(a.corner, cells, work=work / "run")
    wall = time.monotonic() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    pts = narcs + ncons
    print(f"{a.lib} {a.corner}: {len(cells)} cells, {narcs} delay arc points, {ncons} constraint points")
    print(f"ngspice CPU {cpu:.1f} s, wall {wall:.1f} s")
    print(f"arc points per second per core: {pts / cpu:.2f} (delay {narcs / cpu:.2f} + constraint {ncons / cpu:.2f})")
    print(f"profile: {work / 'run' / 'profile.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
