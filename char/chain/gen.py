"""Write an inverter/buffer chain cell's drawing script, schematic and Verilog model from one spec.

    python char/chain/gen.py                 every cell in char/chain/specs.json
    python char/chain/gen.py inv_2 buf_4     some cells

A spec gives the cell's sites and its stages, input to output, each
[nf, wn, wp] or [nf, wn, wp, nfn] (sc_chain in cells/common/stdcell.tcl: nf
fingers of wn nfet_01v8_lvt / wp pfet_01v8 per finger, the nfet only on the
first nfn fingers) or with a fifth field L (gate length; then the cell is
drawn by cx_chain in cells/common/complex.tcl).  "out_li_to_edge": the output's
li1 runs on along the mid track to the right edge (a pin a compacting retarget
can put on a track without growing the cell).  An odd number of stages
inverts (output Y), an even number buffers (output X).  The schematic's
devices come from the same numbers as the drawing; LVS (make lvs) proves
they agree.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPECS = Path(__file__).with_name("specs.json")
LIB = "urow272"
L0 = 0.15
N, P = "nfet_01v8_lvt", "pfet_01v8"


def fmt(x: float) -> str:
    return f"{round(x, 4):g}"


def stage(st: list) -> tuple[int, float, float, int, float]:
    nf, wn, wp = st[0], st[1], st[2]
    nfn = st[3] if len(st) > 3 and st[3] is not None else nf
    ln = st[4] if len(st) > 4 else L0
    return nf, wn, wp, nfn, ln


def out_pin(spec: dict) -> str:
    return "Y" if len(spec["stages"]) % 2 else "X"


def ports(spec: dict) -> list[str]:
    return ["A", "VGND", "VNB", "VPB", "VPWR", out_pin(spec)]


def nets(spec: dict) -> list[str]:
    """Input net of each stage, then the output."""
    n = len(spec["stages"])
    return ["A"] + [f"n{k}" for k in range(1, n)] + [out_pin(spec)]


def devices(spec: dict) -> list[tuple[str, str, float, float, str, str, str, str]]:
    """(name, model, W, L, gate, drain, source, body) per stage: fingers in parallel add W."""
    d = []
    nn = nets(spec)
    for k, st in enumerate(spec["stages"]):
        nf, wn, wp, nfn, ln = stage(st)
        d.append((f"MP{k}", P, wp * nf, ln, nn[k], nn[k + 1], "VPWR", "VPB"))
        d.append((f"MN{k}", N, wn * nfn, ln, nn[k], nn[k + 1], "VGND", "VNB"))
    return d


def sizes(spec: dict) -> str:
    out = []
    for st in spec["stages"]:
        nf, wn, wp, nfn, ln = stage(st)
        s = f"{nf} x {fmt(wp)} P" + (f" / {nfn} x {fmt(wn)} N" if nfn != nf else f" / {fmt(wn)} N")
        if ln != L0:
            s += f" (L {fmt(ln)})"
        out.append(s)
    return ", then ".join(out)


def func(spec: dict) -> str:
    return "Y = !A" if out_pin(spec) == "Y" else "X = A"


def tcl(cell: str, spec: dict) -> str:
    long_l = any(stage(st)[4] != L0 for st in spec["stages"])
    sts = []
    for st in spec["stages"]:
        nf, wn, wp, nfn, ln = stage(st)
        f = [str(nf), fmt(wn), fmt(wp)]
        if nfn != nf or long_l:
            f.append(str(nfn))
        if long_l:
            f.append(fmt(ln))
        sts.append("{" + " ".join(f) + "}")
    o = out_pin(spec)
    sites = spec["sites"]
    lines = [f"# {LIB}__{cell}: {spec['title']}.",
             f"# Stages (um, per finger): {sizes(spec)}.",
             "# Written by char/chain/gen.py from char/chain/specs.json.",
             f"# Ports (schematic order): {' '.join(ports(spec))}",
             f"sc_begin {LIB}__{cell} {sites}",
             "sc_implants",
             f"lassign [{'cx_chain' if long_l else 'sc_chain'} {sites} {{{' '.join(sts)}}}] xa xo"]
    if spec.get("out_li_to_edge"):
        lines += ["# X li1 along the mid track to 0.085 from the right edge: room for the pin to",
                  "# reach a track when the retargeter compacts the cell",
                  "r locali $xo $row(mid_li_y0) [expr {$cellw - 0.085}] $row(mid_li_y1)"]
    lines += ["sc_pin A 1 $xa 1.16 input signal",
             "sc_rails 2 3 4 5",
             f"sc_pin {o} 6 $xo 1.16 output signal",
             "sc_end"]
    return "\n".join(lines) + "\n"


def sch(cell: str, spec: dict) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{LIB}__{cell}: {func(spec)}}} 0 -460 0 0 0.4 0.4 {{}}",
           f"T {{{spec['title']}; {sizes(spec)}}} 0 -400 0 0 0.2 0.2 {{}}"]
    for i, p in enumerate(ports(spec)):
        sym = "ipin" if p == "A" else "opin" if p in ("X", "Y") else "iopin"
        out.append(f"C {{{sym}.sym}} 0 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, (n, model, wd, ln, g, dr, s, b) in enumerate(devices(spec)):
        x, y = 200 + 200 * (k // 2), -120 + 160 * (k % 2)
        out += [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={n} L={fmt(ln)} W={fmt(wd)} "
                f"nf=1 mult=1 model={model} spiceprefix=X}}",
                f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{n}g lab={g}}}",
                f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{n}d lab={dr}}}",
                f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{n}s lab={s}}}",
                f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{n}b lab={b}}}"]
    return "\n".join(out) + "\n"


def verilog(cell: str, spec: dict) -> str:
    o = out_pin(spec)
    expr = "~A" if o == "Y" else "A"
    return f"""// {LIB}__{cell}: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module {LIB}__{cell} (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif {o});
  input A;
  output {o};
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign {o} = {expr};
endmodule
"""


def write(cell: str, spec: dict, outdir: Path) -> None:
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{cell}.tcl").write_text(tcl(cell, spec))
    (outdir / f"{cell}.sch").write_text(sch(cell, spec))
    (outdir / f"{cell}.v").write_text(verilog(cell, spec))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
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
