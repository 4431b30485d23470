"""Sizing exploration for the domino OR8 family, on extracted netlists (dev helper).

    python char/domino/explore.py -j 4 SPECS.json [CELL ...]

For each spec (the format of char/domino/specs.json; a spec may name a "base" cell of
specs.json and give only the options it changes) this draws the cell in a scratch tree
(build/explore/, never cells/), extracts it, retargets it to urow333 and extracts that too,
then measures on both rows:
  tpd     A0 rise -> X rise, the iso-delay bench of bench.py (tt 25 C 1.8 V, 5 fF or --cload)
  fight   the domino protocol's timing cycle 1 (sim_domino.py): after an all-ones
          evaluate, precharge with every input low, A0 rises SETUP = 0.2 ns before CLK
          does; t_clk_x = X rise - CLK rise (50 %), negative when the pull-down beats the
          precharge; at tt and at ss (1.6 V, 100 C).
  --slow  the slow-input evaluate bench at ss on both rows (bench.py slow: the characteriser's
          slowest input transitions and largest loads; "slow ok" or the failing points)
  --drc   Magic full DRC of the urow333 cell in the sign-off's tap wrappers (a cell wider
          than about 28 um breaks LU.2/LU.3: diffusion too far from the taps beside it).
Columns: tpd, fight tt, fight ss on each row (ps), urow272 sites, DRC.
The sign-off (make sim) stays the judge; this only narrows the search.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bench  # noqa: E402
import gen  # noqa: E402
from urowlift import ROOT, magfile  # noqa: E402
from urowlift.rules import load_rules  # noqa: E402
from urowlift.retarget import retarget_mag  # noqa: E402
from urowlift.signoff import MAGICRC, SignoffError, cell, step_drc, step_ext  # noqa: E402
from urowlift.sim import CORNERS, _meas, _run_ngspice  # noqa: E402

SCRATCH = ROOT / "build/explore"


def draw(lib_cells: Path, name: str) -> Path:
    d = lib_cells / name
    rowtcl = subprocess.run([sys.executable, "-m", "urowlift.rules", "--tcl", "urow272"],
                            capture_output=True, text=True, check=True).stdout
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as fh:
        fh.write(rowtcl)
    mag = d / f"urow272__{name}.mag"
    if mag.exists():
        mag.unlink()
    env = dict(os.environ, ROW_TCL=fh.name, CELL_TCL=str(d / f"{name}.tcl"), OUTDIR=str(d))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                        str(ROOT / "flow/magic/draw.tcl")], env=env, cwd=d,
                       capture_output=True, text=True)
    os.unlink(fh.name)
    if not mag.exists():
        raise RuntimeError(f"{name}: draw failed: {p.stdout[-800:]}{p.stderr[-400:]}")
    return mag


def fight(lib: str, name: str, ext: Path, work: Path, corner: str) -> float | None:
    c = CORNERS[corner]
    vdd, sl = c.vdd, bench.SLEW
    ph, setup = 1.5e-9, 0.2e-9
    clk = [(0, vdd), (sl, 0), (ph, 0), (ph + sl, vdd), (2 * ph, vdd), (2 * ph + sl, 0),
           (3 * ph, 0), (3 * ph + sl, vdd)]
    allin = [(0, 0), (ph - setup, 0), (ph - setup + sl, vdd), (2 * ph, vdd), (2 * ph + sl, 0)]
    a0 = allin + [(3 * ph - setup, 0), (3 * ph - setup + sl, vdd)]
    src = [f"Vin_CLK in_CLK 0 {bench._pwl(clk)}", f"Vin_A0 in_A0 0 {bench._pwl(a0)}"]
    src += [f"Vin_{p} in_{p} 0 {bench._pwl(allin)}" for p in bench.INPUTS[1:]]
    bench.LIB = lib
    deck = bench._deck(name, ext, work, corner, None, src, f".tran 2p {4 * ph:.4e}",
                       ["run", f"meas tran tc when v(in_CLK)={vdd / 2} rise=2",
                        f"meas tran tx when v(x)={vdd / 2} rise=1 td={2 * ph + 0.2e-9:.4e}"])
    log = _run_ngspice(deck, work, f"fight_{corner}")
    tc, tx = _meas(log, "tc"), _meas(log, "tx")
    return None if tc is None or tx is None else (tx - tc) * 1e12


def measure(lib: str, name: str, ext: Path, work: Path, cload: float | None) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    bench.LIB = lib
    r = {}
    try:
        if cload:
            bench.C_LOAD = cload * 1e-15
        r["tpd"] = bench.delay(name, ext, work)[0]
    except Exception as e:  # noqa: BLE001
        r["tpd"] = None
        r["err"] = str(e)[:200]
    finally:
        bench.C_LOAD = 5e-15    # the protocol's load for the fight
    for corner in ("tt", "ss"):
        r[f"fight_{corner}"] = fight(lib, name, ext, work, corner)
    return r


def slow_ok(lib: str, name: str, ext: Path, work: Path) -> str:
    bench.LIB = lib
    work.mkdir(parents=True, exist_ok=True)
    _, txt = bench.slow(name, ext, work)
    dc = re.search(r"v\(xdut.dyn\) = ([0-9.eE+-]+)", txt)
    bad = txt.count("DOES NOT EVALUATE")
    return (f"slow{lib[-3:]} " + ("ok" if "PASS" in txt else f"FAIL{bad}")
            + (f" dc {float(dc.group(1)):.3f}" if dc else ""))


def one(args: tuple) -> tuple[str, dict]:
    name, spec, do333, cload, drc, slow = args
    cells272 = SCRATCH / "cells/urow272"
    out: dict = {}
    try:
        if spec["sites"] == "auto":
            # draw once at one site: the procedure says how wide the cell must be
            spec = dict(spec, sites=1)
            gen.write(name, spec, cells272 / name)
            try:
                draw(cells272, name)
            except RuntimeError as e:
                m = re.search(r"needs ([0-9.]+)", str(e))
                if not m:
                    raise
                spec["sites"] = math.floor(float(m.group(1)) / 0.46 + 1e-6) + 1
        gen.write(name, spec, cells272 / name)
        draw(cells272, name)
        out["sites"] = spec["sites"]
        c = cell("urow272", name, src=cells272 / name, build=SCRATCH / "urow272")
        _, sim = step_ext(c)
        out["urow272"] = measure("urow272", name, sim, SCRATCH / "urow272/bench" / name, cload)
        if slow:
            out["slow"] = slow_ok("urow272", name, sim, SCRATCH / "urow272/bench" / name)
        if do333:
            table = load_rules()
            res = retarget_mag(cells272 / name / f"urow272__{name}.mag",
                               table.templates["urow272"], table.templates["urow333"], table,
                               f"urow333__{name}")
            d333 = SCRATCH / "cells/urow333" / name
            d333.mkdir(parents=True, exist_ok=True)
            magfile.write_atomic(d333 / f"urow333__{name}.mag", magfile.dumps(res.mag))
            c3 = cell("urow333", name, src=d333, build=SCRATCH / "urow333")
            _, sim3 = step_ext(c3)
            out["urow333"] = measure("urow333", name, sim3, SCRATCH / "urow333/bench" / name, cload)
            if slow:
                out["slow"] += " " + slow_ok("urow333", name, sim3, SCRATCH / "urow333/bench" / name)
            if drc:
                # Magic full DRC between taps and in the array (the sign-off's wrappers)
                try:
                    step_drc(c3, cell("urow333", "tap_1"))
                    out["drc"] = "drc333 0"
                except SignoffError as e:
                    rules = sorted(set(re.findall(r"\(([A-Za-z0-9]+\.[A-Za-z0-9.]+)\)", str(e))))
                    out["drc"] = "drc333 FAIL " + ",".join(rules)
    except Exception as e:  # noqa: BLE001
        out["error"] = str(e)[:300]
    return name, out


def fmt(v):
    return "   -  " if v is None else f"{v:6.1f}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("specs", type=Path)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--no333", action="store_true")
    ap.add_argument("--cload", type=float, default=None, help="tpd load in fF (default 5)")
    ap.add_argument("--drc", action="store_true", help="also Magic DRC of the urow333 cell")
    ap.add_argument("--slow", action="store_true", help="also the slow-input bench at ss")
    a = ap.parse_args(argv)
    base = json.loads(gen.SPECS.read_text())
    specs = json.loads(a.specs.read_text())
    jobs = []
    for n in a.cells or specs:
        s = specs[n]
        if "base" in s:
            b = json.loads(json.dumps(base[s["base"]]))
            b["opts"].update(s.get("opts", {}))
            for k in ("title", "sites", "names"):
                if k in s:
                    b[k] = s[k]
            s = b
        jobs.append((n, s, not a.no333, a.cload, a.drc, a.slow))
    print(f"{'spec':28s} {'tpd272':>6s} {'ft272':>6s} {'fs272':>6s} | {'tpd333':>6s} "
          f"{'ft333':>6s} {'fs333':>6s}", flush=True)
    with ProcessPoolExecutor(a.j) as ex:
        for n, r in ex.map(one, jobs):
            if "error" in r and "urow272" not in r:
                print(f"{n:28s} ERROR {r['error']}", flush=True)
                continue
            x, y = r.get("urow272", {}), r.get("urow333", {})
            print(f"{n:28s} {fmt(x.get('tpd'))} {fmt(x.get('fight_tt'))} "
                  f"{fmt(x.get('fight_ss'))} | {fmt(y.get('tpd'))} {fmt(y.get('fight_tt'))} "
                  f"{fmt(y.get('fight_ss'))} {r.get('sites', '')} {r.get('drc', '')} {r.get('slow', '')}" + (f"  ERR {r['error']}" if "error" in r else ""),
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
