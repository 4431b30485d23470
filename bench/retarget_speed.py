"""Benchmark (not a test): seconds per cell for urowlift retarget of the
whole library in both directions, and Magic's LEF step timed on its own.

    .venv/bin/python bench/retarget_speed.py [--reps 5]

Needs the urow272 schematic netlists and the urow333 cells (make signoff).
Writes into a scratch folder under build/bench/, never into build/urow333.
The target (issue 17): the whole library under 30 s in each direction.
"""
import argparse
import statistics
import subprocess
import sys
import time

from urowlift import ROOT
from urowlift.retarget import RetargetError, retarget_cell
from urowlift.rules import load_rules
from urowlift.signoff import MAGICRC, cells_of

TARGET_S = 30.0


REFUSED: set[tuple[str, str]] = set()


def run(src: str, dst: str, name: str, table, reps: int) -> dict[str, float]:
    """Median seconds per cell; a refused cell is timed to its refusal."""
    out = ROOT / "build" / "bench" / name
    per = {}
    for cell in cells_of(src):
        times = []
        for _ in range(reps):
            t = time.perf_counter()
            try:
                retarget_cell(cell, src, dst, table, out, dst_name=name)
            except RetargetError:
                REFUSED.add((name, cell))
            times.append(time.perf_counter() - t)
        per[cell] = statistics.median(times)
    return per


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--reps", type=int, default=5)
    a = ap.parse_args()
    t0 = time.perf_counter()
    table = load_rules()
    t_rules = time.perf_counter() - t0
    fwd = run("urow272", "urow333", "urow333", table, a.reps)
    back = run("urow333", "urow272", "urow272r", table, a.reps)
    print(f"rule table load (with the kit check): {t_rules * 1000:.0f} ms")
    print(f"| cell | urow272 -> urow333 (ms) | urow333 -> urow272r (ms) |")
    print("|---|---|---|")
    for name in sorted(fwd, key=lambda n: -fwd[n]):
        mark = lambda lib: " (refused)" if (lib, name) in REFUSED else ""
        print(f"| {name} | {fwd[name] * 1000:.1f}{mark('urow333')} | "
              f"{back.get(name, float('nan')) * 1000:.1f}{mark('urow272r')} |")
    ok = True
    for what, per in (("urow272 -> urow333", fwd), ("urow333 -> urow272r", back)):
        total = sum(per.values())
        ok &= total < TARGET_S
        print(f"{what}, whole library ({len(per)} cells): {total:.3f} s (median of {a.reps} per cell); "
              f"slowest {max(per, key=per.get)} {max(per.values()):.3f} s; target < {TARGET_S:.0f} s: "
              f"{'met' if total < TARGET_S else 'NOT MET'}")
    # Magic's LEF step, all cells in one batch session
    out = ROOT / "build" / "bench" / "urow333"
    script = out / "lef.tcl"
    lines = [f"addpath {out / 'cells' / n}" for n in fwd]
    for n in fwd:
        lines += [f"load urow333__{n} -silent", f"lef write {out / ('urow333__' + n + '.lef')}"]
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    t = time.perf_counter()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                   cwd=out, check=True, capture_output=True)
    print(f"Magic LEF step, whole library in one session: {time.perf_counter() - t:.2f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
