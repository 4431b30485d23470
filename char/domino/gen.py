"""Write a domino OR8 cell's drawing script, schematic and Verilog model from one spec.

    python char/domino/gen.py                  every cell in char/domino/specs.json
    python char/domino/gen.py domor8_sk2_1     one cell
    python char/domino/gen.py --spice F CELL   a pre-layout netlist (exploration only; the
                                               sign-off always uses xschem's and Magic's)

A spec holds the options of `dom_or8` (cells/common/domino.tcl) plus a title and, for the
foot block, the schematic names of its devices by role.  The device list below follows the
drawing procedure, so the schematic and the layout are made from the same numbers; LVS
(make lvs) is what proves they agree.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPECS = Path(__file__).with_name("specs.json")
LIB = "urow272"
L = 0.15
N, P = "nfet_01v8_lvt", "pfet_01v8"
PORTS = [f"A{i}" for i in range(8)] + ["CLK", "VGND", "VNB", "VPB", "VPWR", "X"]
# the AND-OR domino (option "ao"): X = A1.A2 + B1.B2 + C1.C2 + D1.D2, the kit's a22o pin names
AO_PINS = ["A1", "A2", "B1", "B2", "C1", "C2", "D1", "D2"]


def pins(o: dict) -> list[str]:
    return o.get("pins") or (AO_PINS if o.get("ao") else PORTS[:8])


def ports(o: dict) -> list[str]:
    return pins(o) + PORTS[8:]


def function(o: dict) -> tuple[str, str, str]:
    """(kind, function as text, Verilog expression) of the cell's logic."""
    p = pins(o)
    if o.get("ao"):
        terms = [f"{p[2 * t]} & {p[2 * t + 1]}" for t in range(4)]
        return ("AND-OR 2-2-2-2", " + ".join(f"{p[2*t]}.{p[2*t+1]}" for t in range(4)),
                " | ".join(f"({x})" for x in terms))
    return "OR8", "A0|..|A7", " | ".join(p)
FOOT_NETS = {"G": "VGND", "F": "foot", "FG": "foot", "D": "dyn"}
GATE_NETS = {"f": "foot", "x": "X", "b": "CLKB", "c": "CLK"}
# foot-block roles: (gate, {drain, source}) -> role
ROLES = {("foot", frozenset({"foot", "VGND"})): "diode",
         ("foot", frozenset({"dyn", "VGND"})): "mirror",
         ("CLKB", frozenset({"foot", "VGND"})): "clkb",
         ("X", frozenset({"foot", "VGND"})): "xfb",
         ("CLK", frozenset({"foot", "VGND"})): "footer"}


# gate lengths other than L, by device name (set by devices(); the drawing's kl)
GATE_L: dict[str, float] = {}


def gl(name: str) -> float:
    return GATE_L.get(name, L)


def w(x: float) -> float:
    return round(x, 4)


def devices(o: dict, names: dict) -> list[tuple[str, str, float, str, str, str, str]]:
    """(name, model, W, gate, drain, source, body), in the order of the schematic;
    gate lengths other than L in GATE_L (gl(name))."""
    GATE_L.clear()
    nf = o.get("pdn_nf", 1)
    wpdn = o.get("wpdn", 0.42)
    footed = o.get("footed", 0)
    left = o.get("left", "")
    wl = o.get("wl", 0.42)
    wp = o.get("wp", 0.42)
    wk = o.get("wk", wp)
    keepers = o.get("keepers", 1)
    inf = o.get("inv_nf", 1)
    d: list = [("MP", P, wp, "CLK", "dyn", "VPWR", "VPB")]
    # keepers in series from dyn up to VPWR: MK1 (gate X) at dyn, always-on ones above
    chain = ["dyn"] + [f"k{i}" for i in range(1, keepers)] + ["VPWR"]
    for i in range(keepers):
        d.append((f"MK{i + 1}", P, wk, "X" if i == 0 else "VGND", chain[i], chain[i + 1], "VPB"))
    if o.get("kl", L) != L:
        # MK1 longer than L (a weaker keeper at the same width): its length rides in GATE_L
        GATE_L["MK1"] = o["kl"]
    src = "foot" if footed else "VGND"
    if o.get("ao"):
        # two-high stacks, 2 x ao per term (dom_pdn_ao): P0 at dyn, P1 at the foot, each
        # stack on a node of its own
        p = pins(o)
        for t in range(4):
            for k in range(2 * o["ao"]):
                d.append((f"MN{p[2*t]}_{k}", N, w(wpdn), p[2 * t], "dyn", f"s{t}{k}", "VNB"))
                d.append((f"MN{p[2*t+1]}_{k}", N, w(wpdn), p[2 * t + 1], f"s{t}{k}", src, "VNB"))
    else:
        for i in range(8):
            d.append((f"MN{i}", N, w(wpdn * nf), f"A{i}", "dyn", src, "VNB"))
    if left == "mp2":
        d.append(("MP2", P, wp, "CLK", "dyn", "VPWR", "VPB"))
    elif left == "footer":
        # footer fingers in the foot block (gate c) are parallel to the left slot's: one MF
        fb = o.get("fblock")
        extra = fb[0] * fb[2].count("c") if fb else 0.0
        d.append(("MF", N, w(wl + extra), "CLK", "foot", "VGND", "VNB"))
    for k in range(o.get("mpx", 0)):
        # more precharge fingers (dom_clk2 mpx)
        d.append((f"MP{k + 2}", P, wp, "CLK", "dyn", "VPWR", "VPB"))
    if left == "clkinv":
        d += [("MCP", P, wp, "CLK", "CLKB", "VPWR", "VPB"),
              ("MCN", N, wl, "CLK", "CLKB", "VGND", "VNB")]
    d += [("MIP", P, w(o.get("winp", 0.42) * inf), "dyn", "X", "VPWR", "VPB"),
          ("MIN", N, w(o.get("winn", 0.42) * o.get("inv_nn", inf)), "dyn", "X", "VGND", "VNB")]
    fb = o.get("fblock")
    if fb:
        fwn, cols, gates = fb
        if len(cols) != len(gates) + 1:
            raise ValueError("fblock: one more column than gates")
        acc: dict = {}
        for k, g in enumerate(gates):
            gn = GATE_NETS[g]
            a, b = FOOT_NETS[cols[k]], FOOT_NETS[cols[k + 1]]
            role = ROLES.get((gn, frozenset({a, b})))
            if role is None:
                raise ValueError(f"fblock gate {k} ({g} between {cols[k]} and {cols[k + 1]}) "
                                 "is none of diode, mirror, clkb, xfb")
            acc[role] = acc.get(role, 0.0) + fwn
        for role in ("diode", "mirror", "clkb", "xfb"):     # "footer" is in MF above
            if role in acc:
                drain = "dyn" if role == "mirror" else "foot"
                d.append((names[role], N, w(acc[role]), {"diode": "foot", "mirror": "foot",
                          "clkb": "CLKB", "xfb": "X"}[role], drain, "VGND", "VNB"))
    return d


def fmt(x: float) -> str:
    return f"{x:g}"


def sizes_line(devs) -> str:
    return ", ".join(f"{n} {fmt(wd)}" + (f"/{fmt(gl(n))}" if gl(n) != L else "")
                     for n, _, wd, *_ in devs)


def mirror_ratio(devs, names) -> str | None:
    ws = {n: wd for n, _, wd, *_ in devs}
    if "mirror" in names and names["mirror"] in ws and names.get("diode") in ws:
        m, dd = names["mirror"], names["diode"]
        return f"mirror ratio M = (W/L){m} / (W/L){dd} = {fmt(round(ws[m] / ws[dd], 3))}"
    return None


def tcl(cell: str, spec: dict, devs) -> str:
    o = spec["opts"]
    kind = function(o)[0]
    lines = [f"# {LIB}__{cell}: domino {kind}, {spec['title']}.",
             f"# Sizes (um, L = 0.15{' unless W/L' if GATE_L else ''}): {sizes_line(devs)}."]
    mr = mirror_ratio(devs, spec.get("names", {}))
    if mr:
        lines.append(f"# {mr[0].upper() + mr[1:]}.")
    lines += ["# Iso-delay: see docs/domino.md (char/domino/bench.py delay)." if cell.endswith("_1")
              else "# Fast drive, sized for speed at 10 fF: see docs/domino.md "
                   "(char/domino/bench.py delay --lib urow333 --cload 10 --max 60).",
              "# Written by char/domino/gen.py from char/domino/specs.json.",
              "# Ports (schematic order): " + (' '.join(ports(o)) if o.get('ao') else "A0..A7 CLK VGND VNB VPB VPWR X")]
    def val(k, v):
        if k == "fblock":
            return f"{{{v[0]} {{{' '.join(v[1])}}} {{{' '.join(v[2])}}}}}"
        if isinstance(v, list):
            return "{" + " ".join(str(x) for x in v) + "}"
        return str(v) if v != "" else "{}"
    opts = " ".join(f"{k} {val(k, v)}" for k, v in o.items())
    lines.append(f"dom_or8 {LIB}__{cell} {spec['sites']} {{{opts}}}")
    return "\n".join(lines) + "\n"


def sch(cell: str, spec: dict, devs) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{LIB}__{cell}: domino {function(spec['opts'])[0]}, {spec['title']}}} 0 -560 0 0 0.4 0.4 {{}}",
           f"T {{X = 0 while CLK = 0 (precharge); X = {function(spec['opts'])[1]} while CLK = 1; inputs low in "
           "precharge, stable before CLK rises} 0 -500 0 0 0.25 0.25 {}",
           f"T {{sizes (um, L = 0.15 {'unless given as W/L' if GATE_L else 'everywhere'}): {sizes_line(devs)}}} 0 -470 0 0 0.2 0.2 {{}}"]
    mr = mirror_ratio(devs, spec.get("names", {}))
    if mr:
        out.append(f"T {{{mr}}} 0 -440 0 0 0.25 0.25 {{}}")
    for i, p in enumerate(ports(spec["opts"])):
        sym = "opin" if p == "X" else ("iopin" if p.startswith("V") else "ipin")
        out.append(f"C {{{sym}.sym}} 0 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, (n, model, wd, g, dr, s, b) in enumerate(devs):
        x, y = 200 + 200 * (k % 6), -120 + 260 * (k // 6)
        out += [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={n} L={gl(n)} W={fmt(wd)} nf=1 "
                f"mult=1 model={model} spiceprefix=X}}",
                f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{n}g lab={g}}}",
                f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{n}d lab={dr}}}",
                f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{n}s lab={s}}}",
                f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{n}b lab={b}}}"]
    return "\n".join(out) + "\n"


def verilog(cell: str, o: dict | None = None) -> str:
    o = o or {}
    kind, ftxt, fv = function(o)
    p = pins(o)
    plist = ", ".join(p)
    return f"""// {LIB}__{cell}: functional model of a domino {kind}.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = {ftxt}.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
`timescale 1ns/1ps
module {LIB}__{cell} ({plist}, CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X);
  input {plist}, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg x_r;
  always @(*)
    if (!CLK) x_r = 1'b0;
    else if ({fv}) x_r = 1'b1;
  assign X = x_r;
endmodule
"""


def spice(cell: str, devs, o: dict | None = None) -> str:
    """Pre-layout netlist (no parasitics) for quick exploration."""
    out = [f".subckt {LIB}__{cell} " + " ".join(ports(o or {}))]
    for n, model, wd, g, dr, s, b in devs:
        out.append(f"X{n} {dr} {g} {s} {b} sky130_fd_pr__{model} L={gl(n)} W={fmt(wd)} nf=1 "
                   f"ad={fmt(wd * 0.29)} as={fmt(wd * 0.29)} pd={fmt(2 * wd + 0.58)} "
                   f"ps={fmt(2 * wd + 0.58)}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def write(cell: str, spec: dict, outdir: Path) -> None:
    devs = devices(spec["opts"], spec.get("names", {}))
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{cell}.tcl").write_text(tcl(cell, spec, devs))
    (outdir / f"{cell}.sch").write_text(sch(cell, spec, devs))
    (outdir / f"{cell}.v").write_text(verilog(cell, spec["opts"]))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--specs", type=Path, default=SPECS)
    ap.add_argument("--out", type=Path, default=None,
                    help="folder for CELL/ (default cells/urow272)")
    ap.add_argument("--spice", type=Path, default=None)
    a = ap.parse_args(argv)
    specs = json.loads(a.specs.read_text())
    names = a.cells or sorted(specs)
    for c in names:
        s = specs[c]
        if a.spice:
            a.spice.write_text(spice(c, devices(s["opts"], s.get("names", {})), s["opts"]))
            continue
        write(c, s, (a.out or ROOT / "cells" / LIB) / c)
        print(f"wrote {c}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
