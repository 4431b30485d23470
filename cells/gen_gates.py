"""Write each static-CMOS gate's drawing script, schematic and Verilog model from one spec.

    python cells/gen_gates.py              every cell in cells/gates.json
    python cells/gen_gates.py a21oi_1      one cell

A spec gives the cell's stages as `sg_cell` takes them (cells/common/gates.tcl):
    ["gate", OUT, PDN, F, WN, WP]     PDN: nested ["s"|"p", ...] lists of inputs, from OUT
                                      (first) to VGND; the pull-up is its dual
    ["inv", OUT, IN, NF, WN, WP, NFN]  an inverting stage (NFN: fingers with an nfet)
The devices below follow the same rules as gates.tcl (sg_devices, sg_dual), so the
schematic and the layout are made from the same numbers; LVS (make lvs) proves they agree.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPECS = Path(__file__).with_name("gates.json")
LIB = "urow272"
L = 0.15
N, P = "nfet_01v8_lvt", "pfet_01v8"
RAILS = ["VGND", "VNB", "VPB", "VPWR"]


def dual(t):
    if isinstance(t, str):
        return t
    kids = [dual(k) for k in t[1:]]
    # a pull-up series group runs from the rail (as sg_dual in gates.tcl)
    return ["p" if t[0] == "s" else "s"] + (kids[::-1] if t[0] == "p" else kids)


def net_devices(t, a: str, b: str, pfx: str, cnt: list[int]) -> list[tuple[str, str, str]]:
    """(input, node next to the output, other node), as sg_devices in gates.tcl."""
    if isinstance(t, str):
        return [(t, a, b)]
    kids = t[1:]
    out = []
    if t[0] == "p":
        for k in kids:
            out += net_devices(k, a, b, pfx, cnt)
        return out
    prev = a
    for i, k in enumerate(kids):
        if i == len(kids) - 1:
            nxt = b
        else:
            cnt[0] += 1
            nxt = f"{pfx}{cnt[0]}"
        out += net_devices(k, prev, nxt, pfx, cnt)
        prev = nxt
    return out


def expr(t) -> str:
    """Boolean expression of a pull-down network (conducts when true)."""
    if isinstance(t, str):
        return t
    op = " & " if t[0] == "s" else " | "
    return "(" + op.join(expr(k) for k in t[1:]) + ")"


def w(x: float) -> float:
    return round(x, 4)


def devices(spec: dict) -> list[tuple[str, str, float, str, str, str, str]]:
    """(name, model, W, gate, drain, source, body) in schematic order."""
    d = []
    for si, st in enumerate(spec["stages"]):
        if st[0] == "gate":
            _, out, pdn, f, wn, wp = st
            pre = f"s{si}" if len(spec["stages"]) > 1 else ""
            dn = net_devices(pdn, out, "VGND", f"{pre}m", [0])
            dp = net_devices(dual(pdn), out, "VPWR", f"{pre}n", [0])
            for k, (g, a, b) in enumerate(dn):
                d.append((f"MN{si}_{k}", N, w(f * wn), g, a, b, "VNB"))
            for k, (g, a, b) in enumerate(dp):
                d.append((f"MP{si}_{k}", P, w(f * wp), g, a, b, "VPB"))
        else:
            _, out, inp, nf, wn, wp, *rest = st
            nfn = rest[0] if rest else nf
            d.append((f"MN{si}", N, w(nfn * wn), inp, out, "VGND", "VNB"))
            d.append((f"MP{si}", P, w(nf * wp), inp, out, "VPWR", "VPB"))
    return d


def function(spec: dict) -> dict[str, str]:
    """Net -> Verilog expression, stage by stage."""
    f = {}
    for st in spec["stages"]:
        if st[0] == "gate":
            f[st[1]] = "~" + expr(st[2])
        else:
            f[st[1]] = f"~{st[2]}"
    return f


def ports(spec: dict) -> list[str]:
    return spec["inputs"] + RAILS + [spec["stages"][-1][1]]


def tcl_list(x) -> str:
    if isinstance(x, list):
        return "{" + " ".join(tcl_list(k) for k in x) + "}"
    return str(x)


def fmt(x: float) -> str:
    return f"{x:g}"


def title(cell: str, spec: dict) -> str:
    out = spec["stages"][-1][1]
    return f"{LIB}__{cell}: {out} = {spec['function']}"


def tcl(cell: str, spec: dict) -> str:
    stages = " ".join(tcl_list(s) for s in spec["stages"])
    lines = [f"# {title(cell, spec)}",
             f"# {spec.get('note', 'static CMOS, cells/common/gates.tcl')}",
             "# Written by cells/gen_gates.py from cells/gates.json.",
             f"# Ports (schematic order): {' '.join(ports(spec))}",
             f"sg_cell {LIB}__{cell} {{{' '.join(ports(spec))}}} {{{stages}}}"]
    return "\n".join(lines) + "\n"


def sch(cell: str, spec: dict) -> str:
    devs = devices(spec)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title(cell, spec)}}} 0 -400 0 0 0.4 0.4 {{}}",
           "T {written by cells/gen_gates.py from cells/gates.json} 0 -360 0 0 0.25 0.25 {}"]
    pts = ports(spec)
    for i, p in enumerate(pts):
        sym = "opin" if i == len(pts) - 1 else ("iopin" if p in RAILS else "ipin")
        out.append(f"C {{{sym}.sym}} 0 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, (n, model, wd, g, dr, s, b) in enumerate(devs):
        x, y = 200 + 200 * (k % 6), -120 + 260 * (k // 6)
        out += [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={n} L={L} W={fmt(wd)} nf=1 "
                f"mult=1 model={model} spiceprefix=X}}",
                f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{n}g lab={g}}}",
                f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{n}d lab={dr}}}",
                f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{n}s lab={s}}}",
                f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{n}b lab={b}}}"]
    return "\n".join(out) + "\n"


def verilog(cell: str, spec: dict) -> str:
    ins = spec["inputs"]
    out = spec["stages"][-1][1]
    f = function(spec)
    wires = [s[1] for s in spec["stages"][:-1]]
    body = [f"  wire {', '.join(wires)};"] if wires else []
    for s in spec["stages"]:
        body.append(f"  assign {s[1]} = {f[s[1]]};")
    return f"""// {title(cell, spec)}
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module {LIB}__{cell} ({', '.join(ins)}, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif {out});
  input {', '.join(ins)};
  output {out};
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
""" + "\n".join(body) + "\nendmodule\n"


def write(cell: str, spec: dict, outdir: Path) -> None:
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{cell}.tcl").write_text(tcl(cell, spec))
    (outdir / f"{cell}.sch").write_text(sch(cell, spec))
    (outdir / f"{cell}.v").write_text(verilog(cell, spec))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--specs", type=Path, default=SPECS)
    ap.add_argument("--out", type=Path, default=None, help="folder for CELL/ (default cells/urow272)")
    a = ap.parse_args(argv)
    specs = {k: v for k, v in json.loads(a.specs.read_text()).items() if not k.startswith("_")}
    for c in a.cells or sorted(specs):
        write(c, specs[c], (a.out or ROOT / "cells" / LIB) / c)
        print(f"wrote {c}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
