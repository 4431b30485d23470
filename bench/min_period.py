"""Benchmark (not a test): the minimum clock period at which a block closes.

    .venv/bin/python bench/min_period.py gcd_hs [--start 2.4] [--res 0.01] [--cores 4]
    .venv/bin/python bench/min_period.py gcd --corner tt
    .venv/bin/python bench/min_period.py --table          # every block measured so far

Each trial runs the block's whole flow (synthesis to routed GDS) at period P
(CLK_PERIOD, read by the block's SDC; ABC_CLOCK_PERIOD_IN_PS gets the same
figure, as the flow itself would read it from a literal SDC), then OpenSTA on
the routed netlist with the flow's SPEF at every corner of the Liberty
(urowlift.block.stage_sta: ours from characterize.CORNERS, a kit platform's
own).  A period closes when the setup and the hold worst slack at --corner
are >= 0.  The search: the nearest trial's slack gives the next guess
(P - slack) until a closing and a failing period bracket the minimum, then
bisection on a --res grid (with --parallel k: k-section, k trials at a time,
the cores shared).  The flow re-optimises at every period, so closure
need not be monotonic: the answer is the lowest period that closed, with the
highest failing period below it and every trial listed.

Trials run in build/bench/min_period/<block>/p<P>/ (the block's own
build/blocks/<block>/ is left alone); the trials and the answer are in
build/bench/min_period/<block>.json.  The row of the table: minimum period at
--corner, the worst slacks at the other corners at that period, cell area,
core area, power at tt at that period and at 1.0 ns, logic instances and
flip-flops.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from urowlift import ROOT
from urowlift.block import CORNERS, PHYSICAL, BlockError, run_block

OUT = ROOT / "build" / "bench" / "min_period"
STAGES = ["flow", "area", "sta"]


def sdc_of(block: str) -> Path:
    """The block's SDC_FILE ($(BLOCK_DIR) is the config's folder)."""
    cfg = ROOT / "flow/blocks" / block / "config.mk"
    m = re.search(r"^export SDC_FILE\s*=\s*(\S+)", cfg.read_text(), re.M)
    return Path(m.group(1).replace("$(BLOCK_DIR)", str(cfg.parent))).resolve()


def grid(p: float, res: float) -> float:
    return round(round(p / res) * res, 4)


def trial(block: str, period: float, cores: int) -> dict:
    work = OUT / block / f"p{period:.3f}"
    if work.exists():
        shutil.rmtree(work)
    saved = {k: os.environ.get(k) for k in ("CLK_PERIOD", "ABC_CLOCK_PERIOD_IN_PS")}
    os.environ["CLK_PERIOD"] = f"{period:g}"
    os.environ["ABC_CLOCK_PERIOD_IN_PS"] = f"{period:g}"
    t0 = time.monotonic()
    try:
        r = run_block(block, cores, only=STAGES, work=work)
    except BlockError as e:
        r = {"error": str(e)}
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    r["period"] = period
    r["wall_s"] = round(time.monotonic() - t0, 1)
    # keep the reports and the numbers, not the routed database
    for d in ("objects",):
        shutil.rmtree(work / d, ignore_errors=True)
    return r


def closes(r: dict, corner: str) -> bool:
    s = (r.get("sta") or {}).get(corner, {})
    return "setup_ws" in s and s["setup_ws"] >= 0 and s["hold_ws"] >= 0


def _trial(args):
    block, period, cores, corner = args
    r = trial(block, period, cores)      # in its own process: CLK_PERIOD is per process
    r["closes"] = closes(r, corner)
    return r


def next_points(trials: list[dict], corner: str, start: float, res: float, k: int) -> list[float]:
    """k untried periods: bracket interior points once a closing and a failing
    period are known, else guesses from the nearest trial's slack."""
    tried = {t["period"] for t in trials}
    ok = [t for t in trials if t["closes"]]
    bad = [t for t in trials if not t["closes"]]
    hi = min((t["period"] for t in ok), default=None)
    lo = max((t["period"] for t in bad if hi is None or t["period"] < hi), default=None)
    if not trials:
        pts = [start * (1 - 0.03 * i) for i in range(k)]
    elif hi is not None and lo is not None:
        pts = [lo + (hi - lo) * (i + 1) / (k + 1) for i in range(k)]
    elif hi is not None:
        # below the lowest closing period by its slack, then in steps of it
        t = next(t for t in ok if t["period"] == hi)
        d = max(t["sta"][corner]["setup_ws"], 2 * res)
        pts = [hi - d * (i + 1) for i in range(k)]
    else:
        # above the highest failing period by its negative slack, then in steps of it
        t = next(t for t in bad if t["period"] == lo)
        s = (t.get("sta") or {}).get(corner, {})
        d = max(-s.get("setup_ws", -0.25 * lo), 2 * res)
        pts = [lo + d * (i + 1) for i in range(k)]
    out = []
    for p in pts:
        p = grid(p, res)
        if p not in tried and p not in out and (hi is None or p < hi) and (lo is None or p > lo):
            out.append(p)
    return out


def earlier_trials(block: str, corner: str) -> list[dict]:
    """Trials of an earlier search of this block that finished (--resume)."""
    out = []
    for f in sorted((OUT / block).glob("p*/signoff.json")):
        r = json.loads(f.read_text())
        if "sta" in r:
            r["period"] = float(f.parent.name[1:])
            r["closes"] = closes(r, corner)
            out.append(r)
    return out


def search(block: str, start: float, res: float, cores: int, corner: str, max_trials: int,
           parallel: int, resume: bool = False) -> dict:
    trials: list[dict] = earlier_trials(block, corner) if resume else []
    if trials:
        print(f"[min_period {block}] resumed: " + ", ".join(
            f"{t['period']:g} {'closes' if t['closes'] else 'fails'}" for t in trials), flush=True)
    max_trials += len(trials)
    per = max(1, cores // parallel)
    while len(trials) < max_trials:
        pts = next_points(trials, corner, start, res, min(parallel, max_trials - len(trials)))
        if not pts:
            break
        print(f"[min_period {block}] trials {len(trials) + 1}..{len(trials) + len(pts)}: "
              + ", ".join(f"{p:g}" for p in pts) + f" ns ({per} cores each)", flush=True)
        with ProcessPoolExecutor(len(pts)) as ex:
            rs = list(ex.map(_trial, [(block, p, per, corner) for p in pts]))
        for r in rs:
            s = (r.get("sta") or {}).get(corner, {})
            print(f"[min_period {block}] {r['period']:g} ns: {'closes' if r['closes'] else 'fails'} "
                  f"(setup {s.get('setup_ws')}, hold {s.get('hold_ws')}, {r['wall_s']} s)"
                  + (f" {r['error'].splitlines()[0]}" if "error" in r else ""), flush=True)
        trials += rs
    best = min((t for t in trials if t["closes"]), key=lambda t: t["period"], default=None)
    return {"block": block, "corner": corner, "res": res, "min_period": best and best["period"],
            "highest_failing_below": max((t["period"] for t in trials if not t["closes"]
                                          and best and t["period"] < best["period"]), default=None),
            "best": best, "trials": trials}


def row(res: dict) -> str:
    b = res["best"]
    if not b:
        return f"| {res['block']} | no closing period in {len(res['trials'])} trials | " + "- | " * 9
    a, s = b["area"], b["sta"]
    logic = {k: v for k, v in a["cells"].items() if not PHYSICAL.search(k)}
    flops = sum(v for k, v in logic.items() if re.search(r"__(s|e)?df", k))

    def sl(c):
        x = s.get(c, {})
        if "setup_ws" in x:
            return f"{x['setup_ws']:.3f} / {x['hold_ws']:.3f}"
        return "no Liberty" if "note" in x else "not timed"
    others = "; ".join(f"{c} {sl(c)}" for c in CORNERS if c != res["corner"])
    tt = s.get("tt", {})
    return (f"| {res['block']} | {b['platform']} | {res['min_period']:g} "
            f"({res['highest_failing_below'] if res['highest_failing_below'] is not None else '-'} fails) | "
            f"{sl(res['corner'])} | {others} | {a['cell_um2']:.1f} | {a['core_um2']:.0f} | "
            f"{tt.get('power_w', 0) * 1e3:.3f} | {tt.get('power_at_1ns_w', 0) * 1e3:.3f} | "
            f"{sum(logic.values())} | {flops} | {len(res['trials'])} |")


HEAD = ("| block | platform | min period (ns) at corner (highest failing below) | slack there setup / hold | "
        "other corners setup / hold (ns) | cell area (um2) | core (um2) | power tt at min period (mW) | "
        "power tt at 1.0 ns (mW) | logic instances | flip-flops | trials |\n|" + "---|" * 12)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("blocks", nargs="*")
    ap.add_argument("--start", type=float, help="first period (ns); default the SDC's")
    ap.add_argument("--res", type=float, default=0.01)
    ap.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1))
    ap.add_argument("--corner", default="tt", choices=list(CORNERS))
    ap.add_argument("--max-trials", type=int, default=12)
    ap.add_argument("--parallel", type=int, default=1, help="trials at a time (cores are shared)")
    ap.add_argument("--resume", action="store_true", help="start from the finished trials of the last search")
    ap.add_argument("--table", action="store_true", help="print the table of the blocks measured")
    a = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    for block in a.blocks:
        sdc = sdc_of(block).read_text()
        if "CLK_PERIOD" not in sdc:
            print(f"{block}: its SDC does not read CLK_PERIOD, no period to vary", file=sys.stderr)
            return 1
        m = re.search(r"^set clk_period (\S+)", sdc, re.M)
        start = a.start or float(m.group(1))
        res = search(block, start, a.res, a.cores, a.corner, a.max_trials, a.parallel, a.resume)
        (OUT / f"{block}.json").write_text(json.dumps(res, indent=1) + "\n")
        print(HEAD)
        print(row(res))
    if a.table or not a.blocks:
        print(HEAD)
        for p in sorted(OUT.glob("*.json")):
            print(row(json.loads(p.read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
