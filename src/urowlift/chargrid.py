"""What the characterisers share: the NLDM grid, the transient timing of the
delay runs, the cell record and the Liberty text helpers."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# input transitions (20-80 %, ns) and output loads (pF) for a drive-1 cell;
# loads scale with the drive strength in the cell's name
SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS_X1 = [0.0005, 0.0013, 0.0034, 0.0088, 0.0227, 0.0586, 0.1512]
T_RISE = 1e-9         # the first measured edge starts here
EDGE_WINDOW = 8e-9    # each measured edge gets this long to settle (a latch at ss into 150 fF)
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Steps:
    """Time-step control of every transient of the characterisation.

    ngspice picks each step from the local truncation error (LTE) of every charge,
    tolerated up to trtol x max(reltol x |q|, chgtol).  Its default chgtol (1e-14 C)
    is more than a small node's whole swing (0.5 fF x 1.8 V = 9e-16 C), so the LTE
    never limited a step on our outputs: the steps came from tmax alone and a fast
    edge fell into one or two of them.  With chgtol 1e-17 C the error control puts
    fine steps wherever a node moves, at every load, and large ones (up to tmax) in
    quiet time.  trtol (default 7) sets how fine: the delay grid uses trtol_delay per
    load index (slow edges into the large loads need the finer steps: a 20-80 % point
    is found by linear interpolation between steps), the bisections trtol_cons.
    Accuracy against 1.9 ps steps: docs/characterization.md, tests/test_char_accuracy.py."""
    tmax: float                  # largest step (s)
    tstep: float                 # sets the first step (tstep / 100)
    options: str = "klu chgtol=1e-17"                 # KLU: faster than Sparse 1.3 here
    trtol_delay: tuple = (1, 1, 1, 1, 1, 0.5, 0.25)   # per load index
    trtol_cons: float = 2
    chgtol_delay: float | None = None    # the delay grid's chgtol (None: the options' one)

    def tran(self, tend: float) -> str:
        return f"tran {self.tstep:.6g} {tend:.6g} 0 {self.tmax:.6g}"

    def option_line(self) -> str:
        return f".options {self.options} trtol={self.trtol_cons:g}"

    def delay_option(self, li: int) -> str:
        """The control line that sets the delay grid's trtol before a point at load li."""
        if self.chgtol_delay is None:
            return f"option trtol={self.trtol_delay[li]:g}"
        return f"option trtol={self.trtol_delay[li]:g} chgtol={self.chgtol_delay:g}"

    def cons_option(self) -> str:
        if self.chgtol_delay is None:
            return f"option trtol={self.trtol_cons:g}"
        m = re.search(r"chgtol=(\S+)", self.options)
        return f"option trtol={self.trtol_cons:g} chgtol={m.group(1) if m else '1e-14'}"


# what make lib uses (a 2 ps first step: 12 % faster than 0.05 ps).  The delay grid:
# chgtol 1e-16 with half the trtol of before (1e-17 and 1, 1, 1, 1, 1, 0.5, 0.25): 15 %
# fewer Newton iterations and closer to FINE (domino data arcs, 9 grid points:
# delay 0.19 %, transition 1.19 % against 0.19 % and 1.95 %; docs/characterization.md)
FAST = Steps(1e-9, 2e-10, trtol_delay=(0.5, 0.5, 0.5, 0.5, 0.5, 0.25, 0.125), chgtol_delay=1e-16)
FINE = Steps(1.9e-12, 1e-12)         # the reference (1.9 ps, not 2: steps that add up to a
#                                      breakpoint time trip ngspice's "timestep too small")
COARSE = Steps(50e-12, 5e-12, "klu", (7,) * 7, 7)  # ngspice's tolerances, 50 ps steps: the old settings


@dataclass
class CellInfo:
    lib: str
    name: str
    kind: str                    # comb1 | comb | tie | phys | latch | gate | domino | skip
    ports: list[str]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    functions: dict[str, str] = field(default_factory=dict)
    area: float = 0.0
    drive: int = 1
    note: str = ""
    arcs: list = field(default_factory=list)      # comb: logic.Arc, one transient instance each
    ext: Path | None = None      # the extracted netlist (None: build/<lib>/ext/)

    @property
    def full(self) -> str:
        return f"{self.lib}__{self.name}"


def row(vals) -> str:
    return ", ".join(f"{v:.6f}" for v in vals)


def table(name: str, template: str, index1, index2, grid) -> list[str]:
    """An NLDM table; index2 None makes it one-dimensional (grid is then a list)."""
    out = [f"{name} (\"{template}\") {{", f"  index_1(\"{row(index1)}\");"]
    if index2 is None:
        out.append(f"  values(\"{row(grid)}\");")
    else:
        out += [f"  index_2(\"{row(index2)}\");",
                "  values(" + ", \\\n         ".join(f"\"{row(r)}\"" for r in grid) + ");"]
    return out + ["}"]


def indent(lines: list[str], n: int) -> list[str]:
    return [" " * n + l for l in lines]


def pg_pins() -> list[str]:
    return ["  pg_pin (\"VGND\") {", "    pg_type : primary_ground;", "    voltage_name : \"VGND\";",
            "    related_bias_pin : \"VNB\";", "  }",
            "  pg_pin (\"VNB\") {", "    pg_type : pwell;", "    voltage_name : \"VNB\";",
            "    physical_connection : device_layer;", "  }",
            "  pg_pin (\"VPB\") {", "    pg_type : nwell;", "    voltage_name : \"VPB\";",
            "    physical_connection : device_layer;", "  }",
            "  pg_pin (\"VPWR\") {", "    pg_type : primary_power;", "    voltage_name : \"VPWR\";",
            "    related_bias_pin : \"VPB\";", "  }"]
