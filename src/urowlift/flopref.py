"""Flip-flops on the kit-hs reference bench (urowlift.kitref): CLK->Q, setup and hold of
ours and of the kit's hs cell of the same name, measured the same way.

    python -m urowlift.flopref dfxtp_1 dfrtp_1 ...          one table row per cell
    python -m urowlift.flopref --all --out docs/flop_compare.md

Bench: kitref.Bench (extracted netlists with C, tt, 50 ps 10-90 % linear ramps,
10 fF on every output), one ngspice session per cell, library and D edge.  Q is loaded
with the old value by a first clock pulse (rising at 0.2 ns, falling at 1.0 ns), the
measured CLK edge rises at 3 ns; asynchronous pins are held inactive.
  CLK->Q   D moved 1.5 ns before the edge; 50 %-50 %.
  setup    D moves `s` before the edge (50 % points); pass: Q ends at the new value and
           CLK->Q is at most 10 % over the nominal one (the Liberty's criterion);
           bisection (11 halvings of -150..400 ps, 0.27 ps) of the smallest passing s.
  hold     D is at the new value from 1.5 ns and moves back `h` after the edge; pass: Q
           ends at the new value and CLK->Q is at most 10 % over nominal; the smallest
           passing h (negative: D may leave before the edge).
Targets (issue 14): CLK->Q (the worse edge) <= 0.8 x the kit's, setup + CLK->Q (the
worse edge) <= 0.8 x, area <= 1.2 x.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import ROOT
from .kitref import BUILD, Bench, Deck, KitRefError, dut, has_hs
from .sim import _meas, _run_ngspice

TCK = 3e-9          # ramp start of the measured CLK rise
TSTOP = 7.05e-9    # not a multiple of the 4.7 ps largest step (ngspice: "timestep too small" at tstop)
DEGRADE = 0.10
SPAN = (-150.0, 400.0)     # ps, setup and hold brackets
BISECT = 11      # 550 ps / 2^11: 0.27 ps
ASYNC = ("RESET_B", "SET_B")
TARGET_CQ, TARGET_AREA = 0.8, 1.2


def _session(d, bench: Bench, rise: bool, work: Path) -> dict:
    deck = Deck(bench, work, title=f"urowlift.flopref {d.full}")
    v = bench.vdd
    r = bench.ramp
    t50 = TCK + r / 2                         # the measured edge's 50 % point
    nets = {"CLK": "clk", "D": "d", **{p: "vdd" for p in ASYNC}}
    nets.update({o: o.lower() for o in d.outputs})
    deck.instance("dut", d, {p: n for p, n in nets.items() if p in d.ports})
    deck.lines.append(f"Vclk clk 0 {deck.ramp_pwl([(0, 0), (0.2e-9, 1), (1.0e-9, 0), (TCK, 1)])}")
    old, new = (0, v) if rise else (v, 0)
    deck.lines.append(f"Vd d 0 pwl(0 {old} 1.4e-9 {old} 1.5e-9 {old})")
    for o in d.outputs:
        deck.lines.append(f"Cl_{o} {o.lower()} 0 {bench.load:g}")
    head = deck.text(TSTOP).rsplit(".tran", 1)[0]
    qe = "rise" if rise else "fall"
    ok_end = f"tran.ee gt {0.9 * v:g}" if rise else f"tran.ee lt {0.1 * v:g}"

    def run(pwl: str) -> list[str]:
        return ["setplot const", f"alter @vd[pwl] = [ {pwl} ]", f"tran 1p {TSTOP:g} 0 4.7p",
                "let qq = 1", f"meas tran qq trig v(clk) val={v / 2} td={TCK - 0.1e-9:.6g} rise=1 "
                f"targ v(q) val={v / 2} td={TCK - 0.1e-9:.6g} {qe}=1",
                f"meas tran ee find v(q) at={TSTOP - 0.1e-9:.6g}",
                "setplot const", "let okv = 0", f"if {ok_end}", "if tran.qq gt 0",
                f"if tran.qq lt {1 + DEGRADE} * tq0", "let okv = 1", "end", "end", "end",
                "destroy all"]

    def edge(t: str, a: float, b: float) -> str:      # one ramp of D from a to b starting at $&t
        return f"0 {a} $&{t} {a} $&{t}e {b}"

    ctl = [".control", "option numdgt=7", "let tq0 = 1"]
    # nominal: D moved long before
    ctl += ["setplot const", f"alter @vd[pwl] = [ 0 {old} 1.4e-9 {old} {1.4e-9 + r:.6g} {new} ]",
            f"tran 1p {TSTOP:g} 0 4.7p",
            f"meas tran qn trig v(clk) val={v / 2} td={TCK - 0.1e-9:.6g} rise=1 "
            f"targ v(q) val={v / 2} td={TCK - 0.1e-9:.6g} {qe}=1",
            "setplot const", "let tq0 = tran.qn", "echo \"N $&tq0\"", "destroy all"]
    for what, lo, hi in (("S", *SPAN), ("H", *SPAN)):
        ctl += ["setplot const", f"let lo = {lo * 1e-12:g}", f"let hi = {hi * 1e-12:g}", "let k = 0",
                f"while k lt {BISECT}", "setplot const", "let mid = (lo + hi) / 2"]
        if what == "S":      # D edge (50 %) mid before the clock's 50 % point
            ctl += [f"let ts = {t50:.6g} - mid - {r / 2:.6g}", f"let tse = ts + {r:.6g}"]
            ctl += run(edge("ts", old, new))
        else:                # D new from 1.4 ns, back to old mid after the clock's 50 % point
            ctl += [f"let th = {t50:.6g} + mid - {r / 2:.6g}", f"let the = th + {r:.6g}"]
            ctl += run(f"0 {old} 1.4e-9 {old} {1.4e-9 + r:.6g} {new} $&th {new} $&the {old}")
        ctl += ["setplot const", "if okv gt 0.5", "let hi = mid", "else", "let lo = mid", "end",
                "let k = k + 1", "end", f"echo \"{what} $&hi\""]
    ctl += ["quit", ".endc", ".end"]
    log = _run_ngspice(head + "\n".join(ctl) + "\n", work, "flopref")
    out = {}
    for line in log.splitlines():
        t = line.split()
        if t[:1] in (["N"], ["S"], ["H"]) and len(t) == 2:
            out[t[0]] = float(t[1]) * 1e12
    if set(out) != {"N", "S", "H"} or out["N"] <= 0:
        raise KitRefError(f"{d.full}: bench incomplete {out}, see {work / 'flopref.log'}")
    for k, (lo, hi) in (("S", SPAN), ("H", SPAN)):
        if out[k] >= hi - 0.1:
            raise KitRefError(f"{d.full}: {k} never passes in {lo}..{hi} ps, see {work / 'flopref.log'}")
    return {"clkq": out["N"], "setup": out["S"], "hold": out["H"]}


def sites(lib: str, cell: str) -> int:
    """Width in sites of the row (the hs cells on the 0.48 um unit site)."""
    from .kitref import HS_PREFIX, _hs_lef_text, lef_size
    if lib == "hs":
        w, _ = lef_size(_hs_lef_text(), HS_PREFIX + cell)
        return round(w / 0.48)
    full = f"{lib}__{cell}"
    w, _ = lef_size((ROOT / "lib" / lib / f"{full}.lef").read_text(), full)
    return round(w / (0.46 if lib == "urow272" else 0.48))


def measure(lib: str, cell: str, bench: Bench = Bench()) -> dict:
    """One cell's figures; also kept in build/kitref/flopref/<lib>.<cell>.json (--cached
    rebuilds the table from these without simulating)."""
    import json
    d = dut(lib, cell)
    res = {"lib": lib, "cell": cell, "area_um2": d.area_um2, "sites": sites(lib, cell),
           "bench": bench.describe()}
    for rise in (True, False):
        tag = "rise" if rise else "fall"
        work = BUILD / "flopref" / f"{lib}.{cell}.{tag}.{os.getpid()}"
        work.mkdir(parents=True, exist_ok=True)
        res[tag] = _session(d, bench, rise, work)
    res["clkq_worst"] = max(res["rise"]["clkq"], res["fall"]["clkq"])
    res["setup_clkq_worst"] = max(res[t]["setup"] + res[t]["clkq"] for t in ("rise", "fall"))
    (BUILD / "flopref" / f"{lib}.{cell}.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def row(ours: dict, hs: dict | None) -> str:
    def f(r):
        return (f"{r['sites']} | {r['rise']['clkq']:.1f} / {r['fall']['clkq']:.1f} | {r['rise']['setup']:.1f} / "
                f"{r['fall']['setup']:.1f} | {r['rise']['hold']:.1f} / {r['fall']['hold']:.1f} | "
                f"{r['area_um2']:.2f}")
    cells = f"| {ours['cell']} | {ours['lib']} | {f(ours)} |"
    if hs is None:
        return cells + " - | - | - | - | - | - | - | - |"
    cq = ours["clkq_worst"] / hs["clkq_worst"]
    sc = ours["setup_clkq_worst"] / hs["setup_clkq_worst"]
    ar = ours["area_um2"] / hs["area_um2"]

    def mark(x, lim):      # rounded first: 24 x 0.48 um against 9.6 um is 1.2 exactly
        return f"{x:.2f}" + ("" if round(x, 6) <= lim else " **miss**")
    return (cells + f" {f(hs)} | {mark(cq, TARGET_CQ)} | {mark(sc, TARGET_CQ)} | {mark(ar, TARGET_AREA)} |")


HEAD = ["| cell | lib | sites | CLK->Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | "
        "area (um^2) | hs sites | hs CLK->Q | hs setup | hs hold | hs area | CLK->Q ratio (<= 0.8) | "
        "setup+CLK->Q ratio (<= 0.8) | area ratio (<= 1.2) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]


def flops() -> list[str]:
    d = ROOT / "cells" / "urow272"
    return sorted(p.name for p in d.iterdir() if p.name.startswith(("df", "edf", "sdf"))
                  and (p / f"urow272__{p.name}.mag").exists())


def _measure_job(job: tuple[str, str]) -> dict:
    return measure(*job)


def _cached_job(job: tuple[str, str]) -> dict:
    import json
    return json.loads((BUILD / "flopref" / f"{job[0]}.{job[1]}.json").read_text())


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift.flopref", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--lib", nargs="+", default=["urow333", "urow272"])
    ap.add_argument("--out", type=Path)
    ap.add_argument("--cached", action="store_true", help="the table from the last measurements")
    ap.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1))
    a = ap.parse_args(argv)
    cells = flops() if a.all or not a.cells else a.cells
    jobs = [("hs", c) for c in cells if has_hs(c)] + [(lib, c) for c in cells for lib in a.lib]
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(a.jobs) as ex:
        got = dict(zip(jobs, ex.map(_cached_job if a.cached else _measure_job, jobs)))
    rows = []
    for cell in cells:
        for lib in a.lib:
            rows.append(row(got[(lib, cell)], got.get(("hs", cell))))
            print(rows[-1], flush=True)
    text = ("Flip-flops against the kit's hs cells on one bench (" + Bench().describe() + "); "
            "ratios: the worse edge of ours over the worse edge of the kit's.\n"
            "Regenerate: `.venv/bin/python -m urowlift.flopref --all --out docs/flop_compare.md` "
            "(needs `make LIB=urow272 lvs`, `make LIB=urow333 lvs`, and LEF of both).\n\n"
            + "\n".join(HEAD + rows) + "\n")
    if a.out:
        a.out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
