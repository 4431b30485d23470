"""Write the schematic and Verilog model of the mux-core cells (cx_mux_core in
cells/common/complex.tcl) from one device table per cell.

    python char/complex/gen.py              every cell
    python char/complex/gen.py mux2i_1      one cell

The device list follows the drawing procedure (same widths, same nets), so the
schematic and the layout are made from the same numbers; LVS (make lvs) proves
they agree.  The drawing scripts (cells/urow272/<cell>/<cell>.tcl) are a few
lines each and written by hand.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB = "urow272"
L = 0.15
N, P = "nfet_01v8_lvt", "pfet_01v8"
WN, WP = 0.42, 0.755        # lt_init 0.42 0.755: the core's diffusions (two contact rows)
RAILS = ["VGND", "VNB", "VPB", "VPWR"]


def core(d0: str, d1: str, s: str, sb: str, z: str) -> list:
    """AOI22 Z = !(D0.SB + D1.S) and the select inverter S -> SB."""
    # internal nets: n0, n1 (N stacks), pm (between the P pairs); SPICE ignores case,
    # so none may equal a port name in lower case
    return [("MN0", N, WN, sb, "n0", "VGND"), ("MN1", N, WN, d0, z, "n0"),
            ("MN2", N, WN, d1, z, "n1"), ("MN3", N, WN, s, "n1", "VGND"),
            ("MP0", P, WP, sb, "pm", "VPWR"), ("MP1", P, WP, d0, "VPWR", "pm"),
            ("MP2", P, WP, d1, "pm", z), ("MP3", P, WP, s, z, "pm"),
            ("MNI", N, WN, s, sb, "VGND"), ("MPI", P, WP, s, sb, "VPWR")]


def out_inv(a: str, x: str, nf: int, wn: float, wp: float, nfn: int | None = None) -> list:
    nfn = nf if nfn is None else nfn
    return [("MNO", N, round(wn * nfn, 4), a, x, "VGND"), ("MPO", P, round(wp * nf, 4), a, x, "VPWR")]


CELLS = {
    "mux2i_1": dict(title="inverting 2:1 mux, Y = !(S ? A1 : A0)", inputs=["A0", "A1", "S"],
                    out="Y", expr="~(S ? A1 : A0)", devs=core("A0", "A1", "S", "SB", "Y")),
}
def binv(b: str, bb: str) -> list:
    """The xor cells' B inverter (cx_xor_core)."""
    return [("MNB", N, WN, b, bb, "VGND"), ("MPB", P, WP, b, bb, "VPWR")]


CELLS["xor2_1"] = dict(title="X = A ^ B (mux2i core: S = A, D0 = !B, D1 = B)", inputs=["A", "B"],
                       out="X", expr="A ^ B", devs=core("BB", "B", "A", "AB", "X") + binv("B", "BB"))
CELLS["xnor2_1"] = dict(title="Y = !(A ^ B) (mux2i core: S = A, D0 = B, D1 = !B)", inputs=["A", "B"],
                        out="Y", expr="~(A ^ B)", devs=core("B", "BB", "A", "AB", "Y") + binv("B", "BB"))
def sel2(devs: list) -> list:
    """The select inverter of two fingers (cx_mux_core nsel 2)."""
    return [(n, m, round(w * 2, 4) if n in ("MNI", "MPI") else w, *rest) for n, m, w, *rest in devs]


# drive 2 (cx_xor_buf): the core makes the complement, an output inverter of two
# fingers (nfets 0.65, pfets 0.45 in xor2_2 and 0.55 in xnor2_2, the fastest of each: less load on the core's slow rising Z; on the select
# inverter's rail column) drives the pin; the select inverter has two fingers
CELLS["xor2_2"] = dict(title="X = A ^ B, drive 2 (core Z = XNOR: S = A, D0 = B, D1 = !B; output inverter 2 fingers)",
                       inputs=["A", "B"], out="X", expr="A ^ B",
                       devs=sel2(core("B", "BB", "A", "AB", "Z")) + binv("B", "BB") + out_inv("Z", "X", 2, 0.65, 0.45))
CELLS["xnor2_2"] = dict(title="Y = !(A ^ B), drive 2 (core Z = XOR: S = A, D0 = !B, D1 = B; output inverter 2 fingers)",
                        inputs=["A", "B"], out="Y", expr="~(A ^ B)",
                        devs=sel2(core("BB", "B", "A", "AB", "Z")) + binv("B", "BB") + out_inv("Z", "Y", 2, 0.65, 0.55))
# mux2_2's output pfets are 0.70 (not 1.00): less load on the core's slow rising Z
for _nf, _wp in ((1, 1.0), (2, 0.7)):
    CELLS[f"mux2_{_nf}"] = dict(
        title=f"2:1 mux, X = S ? A1 : A0 (inverting core, output inverter of {_nf} finger(s))",
        inputs=["A0", "A1", "S"], out="X", expr="S ? A1 : A0",
        devs=core("A0", "A1", "S", "SB", "Z") + out_inv("Z", "X", _nf, 0.65, _wp))
# mux2_4: the core drives one finger; three inverters 1, 2, 4 fingers (cx_mux_out)
CELLS["mux2_4"] = dict(
    title="2:1 mux, X = S ? A1 : A0 (inverting core, output inverters of 1, 2, 4 fingers)",
    inputs=["A0", "A1", "S"], out="X", expr="S ? A1 : A0",
    devs=core("A0", "A1", "S", "SB", "Z")
    + [(n + s, m, w, g, d, src) for s, (a, x) in (("1", ("Z", "o1")), ("2", ("o1", "o2")), ("3", ("o2", "X")))
       for n, m, w, g, d, src in out_inv(a, x, {"1": 1, "2": 2, "3": 4}[s], 0.65, 0.7 if s == "1" else 1.0)])


def ports(spec: dict) -> list[str]:
    return spec["inputs"] + RAILS + [spec["out"]]


def fmt(x: float) -> str:
    return f"{round(x, 4):g}"


def sch(cell: str, spec: dict) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{LIB}__{cell}: {spec['title']}}} 0 -560 0 0 0.4 0.4 {{}}",
           "T {" + ", ".join(f"{n} {fmt(w)}" for n, _, w, *_ in spec["devs"])
           + " (um, L = 0.15)} 0 -500 0 0 0.2 0.2 {}"]
    for i, p in enumerate(ports(spec)):
        sym = "opin" if p == spec["out"] else "iopin" if p in RAILS else "ipin"
        out.append(f"C {{{sym}.sym}} 0 {-400 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, (n, model, w, g, d, s) in enumerate(spec["devs"]):
        b = "VNB" if model == N else "VPB"
        x, y = 200 + 200 * (k % 6), -120 + 260 * (k // 6)
        out += [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={n} L={L} W={fmt(w)} nf=1 "
                f"mult=1 model={model} spiceprefix=X}}",
                f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{n}g lab={g}}}",
                f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{n}d lab={d}}}",
                f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{n}s lab={s}}}",
                f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{n}b lab={b}}}"]
    return "\n".join(out) + "\n"


def verilog(cell: str, spec: dict) -> str:
    ins = ", ".join(spec["inputs"])
    o = spec["out"]
    return f"""// {LIB}__{cell}: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module {LIB}__{cell} ({ins}, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif {o});
  input {ins};
  output {o};
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign {o} = {spec['expr']};
endmodule
"""


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    for c in a.cells or sorted(CELLS):
        d = ROOT / "cells" / LIB / c
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{c}.sch").write_text(sch(c, CELLS[c]))
        (d / f"{c}.v").write_text(verilog(c, CELLS[c]))
        print(f"wrote {c}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
