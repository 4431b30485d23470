"""Benchmark: the kit XOR (urowlift.xor) over every cell of a library, kit load included.

    .venv/bin/python bench/xor_speed.py [--lib urow333]

Prints the kit load and compare times that `make xor` also reports (build/<lib>/xor.txt);
a benchmark, not a test (timings on a shared machine are not pass/fail figures)."""
from __future__ import annotations

import argparse
import time

from urowlift import ROOT, xor
from urowlift.signoff import cells_of


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default="urow333")
    a = ap.parse_args()
    gds = [ROOT / "build" / a.lib / "gds" / f"{a.lib}__{c}.gds" for c in cells_of(a.lib)]
    gds = [p for p in gds if p.exists()]
    xor._KIT_CACHE.clear()
    t0 = time.perf_counter()
    res = xor.compare(gds)
    dt = time.perf_counter() - t0
    print(f"kit XOR: {len(res)} cells of {a.lib} in {dt:.2f} s (kit load included), "
          f"{dt / max(1, len(res)):.3f} s per cell")


if __name__ == "__main__":
    main()
