"""Write a flip-flop's schematic and Verilog model from its stage list.

    python char/flop/gen.py              every cell in CELLS
    python char/flop/gen.py dfxtp_1      one cell

A flip-flop is a list of stages (cells as data); each stage is one of
  inv   a -> y                       (nf fingers: W per finger x nf)
  tg    a <-> y, N gate gn, P gate gp (transmission gate)
  cinv  a -> y, on while gn = 1 / gp = 0: y-[gn]-n-[a]-VGND, y-[gp]-p-[a]-VPWR
  nor2  a, b -> y (nor2 N in parallel, P in series: y-[a]-p-[b]-VPWR)
  nand2 a, b -> y
The drawing (cells/urow272/<cell>/<cell>.tcl with cells/common/flop.tcl) follows the
same stages; LVS (make lvs) is what proves they agree.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB = "urow272"
L = 0.15
N, P = "nfet_01v8_lvt", "pfet_01v8"
WN, WP = 0.45, 0.72          # the latch family's split-gate diffusions (cells/common/latch.tcl)
RAILS = ["VGND", "VNB", "VPB", "VPWR"]


def inv(n, a, y, nf=1, wn=WN, wp=WP):
    return [(f"MN{n}", N, wn * nf, a, y, "VGND"), (f"MP{n}", P, wp * nf, a, y, "VPWR")]


def tg(n, a, y, gn, gp, wn=WN, wp=WP):
    return [(f"MN{n}", N, wn, gn, y, a), (f"MP{n}", P, wp, gp, y, a)]


def cinv(n, a, y, gn, gp, wn=WN, wp=WP):
    return [(f"MN{n}a", N, wn, gn, y, f"n{n}"), (f"MN{n}b", N, wn, a, f"n{n}", "VGND"),
            (f"MP{n}a", P, wp, gp, y, f"p{n}"), (f"MP{n}b", P, wp, a, f"p{n}", "VPWR")]


def nand2(n, a, b, y, wn=WN, wp=WP):
    """y = !(a & b); the N stack y-[b]-n-[a]-VGND (a next to the rail)."""
    return [(f"MN{n}a", N, wn, b, y, f"n{n}"), (f"MN{n}b", N, wn, a, f"n{n}", "VGND"),
            (f"MP{n}a", P, wp, a, y, "VPWR"), (f"MP{n}b", P, wp, b, y, "VPWR")]


def nor2(n, a, b, y, wn=2 * WN, wp=2 * WP):
    """y = !(a | b); the P stack y-[a]-p-[b]-VPWR (b next to the rail)."""
    return [(f"MN{n}a", N, wn, a, y, "VGND"), (f"MN{n}b", N, wn, b, y, "VGND"),
            (f"MP{n}a", P, wp, a, y, f"p{n}"), (f"MP{n}b", P, wp, b, f"p{n}", "VPWR")]


# The master-slave core shared by the family.  Master (transparent while CLK = 0):
# TG1 D -> X (N CKB, P CLK), I_m X -> M, C2 M -> X (on while CLK = 1).  Slave: TG2
# M -> Y (N CLK, P CKB2), C4 Q -> Y (on while CLK = 0), I_s Y -> Q.  Each half has its
# own clock inverter (CKB, CKB2) next to the gates it drives.
def dfx_core(out_nf=2):
    return (tg("t1", "D", "X", "CKB", "CLK") + inv("ck", "CLK", "CKB")
            + cinv("c2", "M", "X", "CLK", "CKB") + inv("m", "X", "M")
            + tg("t2", "M", "Y", "CLK", "CKB2") + inv("ck2", "CLK", "CKB2")
            + cinv("c4", "Q", "Y", "CKB2", "CLK") + inv("s", "Y", "Q", out_nf))


# With RESET_B (no inverter of it): I_m becomes NAND2(X, RESET_B) (M = 1 in reset), C4 a
# clocked NAND (N stack Y-CKB2-Q-RESET_B-VGND) and a pull-up P (RESET_B) holds Y = 1
# while CLK = 0, so Q = !Y = 0 in either clock phase.
def dfr_core(out_nf=2, rb="RESET_B", set_=False):
    """set_: the core stores !D (input inverter D -> DN) and Q = buffer of Y (I_a Y ->
    YB, I_s YB -> Q, C4 takes YB), so that rb (then SET_B) low sets Q."""
    d, q = ("DN", "YB") if set_ else ("D", "Q")
    pre = inv("di", "D", "DN") if set_ else []
    out = (inv("a", "Y", "YB") + inv("s", "YB", "Q", out_nf)) if set_ else inv("s", "Y", "Q", out_nf)
    core = dfr_core_(out_nf)
    core = [(n, m, w, g.replace("RESET_B", rb) if g == "RESET_B" else (q if g == "Q" else g),
             dr, sr) for n, m, w, g, dr, sr in core if not n.endswith("s")]
    core = [(n, m, w, g, dr, "DN" if (set_ and sr == "D") else sr) for n, m, w, g, dr, sr in core]
    return pre + core + out


def dfr_core_(out_nf=2):
    return (tg("t1", "D", "X", "CKB", "CLK") + inv("ck", "CLK", "CKB")
            + cinv("c2", "M", "X", "CLK", "CKB") + nand2("m", "X", "RESET_B", "M")
            + tg("t2", "M", "Y", "CLK", "CKB2") + inv("ck2", "CLK", "CKB2")
            + [("MNc4a", N, WN, "CKB2", "Y", "nc4"), ("MNc4b", N, WN, "Q", "nc4", "nc4r"),
               ("MNc4c", N, WN, "RESET_B", "nc4r", "VGND"),
               ("MPc4a", P, WP, "CLK", "Y", "pc4"), ("MPc4b", P, WP, "Q", "pc4", "VPWR"),
               ("MPrb", P, WP, "RESET_B", "Y", "VPWR")]
            + inv("s", "Y", "Q", out_nf))


# cell: (title, inputs in the kit's order, outputs, devices, Verilog body)
CELLS = {
    "dfxtp_1": ("D flip-flop, rising edge, Q", ["CLK", "D"], ["Q"], dfx_core(2),
                "  always @(posedge CLK) Q <= D;"),
    "dfxtp_2": ("D flip-flop, rising edge, Q, drive 2", ["CLK", "D"], ["Q"], dfx_core(4),
                "  always @(posedge CLK) Q <= D;"),
    "dfxtp_4": ("D flip-flop, rising edge, Q, drive 4", ["CLK", "D"], ["Q"], dfx_core(8),
                "  always @(posedge CLK) Q <= D;"),
    "dfxbp_1": ("D flip-flop, rising edge, Q and Q_N", ["CLK", "D"], ["Q", "Q_N"],
                dfx_core(2) + inv("qn", "Q", "Q_N"),
                "  always @(posedge CLK) Q <= D;\n  always @* Q_N = !Q;"),
    "dfrtp_1": ("D flip-flop, rising edge, active-low asynchronous reset, Q",
                ["CLK", "D", "RESET_B"], ["Q"], dfr_core(),
                "  always @(posedge CLK or negedge RESET_B)\n"
                "    if (!RESET_B) Q <= 1'b0; else Q <= D;"),
    "dfrtp_2": ("D flip-flop, rising edge, active-low asynchronous reset, Q, drive 2",
                ["CLK", "D", "RESET_B"], ["Q"], dfr_core(4),
                "  always @(posedge CLK or negedge RESET_B)\n"
                "    if (!RESET_B) Q <= 1'b0; else Q <= D;"),
    "dfstp_1": ("D flip-flop, rising edge, active-low asynchronous set, Q",
                ["CLK", "D", "SET_B"], ["Q"], dfr_core(2, "SET_B", True),
                "  always @(posedge CLK or negedge SET_B)\n"
                "    if (!SET_B) Q <= 1'b1; else Q <= D;"),
    "dfrbp_1": ("D flip-flop, rising edge, active-low asynchronous reset, Q and Q_N",
                ["CLK", "D", "RESET_B"], ["Q", "Q_N"], dfr_core(2) + inv("qn", "Q", "Q_N"),
                "  always @(posedge CLK or negedge RESET_B)\n"
                "    if (!RESET_B) Q <= 1'b0; else Q <= D;\n  always @* Q_N = !Q;"),
}


def fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def sch(cell: str, title: str, ports: list[str], outs: list[str], devs) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{LIB}__{cell}: {title} (char/flop/gen.py)}} 0 -400 0 0 0.4 0.4 {{}}"]
    for i, p in enumerate(ports):
        sym = "opin" if p in outs else ("iopin" if p in RAILS else "ipin")
        out.append(f"C {{{sym}.sym}} 0 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    for k, (n, model, wd, g, dr, s) in enumerate(devs):
        b = "VNB" if model == N else "VPB"
        x, y = 200 + 200 * (k % 8), -120 + 260 * (k // 8)
        out += [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={n} L={L} W={fmt(wd)} nf=1 "
                f"mult=1 model={model} spiceprefix=X}}",
                f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{n}g lab={g}}}",
                f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{n}d lab={dr}}}",
                f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{n}s lab={s}}}",
                f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{n}b lab={b}}}"]
    return "\n".join(out) + "\n"


def verilog(cell: str, title: str, ins: list[str], outs: list[str], body: str) -> str:
    regs = ", ".join(outs)
    return f"""// {LIB}__{cell}: {title}.  Port order follows the schematic (char/flop/gen.py).
`timescale 1ns/1ps
module {LIB}__{cell} ({", ".join(ins)}, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif {regs});
  input {", ".join(ins)};
  output {regs};
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg {regs};
{body}
endmodule
"""


def write(cell: str) -> None:
    title, ins, outs, devs, body = CELLS[cell]
    d = ROOT / "cells" / LIB / cell
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{cell}.sch").write_text(sch(cell, title, ins + RAILS + outs, outs, devs))
    (d / f"{cell}.v").write_text(verilog(cell, title, ins, outs, body))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    for c in a.cells or list(CELLS):
        write(c)
    return 0


if __name__ == "__main__":
    sys.exit(main())
