"""What the characterisers share: the NLDM grid, the transient timing of the
delay runs, the cell record and the Liberty text helpers."""
from __future__ import annotations

from dataclasses import dataclass, field

# input transitions (20-80 %, ns) and output loads (pF) for a drive-1 cell;
# loads scale with the drive strength in the cell's name
SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
LOADS_X1 = [0.0005, 0.0013, 0.0034, 0.0088, 0.0227, 0.0586, 0.1512]
T_RISE = 1e-9         # the first measured edge starts here
EDGE_WINDOW = 8e-9    # each measured edge gets this long to settle (a latch at ss into 150 fF)
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class CellInfo:
    lib: str
    name: str
    kind: str                    # comb1 | tie | phys | latch | gate | domino | skip
    ports: list[str]
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    functions: dict[str, str] = field(default_factory=dict)
    area: float = 0.0
    drive: int = 1
    note: str = ""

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
