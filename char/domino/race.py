"""The AND-OR domino's race against a static reference from the kit's hs cells, on one bench.

    python char/domino/race.py [--corner tt|ss] [--load 10]

X = A1.A2 + B1.B2 + C1.C2 + D1.D2.  Ours: doma2222o_2 (urow333 and urow272, extracted with C),
in evaluate (CLK rose 0.5 ns before), A2 high, the other terms low, A1 rises.  The static
reference: two sky130_fd_sc_hs__a22oi_N (A1.A2 + B1.B2 and C1.C2 + D1.D2, inverted) into a
sky130_fd_sc_hs__nand2_M, X = !(!(A+B) . !(C+D)), the fastest two-stage static form; every
N, M in {1, 2, 4} is benched (the kit cells cut out of the hs GDS and extracted by
urowlift.kitref as our cells are) and the fastest combination is the reference.  Same
input ramp (50 ps 10-90 %), the same load on X, the same models and corner, one ngspice
session; the figure is A1 rise (50 %) -> X rise (50 %).  The domino's input is a domino
input (it only rises in evaluate); the static gate's A1 -> X rise is its own rising arc.
Report: build/urow333/char/doma2222o_2.race_<corner>.txt
"""
from __future__ import annotations

import argparse
import sys
from itertools import product
from pathlib import Path

from urowlift import ROOT
from urowlift.kitref import Bench, Deck, Dut, dut, our_area, run_deck
from urowlift.sim import read_subckt

OURS = [("urow333", "doma2222o_2"), ("urow272", "doma2222o_2")]
SIZES = (1, 2, 4)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=["tt", "ss"])
    ap.add_argument("--load", type=float, default=10.0, help="fF on X")
    a = ap.parse_args(argv)
    bench = Bench(corner=a.corner, load=a.load * 1e-15)
    work = ROOT / "build/kitref/work/race" / f"{a.corner}.{a.load:g}f"
    deck = Deck(bench, work, title="AND-OR domino race against the kit's hs static gates")
    # the kitref benches' times (A1 rises at 1 ns, falls at 3 ns, 5 ns run): with A1 rising
    # at 1.5 ns and a 3.5 ns run this ngspice stopped at a breakpoint ("timestep too small")
    t_clk, t1, t2, tstop = 0.25e-9, 1.0e-9, 3.0e-9, 5.0e-9
    vh = bench.vdd / 2
    deck.lines.append(f"Vclk clk 0 {deck.ramp_pwl([(0, 0), (t_clk, 1)])}")
    deck.lines.append(f"Va1 a1 0 {deck.ramp_pwl([(0, 0), (t1, 1), (t2, 0)])}")
    rows = []
    for lib, cell in OURS:
        # our cell straight from its extracted netlist (kitref.dut wants its Liberty, which
        # the lead regenerates after merging; the deck binds ports by name either way)
        full = f"{lib}__{cell}"
        spice = ROOT / "build" / lib / "ext" / f"{full}.spice"
        d = Dut(lib, cell, full, spice, read_subckt(spice, full).ports, None, our_area(lib, cell))
        k = f"o_{lib}"
        nets = {p: "0" for p in d.ports if p not in ("VPWR", "VPB", "VGND", "VNB", "VSUBS")}
        nets.update({"A1": "a1", "A2": "vdd", "CLK": "clk", "X": f"{k}_x"})
        deck.instance(k, d, nets)
        deck.lines += [f"C{k} {k}_x 0 {bench.load:g}",
                       f".meas tran {k} trig v(a1) val={vh:g} rise=1 targ v({k}_x) val={vh:g} rise=1"]
        rows.append((k, f"ours `{lib}__{cell}`", d.area_um2))
    for n, m in product(SIZES, SIZES):
        ab, cd, nd = dut("hs", f"a22oi_{n}"), dut("hs", f"a22oi_{n}"), dut("hs", f"nand2_{m}")
        k = f"s{n}{m}"
        deck.instance(f"{k}a", ab, {"A1": "a1", "A2": "vdd", "B1": "0", "B2": "0", "Y": f"{k}_ab"})
        deck.instance(f"{k}c", cd, {"A1": "0", "A2": "0", "B1": "0", "B2": "0", "Y": f"{k}_cd"})
        deck.instance(f"{k}n", nd, {"A": f"{k}_ab", "B": f"{k}_cd", "Y": f"{k}_x"})
        deck.lines += [f"C{k} {k}_x 0 {bench.load:g}",
                       f".meas tran {k} trig v(a1) val={vh:g} rise=1 targ v({k}_x) val={vh:g} rise=1"]
        rows.append((k, f"hs a22oi_{n} x 2 + nand2_{m}", 2 * ab.area_um2 + nd.area_um2))
    got = run_deck(deck, tstop, "race")
    lines = [f"race doma2222o_2 against hs static gates: A1 rise -> X rise (A2 high, the other "
             f"terms low; the domino in evaluate), {bench.describe()}", ""]
    best = None
    for k, what, area in rows:
        v = got.get(k)
        ps = None if v is None else v * 1e12
        lines.append(f"{what:36s} {('%.1f ps' % ps) if ps is not None else 'not measured':>14s}"
                     f"   area {area:.2f} um2")
        if k.startswith("s") and ps is not None and (best is None or ps < best[1]):
            best = (what, ps)
    if best:
        lines += ["", f"static reference (fastest) = {best[0]}: {best[1]:.1f} ps"]
        for k, what, _ in rows:
            if k.startswith("o_") and got.get(k) is not None:
                lines.append(f"{what}: {got[k] * 1e12:.1f} ps = {got[k] * 1e12 / best[1]:.2f} x the "
                             f"static reference")
    txt = "\n".join(lines) + "\n"
    out = ROOT / "build/urow333/char" / f"doma2222o_2.race_{a.corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(txt)
    sys.stdout.write(txt)
    return 0 if best and all(got.get(k) is not None for k, *_ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
