"""Benchmark (not a test): seconds per cell for urowlift retarget of the
whole library, and Magic's LEF step timed on its own.

    .venv/bin/python bench/retarget_speed.py [--reps 5]

Needs the urow272 schematic netlists (make sch).  Writes into a scratch
folder under build/bench/, never into build/urow333.
"""
import argparse
import statistics
import subprocess
import sys
import time
from pathlib import Path

from urowlift import ROOT
from urowlift.retarget import retarget_cell
from urowlift.rules import load_rules
from urowlift.signoff import MAGICRC, cells_of


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--reps", type=int, default=5)
    a = ap.parse_args()
    out = ROOT / "build" / "bench" / "urow333"
    t0 = time.perf_counter()
    table = load_rules()
    t_rules = time.perf_counter() - t0
    per = {}
    for name in cells_of("urow272"):
        times = []
        for _ in range(a.reps):
            t = time.perf_counter()
            retarget_cell(name, "urow272", "urow333", table, out)
            times.append(time.perf_counter() - t)
        per[name] = statistics.median(times)
    total = sum(per.values())
    print(f"rule table load (with the kit check): {t_rules * 1000:.0f} ms")
    for name, s in sorted(per.items(), key=lambda kv: -kv[1]):
        print(f"  {name:12s} {s * 1000:7.1f} ms (median of {a.reps})")
    print(f"retargeter, whole library ({len(per)} cells): {total:.3f} s; slowest "
          f"{max(per, key=per.get)}")
    # Magic's LEF step, all cells in one batch session
    script = out / "lef.tcl"
    lines = [f"addpath {out / 'cells' / n}" for n in per]
    for n in per:
        lines += [f"load urow333__{n} -silent", f"lef write {out / ('urow333__' + n + '.lef')}"]
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    t = time.perf_counter()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                   cwd=out, check=True, capture_output=True)
    print(f"Magic LEF step, whole library in one session: {time.perf_counter() - t:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
