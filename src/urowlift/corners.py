"""The characterisation corners, from char/corners.yaml (the one list).

    from urowlift.corners import CORNERS, TYPICAL, liberty_path
    for name, c in CORNERS.items():          # name: "tt_025C_1v80"; c.name: "tt" (model section)
        liberty_path("urow333", name)        # lib/urow333/urow333__tt_025C_1v80.lib
"""
from __future__ import annotations

from pathlib import Path

import yaml

from . import ROOT
from .sim import Corner

SOURCE = ROOT / "char" / "corners.yaml"
TYPICAL = "tt_025C_1v80"      # the corner of the timing Verilog and the main datasheet figures


def load(path: Path = SOURCE) -> tuple[dict[str, Corner], dict[str, float]]:
    data = yaml.safe_load(path.read_text())
    corners, process = {}, {}
    for name, d in data.items():
        corners[name] = Corner(d["section"], float(d["vdd"]), float(d["temp"]))
        process[name] = float(d.get("process", 1.0))
    return corners, process


CORNERS, PROCESS = load()


def liberty_path(lib: str, corner: str, root: Path = ROOT) -> Path:
    return root / "lib" / lib / f"{lib}__{corner}.lib"
