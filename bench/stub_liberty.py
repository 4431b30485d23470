"""Routing aid (not a test, never committed output): a stub Liberty for the
urow333 cells that lib/urow333 does not describe yet, so that a block can be
synthesised, placed, routed and signed off (DRC, LVS) before `make lib` has
characterised new cells.  Functions come from each cell's Verilog model
(truth table -> sum of products; flip-flops as an ff group), areas from its
LEF; every delay is a made-up scalar, so the block's timing means nothing:
block.py reports no timing while UROW_BLOCK_EXTRA_LIBS is set.

    .venv/bin/python bench/stub_liberty.py            # -> build/stub/urow333_stub.lib
    UROW_BLOCK_EXTRA_LIBS=$PWD/build/stub/urow333_stub.lib .venv/bin/python -m urowlift.block run gcd
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from urowlift import ROOT
from urowlift.allcells import kind, model_of
from urowlift.block import liberty_cells
from urowlift.signoff import cells_of
from urowlift.sim import model_outputs

LIB = "urow333"
OUT = ROOT / "build/stub" / f"{LIB}_stub.lib"
PG = """    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; physical_connection : device_layer; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; physical_connection : device_layer; }
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
"""


def arc(rel: str, sense: str = "non_unate", ttype: str | None = None) -> str:
    t = f"        timing_type : {ttype};\n" if ttype else ""
    return (f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_sense : {sense};\n{t}"
            "        cell_rise (scalar) { values (\"0.1\"); }\n        cell_fall (scalar) { values (\"0.1\"); }\n"
            "        rise_transition (scalar) { values (\"0.1\"); }\n        fall_transition (scalar) { values (\"0.1\"); }\n"
            "      }\n")


def check(rel: str, ttype: str) -> str:
    return (f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_type : {ttype};\n"
            "        rise_constraint (scalar) { values (\"0.05\"); }\n"
            "        fall_constraint (scalar) { values (\"0.05\"); }\n      }\n")


def area(cell: str) -> float:
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", (ROOT / "lib" / LIB / f"{LIB}__{cell}.lef").read_text())
    return round(float(m.group(1)) * float(m.group(2)), 4)


def sop(inputs, rows, out) -> str:
    terms = []
    for v, r in enumerate(rows):
        if r[out]:
            terms.append("(" + "&".join(p if (v >> i) & 1 else f"!{p}" for i, p in enumerate(inputs)) + ")")
    if not terms:
        return "0"
    if len(terms) == 1 << len(inputs):
        return "1"
    return "|".join(terms)


def cell_text(cell: str, work: Path) -> str:
    m = model_of(LIB, cell)
    k = kind(m.inputs, m.outputs)
    head = f"  cell (\"{LIB}__{cell}\") {{\n    area : {area(cell)};\n" + PG
    pins = []
    if k == "comb" or k == "diode":
        rows = model_outputs(m, list(range(1 << len(m.inputs))), work) if m.outputs else []
        for p in m.inputs:
            pins.append(f"    pin (\"{p}\") {{\n      direction : input;\n      capacitance : 0.002;\n    }}\n")
        for o in m.outputs:
            arcs = "".join(arc(p) for p in m.inputs)
            pins.append(f"    pin (\"{o}\") {{\n      direction : output;\n      function : \"{sop(m.inputs, rows, o)}\";\n{arcs}    }}\n")
    elif k == "flop":
        clk = "CLK" if "CLK" in m.inputs else "CLK_N"
        on = clk if clk == "CLK" else f"!{clk}"
        ff = f"    ff (\"IQ\", \"IQN\") {{\n      clocked_on : \"{on}\";\n      next_state : \"D\";\n"
        if "RESET_B" in m.inputs:
            ff += "      clear : \"!RESET_B\";\n"
        if "SET_B" in m.inputs:
            ff += "      preset : \"!SET_B\";\n"
        pins.append(ff + "    }\n")
        edge = "rising_edge" if clk == "CLK" else "falling_edge"
        for p in m.inputs:
            body = "      clock : true;\n" if p == clk else \
                check(clk, "setup_rising") + check(clk, "hold_rising") if p == "D" else ""
            pins.append(f"    pin (\"{p}\") {{\n      direction : input;\n      capacitance : 0.002;\n{body}    }}\n")
        for o in m.outputs:
            f = "IQN" if o.endswith("_N") else "IQ"
            arcs = arc(clk, "non_unate", edge)
            if "RESET_B" in m.inputs:
                arcs += arc("RESET_B", "positive_unate" if f == "IQ" else "negative_unate", "clear")
            if "SET_B" in m.inputs:
                arcs += arc("SET_B", "negative_unate" if f == "IQ" else "positive_unate", "preset")
            pins.append(f"    pin (\"{o}\") {{\n      direction : output;\n      function : \"{f}\";\n{arcs}    }}\n")
    elif k == "phys":
        pass
    else:
        raise SystemExit(f"{cell}: a {k} cell needs the real Liberty (make lib)")
    return head + "".join(pins) + "  }\n"


def main() -> int:
    have = liberty_cells(ROOT / "lib" / LIB / f"{LIB}__tt_025C_1v80.lib")
    new = [c for c in cells_of(LIB) if f"{LIB}__{c}" not in have]
    work = ROOT / "build/stub/work"
    out = [f"library (\"{LIB}_stub\") {{\n  technology (cmos);\n  delay_model : table_lookup;\n"
           "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
           "  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n"
           "  capacitive_load_unit (1, pf);\n  nom_process : 1.0;\n  nom_temperature : 25;\n  nom_voltage : 1.8;\n"
           "  voltage_map (VPWR, 1.8);\n  voltage_map (VPB, 1.8);\n  voltage_map (VGND, 0);\n  voltage_map (VNB, 0);\n"
           "  default_max_transition : 1.5;\n"]
    for c in new:
        w = work / c
        w.mkdir(parents=True, exist_ok=True)
        out.append(cell_text(c, w))
    out.append("}\n")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("".join(out))
    print(f"{OUT}: {len(new)} cells: {' '.join(new)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
