"""The every-cell block's Verilog, generated from the library's cell list.

    python -m urowlift.allcells [--lib urow333] [--out FILE]

flow/blocks/allcells/allcells.v.in is the hand-written part: the synthesised
latches, clock gate, inverters and tie cell, and the explicit instances whose
connections need a designer (the domino gates on their own gated clock, the
scan clock gate, the latches behind it).  Every other cell of the library
(signoff.cells_of: the day a cell is added it is in the list) gets one
explicit instance `u_g_<cell>`, wired by the kit's pin names and the cell's
Verilog model (cells/<src>/<cell>/<cell>.v):

  combinational, tie, delay  inputs from g[7:0] (round robin), outputs to o[]
  flip-flop (CLK/CLK_N, Q)   clock clk, data from g, RESET_B/SET_B from rst_n,
                             SCE from se, outputs to o[]
  latch (GATE/GATE_N, Q)     enable clk, data from g, as above
  clock gate (GCLK out)      CLK clk, GATE en, SCE se; GCLK opens a latch
                             (synthesised, dlxtp) of g into o[]
  domino (CLK, no D)         A* from the held inputs dl[], CLK gclk4; X into a
                             latch on gclk4 (as the hand part does), into o[]
  antenna diode (only an input)  DIODE on g
  fill, decap (no pins)      (* keep *): the filler step takes only the widest
                             cell of each width, so a fill_8 beside a decap_8
                             would never be placed otherwise
tap_1 comes from the flow's tap step.  Explicit instances are named u_*:
dont_touch until CTS (flow/platform/keep_instances.tcl).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .signoff import DERIVED, cells_of
from .sim import SimError, read_model
from .platform import NO_PIN_ACCESS

TEMPLATE = ROOT / "flow/blocks/allcells/allcells.v.in"
FLOW_PLACED = ("tap_",)           # the flow's tap step places these
RESETS = ("RESET_B", "SET_B", "RESET", "SET")


class AllcellsError(Exception):
    pass


@dataclass
class Gen:
    lib: str
    lines: list[str] = field(default_factory=list)
    outs: list[str] = field(default_factory=list)    # o[i] <- net, comment
    g: int = 0
    d: int = 0

    def data(self) -> str:
        n = f"g[{self.g % 8}]"
        self.g += 1
        return n

    def held(self) -> str:
        n = f"dl[{self.d % 8}]"
        self.d += 1
        return n

    def out(self, net: str, what: str) -> None:
        self.lines.append(f"  assign o[{len(self.outs)}] = {net};   // {what}")
        self.outs.append(net)


def kind(inputs: list[str], outputs: list[str]) -> str:
    if not inputs and not outputs:
        return "phys"
    if "GCLK" in outputs:
        return "gate"
    if not outputs:
        return "diode"
    if ("CLK" in inputs or "CLK_N" in inputs) and ("D" in inputs or "SCD" in inputs):
        return "flop"
    if "GATE" in inputs or "GATE_N" in inputs:
        return "latch"
    if "CLK" in inputs:
        return "domino"
    return "comb"


def instance(gen: Gen, cell: str, inputs: list[str], outputs: list[str]) -> None:
    full = f"{gen.lib}__{cell}"
    inst = f"u_g_{cell}"
    k = kind(inputs, outputs)
    conns: dict[str, str] = {}
    if k == "phys":
        gen.lines.append(f"  (* keep *) {full} {inst} ();")
        return
    wires = []
    for p in outputs:
        w = f"{inst}_{p}"
        wires.append(w)
        conns[p] = w
    for p in inputs:
        if k in ("flop", "latch") and p in ("CLK", "CLK_N", "GATE", "GATE_N"):
            conns[p] = "clk"
        elif k == "gate" and p == "CLK":
            conns[p] = "clk"
        elif k == "gate" and p == "GATE":
            conns[p] = "en"
        elif k == "domino" and p == "CLK":
            conns[p] = "gclk4"
        elif k == "domino":
            conns[p] = gen.held()
        elif p in RESETS:
            conns[p] = "rst_n"
        elif p in ("SCE", "TE", "TE_B"):
            conns[p] = "se"
        else:
            conns[p] = gen.data()
    gen.lines.append(f"  wire {', '.join(wires)};" if wires else f"  // {full}: no outputs")
    pins = ", ".join(f".{p}({n})" for p, n in conns.items())
    keep = "(* keep *) " if k == "diode" else ""
    gen.lines.append(f"  {keep}{full} {inst} ({pins});")
    for p in outputs:
        w = conns[p]
        if k == "gate":
            q = f"{inst}_q"
            gen.lines.append(f"  reg {q};")
            gen.lines.append(f"  always @* if ({w}) {q} = {gen.data()};   // a latch on the gated clock")
            gen.out(q, f"{full} {p} (through a latch on it)")
        elif k == "domino":
            q = f"{inst}_q"
            gen.lines.append(f"  reg {q};")
            gen.lines.append(f"  always @* if (gclk4) {q} = {w};   // captured in evaluate, as the hand part")
            gen.out(q, f"{full} {p} (through a latch on gclk4)")
        else:
            gen.out(w, f"{full} {p}")


def model_of(lib: str, cell: str, root: Path = ROOT):
    src = DERIVED.get(lib, lib)
    try:
        return read_model(root / "cells" / src / cell / f"{cell}.v", f"{src}__{cell}")
    except SimError as e:
        raise AllcellsError(str(e))


def hand_placed(template: str, lib: str) -> set[str]:
    """Cells the hand part instantiates by name."""
    text = re.sub(r"//.*", "", template)
    return set(re.findall(rf"\b{lib}__(\w+)\s+u_\w+\s*\(", text))


def generate(lib: str = "urow333", template: Path = TEMPLATE, root: Path = ROOT) -> str:
    text = template.read_text()
    if text.count("@GENERATED@") != 1 or text.count("@OUTPUTS@") != 1:
        raise AllcellsError(f"{template}: needs one @GENERATED@ and one @OUTPUTS@")
    hand = hand_placed(text, lib)
    gen = Gen(lib)
    for cell in cells_of(lib, root):
        if cell in hand or cell.startswith(FLOW_PLACED) or cell in NO_PIN_ACCESS:
            continue
        m = model_of(lib, cell, root)
        gen.lines.append(f"  // {lib}__{cell}: {kind(m.inputs, m.outputs)}")
        instance(gen, cell, m.inputs, m.outputs)
    n = max(len(gen.outs), 1)
    body = "\n".join(gen.lines) if gen.lines else "  // every cell is placed by the hand part"
    if not gen.outs:
        body += "\n  assign o[0] = 1'b0;"
    return (text.replace("@OUTPUTS@", f"output [{n - 1}:0] o      // generated instances' outputs")
            .replace("@GENERATED@", body))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift allcells")
    ap.add_argument("--lib", default="urow333")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        v = generate(a.lib)
    except Exception as e:     # noqa: BLE001 - report and fail
        print(f"FAIL allcells: {e}", file=sys.stderr)
        return 1
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(v)
    else:
        sys.stdout.write(v)
    return 0


if __name__ == "__main__":
    sys.exit(main())
