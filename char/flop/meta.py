"""Metastability window of the flip-flops: CLK->Q against the data arrival near setup.

    .venv/bin/python char/flop/meta.py [CELL ...] [--lib urow272 urow333] [--corner tt]

For each flip-flop (extracted netlist with C, build/<lib>/ext/) and each D edge
(rise: Q 0 -> 1, fall: Q 1 -> 0): Q is loaded with the old value by a first clock
pulse, then D moves to the new value `a` ps before the 50 % point of the measured CLK
rise (50 ps 0-100 % ramps, 10 fF on every output, asynchronous pins held inactive).
CLK->Q (50 %-50 %) is measured for a coarse sweep of `a` (300 ps down to -60 ps), then
the boundary between capture and no capture is bisected (BISECT halvings, under 0.01
ps), each step a point of the curve, all in one ngspice session: close to the boundary the slave resolves late and CLK->Q grows without
bound (metastability).  Writes docs/datasheets/<lib>/img/<cell>.meta.svg and
<cell>.meta.json (the points), which the datasheet shows.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from urowlift.sim import (CORNERS, _bench_netlist, _lib_line, _map_ports, _meas,  # noqa: E402
                          _run_ngspice, read_subckt)

SLEW = 50e-12
LOAD = 10e-15
TCK = 3e-9                 # 50 % point of the measured CLK rise
COARSE = [300, 250, 200, 170, 150, 130, 120, 110, 100, 90, 80, 70, 60, 50, 40, 30, 20, 10, 0,
          -20, -40, -60]
BISECT = 12                # halvings of the bracket (a few ps -> under 0.01 ps)
ASYNC = ("RESET_B", "SET_B")


def flops() -> list[str]:
    d = ROOT / "cells" / "urow272"
    return sorted(p.name for p in d.iterdir() if p.name.startswith(("df", "edf", "sdf"))
                  and (p / f"urow272__{p.name}.mag").exists())


def _pwl(pts) -> str:
    return " ".join(f"{t:.6g} {v:g}" for t, v in pts)


def deck(lib: str, cell: str, corner: str, work: Path, rise: bool) -> str:
    """One session: the coarse sweep, then the bisection of the capture boundary between
    the last failing and the first passing coarse offsets, every run echoed as
    'M offset_ps clk_to_q_s q_at_end_V' (clk_to_q -1 when Q never crossed 50 %)."""
    c = CORNERS[corner]
    v = c.vdd
    full = f"{lib}__{cell}"
    sub = read_subckt(ROOT / "build" / lib / "ext" / f"{full}.spice", full)
    bench, ports = _bench_netlist(sub, work)
    outs = [p for p in ("Q", "Q_N") if p in ports]
    ins = [p for p in ports if p not in outs and p not in ("VGND", "VNB", "VPB", "VPWR", "VSUBS")]
    netmap, unknown = _map_ports(ports, {p: p.lower() for p in ins + outs})
    if unknown:
        raise RuntimeError(f"{full}: ports {unknown}")
    old, new = (0, v) if rise else (v, 0)
    lines = [f"* metastability sweep {full} {corner}", _lib_line(c), f".include {bench.name}",
             f".temp {c.temp}", ".option rshunt=1e12", f"Vvdd vdd 0 {v}"]
    # CLK: loading pulse 0.2-1.0 ns, the measured rise at TCK
    ck = [(0, 0), (0.2e-9 - SLEW / 2, 0), (0.2e-9 + SLEW / 2, v), (1.0e-9 - SLEW / 2, v),
          (1.0e-9 + SLEW / 2, 0), (TCK - SLEW / 2, 0), (TCK + SLEW / 2, v)]
    lines.append(f"Vclk clk 0 PWL({_pwl(ck)})")
    for p in ins:
        if p in ASYNC:
            lines.append(f"V{p.lower()} {p.lower()} 0 {v}")
    lines.append(f"Vd d 0 PWL(0 {old} 1.5e-9 {old} 1.55e-9 {old})")
    for p in outs:
        lines.append(f"Cl_{p} {p.lower()} 0 {LOAD:g}")
    lines.append("Xdut " + " ".join(netmap[p] for p in ports) + f" {full}")
    qe = "rise" if rise else "fall"
    ok = f"tran.ee gt {0.9 * v:g}" if rise else f"tran.ee lt {0.1 * v:g}"

    def one(expr_a):
        return ["setplot const", f"let aa = {expr_a}",
                f"let t1 = {TCK:g} - aa * 1e-12 - {SLEW / 2:g}", f"let t2 = t1 + {SLEW:g}",
                f"alter @vd[pwl] = [ 0 {old} $&t1 {old} $&t2 {new} ]",
                "tran 1p 7e-9 0 5p", "let qq = -1",
                f"meas tran qq trig v(clk) val={v / 2} td={TCK - 0.1e-9:.6g} rise=1 "
                f"targ v(q) val={v / 2} td={TCK - 0.1e-9:.6g} {qe}=1",
                "meas tran ee find v(q) at=6.9e-9",
                "echo \"M $&const.aa $&qq $&ee\"",
                "setplot const", "let okv = 0", f"if {ok}", "let okv = 1", "end", "destroy all"]
    ctl = [".control", "option numdgt=7", "let lo = -1e9", "let hi = 1e9"]
    for a in COARSE:
        # the coarse sweep runs from early to late arrival: lo, the latest passing
        # offset's next failing one, hi the smallest passing one before the first failure
        ctl += one(f"{a}")
        ctl += ["if okv gt 0.5", f"if {a} lt hi", f"if lo lt -1e8", f"let hi = {a}", "end", "end",
                "else", "if lo lt -1e8", f"let lo = {a}", "end", "end"]
    ctl += ["let k = 0", f"while k lt {BISECT}", "setplot const", "let mid = (lo + hi) / 2"]
    ctl += one("mid")
    ctl += ["if okv gt 0.5", "let hi = mid", "else", "let lo = mid", "end", "let k = k + 1", "end",
            "echo \"B $&hi $&lo\"", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def run(lib: str, cell: str, corner: str, rise: bool) -> dict:
    tag = "rise" if rise else "fall"
    work = ROOT / "build" / lib / "meta" / f"{cell}.{corner}.{tag}"
    work.mkdir(parents=True, exist_ok=True)
    log = _run_ngspice(deck(lib, cell, corner, work, rise), work, "meta")
    v = CORNERS[corner].vdd
    pts, bnd = [], None
    for line in log.splitlines():
        t = line.split()
        if t[:1] == ["M"] and len(t) == 4:
            a, q, e = float(t[1]), float(t[2]), float(t[3])
            good = q > 0 and (e > 0.9 * v if rise else e < 0.1 * v)
            pts.append((a, q * 1e12 if good else None))
        elif t[:1] == ["B"] and len(t) == 3:
            bnd = float(t[1])
    if bnd is None or abs(bnd) > 1e8 or not any(q is None for _, q in pts):
        raise RuntimeError(f"{lib}__{cell} {tag}: no capture boundary in {COARSE[0]}..{COARSE[-1]} ps "
                           f"(see {work / 'meta.log'})")
    uniq = {round(a, 3): (a, q) for a, q in pts}      # the bisection may repeat its end
    return {"points": sorted(uniq.values()), "boundary_ps": bnd}


def sweep(lib: str, cell: str, corner: str = "tt") -> dict:
    return {("rise" if r else "fall"): run(lib, cell, corner, r) for r in (True, False)}


def svg(cell: str, data: dict, setup: dict | None = None) -> str:
    W, H, L, B = 520, 300, 60, 40
    allp = [(a, q) for d in data.values() for a, q in d["points"] if q is not None]
    xs = [a for a, _ in allp]
    x0, x1 = min(xs) - 10, max(xs) + 10
    y1 = max(q for _, q in allp) * 1.05
    y0 = 0

    def X(a):
        return L + (x1 - a) / (x1 - x0) * (W - L - 10)      # later arrival to the right

    def Y(q):
        return H - B - (min(q, y1) - y0) / (y1 - y0) * (H - B - 10)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}">',
           f"<title>{cell}: CLK->Q against data arrival</title>",
           f'<line x1="{L}" y1="{H - B}" x2="{W - 10}" y2="{H - B}" stroke="black"/>',
           f'<line x1="{L}" y1="{H - B}" x2="{L}" y2="10" stroke="black"/>']
    for t in range(int(x0 // 50 * 50), int(x1) + 1, 50):
        if x0 <= t <= x1:
            out += [f'<line x1="{X(t):.1f}" y1="{H - B}" x2="{X(t):.1f}" y2="{H - B + 4}" stroke="black"/>',
                    f'<text x="{X(t):.1f}" y="{H - B + 16}" font-size="10" text-anchor="middle" '
                    f'font-family="sans-serif">{t}</text>']
    step = 50 if y1 < 400 else 100
    for t in range(0, int(y1) + 1, step):
        out += [f'<text x="{L - 4}" y="{Y(t) + 3:.1f}" font-size="10" text-anchor="end" '
                f'font-family="sans-serif">{t}</text>',
                f'<line x1="{L}" y1="{Y(t):.1f}" x2="{W - 10}" y2="{Y(t):.1f}" stroke="#dddddd"/>']
    out += [f'<text x="{(L + W) / 2:.0f}" y="{H - 6}" font-size="11" text-anchor="middle" '
            f'font-family="sans-serif">D edge before the CLK edge (ps, 50 % points)</text>',
            f'<text x="14" y="{(H - B) / 2:.0f}" font-size="11" text-anchor="middle" font-family="sans-serif" '
            f'transform="rotate(-90 14 {(H - B) / 2:.0f})">CLK-&gt;Q (ps)</text>']
    for (tag, d), col in zip(data.items(), ("#cc0000", "#3d85c6")):
        p = [(a, q) for a, q in d["points"] if q is not None]
        out.append(f'<polyline fill="none" stroke="{col}" stroke-width="1.5" points="'
                   + " ".join(f"{X(a):.1f},{Y(q):.1f}" for a, q in p) + '"/>')
        out += [f'<circle cx="{X(a):.1f}" cy="{Y(q):.1f}" r="2" fill="{col}"/>' for a, q in p]
        b = d["boundary_ps"]
        out.append(f'<line x1="{X(b):.1f}" y1="10" x2="{X(b):.1f}" y2="{H - B}" stroke="{col}" '
                   f'stroke-dasharray="2,3"/>')
        if setup and tag in setup:
            s = setup[tag]
            out.append(f'<line x1="{X(s):.1f}" y1="10" x2="{X(s):.1f}" y2="{H - B}" stroke="{col}" '
                       f'stroke-dasharray="8,3"/>')
        out.append(f'<text x="{W - 14}" y="{24 + 14 * list(data).index(tag)}" font-size="11" '
                   f'text-anchor="end" fill="{col}" font-family="sans-serif">D {tag}: capture boundary '
                   f'{b:.2f} ps (dotted){", Liberty setup (dashed)" if setup else ""}</text>')
    return "\n".join(out + ["</svg>"]) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--lib", nargs="+", default=["urow272", "urow333"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--svg-only", action="store_true",
                    help="redraw the figures from the saved sweeps (after a Liberty change)")
    a = ap.parse_args(argv)
    jobs = [(lib, cell, a.corner) for lib in a.lib for cell in (a.cells or flops())]
    with ProcessPoolExecutor(a.jobs) as ex:
        for lib, cell, data in (map(_saved, jobs) if a.svg_only else ex.map(_job, jobs)):
            d = ROOT / "docs" / "datasheets" / lib / "img"
            d.mkdir(parents=True, exist_ok=True)
            setup = _liberty_setup(lib, cell)
            (d / f"{cell}.meta.json").write_text(json.dumps(data, indent=1) + "\n")
            (d / f"{cell}.meta.svg").write_text(svg(f"{lib}__{cell}", data, setup))
            print(f"{lib}__{cell}: boundary rise {data['rise']['boundary_ps']:.2f} ps, "
                  f"fall {data['fall']['boundary_ps']:.2f} ps", flush=True)
    return 0


def _saved(job):
    lib, cell, _ = job
    p = ROOT / "docs" / "datasheets" / lib / "img" / f"{cell}.meta.json"
    return lib, cell, json.loads(p.read_text())


def _job(job):
    lib, cell, corner = job
    return lib, cell, sweep(lib, cell, corner)


def _liberty_setup(lib: str, cell: str) -> dict | None:
    """The tt Liberty's setup of D at 50 ps 0-100 % (30 ps 20-80 %) on both pins."""
    from urowlift import liberty
    p = ROOT / "lib" / lib / f"{lib}__tt_025C_1v80.lib"
    if not p.exists():
        return None
    found = liberty.read(p).find("cell", f"{lib}__{cell}")
    if not found:
        return None
    for t in found[0].one("pin", "D").find("timing"):
        if t.attrs.get("timing_type") == "setup_rising":
            return {"rise": liberty.lookup(t.one("rise_constraint"), 0.03, 0.03) * 1e3,
                    "fall": liberty.lookup(t.one("fall_constraint"), 0.03, 0.03) * 1e3}
    return None


if __name__ == "__main__":
    sys.exit(main())
