"""The OpenROAD platform for a urowlift library, built under build/ at run time.

    python -m urowlift.platform [--lib urow333]   # -> build/platform/<lib>/

Everything comes from the project's own files, except the process data read
from the kit and the flow at run time:
- tech LEF = the kit's technology LEF (process layers, vias, rules; read from
  $PDK_ROOT, never committed) with our SITE from lib/<lib>/<lib>_site.lef;
- tracks = lib/<lib>/<lib>_tracks.tcl (li1, met1, met2 from the rule table),
  met3..met5 at the tech LEF's own pitch;
- power grid, tap distance from rules/rows.yaml (flow/platform/*.in);
- cells = lib/<lib>/*.lef, lib/<lib>/<lib>__tt_025C_1v80.lib,
  build/<lib>/gds/*.gds; conb_1 ties, dlclkp_1 gates clocks;
- layer R/C (setRC.tcl) and the KLayout stream-out tech: the flow's sky130hd
  platform files (process data; sky130hd's .lyt because sky130hs's
  <lefdef> block streams to the wrong layers, see docs/block.md).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from . import ROOT
from .magfile import write_atomic
from .rules import load_rules
from .signoff import PDK, cells_of

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_TLEF = PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
HD_PLATFORM = FLOW_HOME / "platforms/sky130hd"
TEMPLATES = ROOT / "flow/platform"
TT_CORNER = "tt_025C_1v80"

# cells placed only by explicit instances: the resizer must not pick them
# ("dom": every domino gate, domor8_* and the AND-OR doma*)
HAND_PLACED = ("dom", "dlclkp_4", "sdlclkp_", "dlrtp_", "dlxbp_")
# Cells on which the router finds no access point for one pin (DRT-0073: xor2_1 X,
# xnor2_1 Y, a22oi_1 B1, o22ai_1 A2, since the compacting retargeter put the pin
# columns next to other nets' contacts, which the LEF's mcon OBS now names): kept out
# of synthesis and of the every-cell block until redrawn; each is a row of the unmet
# table (blocks/pin-access, measured from the routed every-cell block).
NO_PIN_ACCESS = ("xor2_1", "xnor2_1", "a22oi_1", "o22ai_1")
PHYSICAL = ("tap_", "fill_", "decap_")


PIN_LAYERS = (("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72))


class PlatformError(Exception):
    pass


def tech_lef(site_lef: Path, kit: Path = KIT_TLEF) -> str:
    """The kit's tech LEF with our SITE inserted before the first LAYER."""
    if not kit.exists():
        raise PlatformError(f"kit tech LEF {kit} not found (PDK_ROOT?)")
    text = kit.read_text()
    m = re.search(r"^SITE (\S+).*?^END \1\s*$", site_lef.read_text(), re.M | re.S)
    if not m:
        raise PlatformError(f"{site_lef}: no SITE")
    pos = re.search(r"^LAYER ", text, re.M)
    if not pos:
        raise PlatformError(f"{kit}: no LAYER")
    return (text[:pos.start()] + f"# {m.group(1)}: urowlift, from {site_lef.name}\n"
            + m.group(0) + "\n\n" + text[pos.start():])


def merged_lef(lefs: list[Path]) -> str:
    """One LEF of every cell (the flow reads a single SC_LEF)."""
    head = ("VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n"
            "  BUSBITCHARS \"[]\" ;\n")
    body = []
    for p in lefs:
        m = re.search(r"^MACRO (\S+).*?^END \1\s*$", p.read_text(), re.M | re.S)
        if not m:
            raise PlatformError(f"{p}: no MACRO")
        body.append(m.group(0))
    return head + "\n".join(body) + "\nEND LIBRARY\n"


def fill(template: Path, values: dict[str, str]) -> str:
    text = template.read_text()
    for k, v in values.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise PlatformError(f"{template.name}: unfilled {sorted(set(left))}")
    return text


def build(lib: str = "urow333", out: Path | None = None, root: Path = ROOT) -> Path:
    t = load_rules().templates[lib]
    out = out or root / "build/platform" / lib
    out.mkdir(parents=True, exist_ok=True)
    libdir = root / "lib" / lib
    cells = cells_of(lib, root)
    lefs = [libdir / f"{lib}__{c}.lef" for c in cells]
    gds = [root / "build" / lib / "gds" / f"{lib}__{c}.gds" for c in cells]
    liberty = libdir / f"{lib}__{TT_CORNER}.lib"
    missing = [p for p in lefs + gds + [liberty] if not p.exists()]
    if missing:
        raise PlatformError("missing (run make signoff first): "
                            + " ".join(str(p.relative_to(root)) for p in missing))
    # the router's antenna repair inserts the library's diode (its LEF says
    # CLASS CORE ANTENNACELL); without one, repair is off
    diodes = [c for c in cells if c.startswith("diode_")
              and re.search(r"^\s*CLASS\s+CORE\s+ANTENNACELL\s*;", (libdir / f"{lib}__{c}.lef").read_text(), re.M)]
    fills = [f"{lib}__{c}" for c in sorted(cells, key=lambda c: -int(c.rsplit("_", 1)[1]))
             if c.startswith(("fill_", "decap_"))]
    values = {
        "LIB": lib, "SITE": t.site_name,
        "SC_LEF": "$(PLATFORM_DIR)/" + f"{lib}_merged.lef",
        "LIB_FILES": str(liberty),
        "GDS_FILES": " ".join(map(str, gds)),
        "DONT_USE": " ".join(f"{lib}__{c}" for c in cells
                             if c.startswith(HAND_PLACED) or c in NO_PIN_ACCESS),
        "FILL_CELLS": " ".join(fills),
        "RCX_RULES": str(HD_PLATFORM / "rcx_patterns.rules"),
        "FILL_CONFIG": str(HD_PLATFORM / "fill.json"),
        "RAIL_WIDTH": f"{t.met1_rail_width:.3f}",
        "RAIL_PITCH": f"{2 * t.height:.3f}",
        "ROW_HEIGHT": f"{t.height:.3f}",
        "TAP_DISTANCE": f"{t.max_tap_distance:g}",
        "ABC_DRIVER": f"{lib}__{'buf_1' if 'buf_1' in cells else 'buf_2'}",
        "SKIP_ANTENNA": "0" if diodes else "1",
        "ANTENNA_NOTE": (f"on, with {lib}__{diodes[0]}" if diodes
                         else "off, the library has no antenna diode cell"),
    }
    write_atomic(out / f"{lib}.tlef", tech_lef(libdir / f"{lib}_site.lef"))
    write_atomic(out / f"{lib}_merged.lef", merged_lef(lefs))
    for name in ("config.mk", "pdn.tcl", "tapcell.tcl", "cells_latch.v", "cells_clkgate.v"):
        write_atomic(out / name, fill(TEMPLATES / f"{name}.in", values))
    for name in ("fastroute.tcl", "keep_instances.tcl", "release_instances.tcl"):
        shutil.copyfile(TEMPLATES / name, out / name)
    # layer R and C are process data: the flow's own sky130 values
    shutil.copyfile(HD_PLATFORM / "setRC.tcl", out / "setRC.tcl")
    tracks = (libdir / f"{lib}_tracks.tcl").read_text()
    write_atomic(out / "make_tracks.tcl", tracks + "# upper layers at the tech LEF's pitch\n"
                 + "".join(f"make_tracks {m}\n" for m in ("met3", "met4", "met5")))
    lyt = (HD_PLATFORM / "sky130hd.lyt").read_text().replace("sky130hd", lib)
    # a DEF pin is metal: stream it on the drawing layer too, not only as
    # .pin (the KLayout deck checks drawing; a pin on .pin alone leaves the
    # route stub that reaches it under m3.6 min area)
    extra = "".join(f";'+{m}.pin : {n}/20'" for m, n in PIN_LAYERS)
    lyt, k = re.subn(r"(<lefdef>.*?<layer-map>layer_map\(.*?)(\)</layer-map>)", rf"\g<1>{extra}\g<2>", lyt, flags=re.S)
    if k != 1:
        raise PlatformError("sky130hd.lyt: no layer_map to extend")
    write_atomic(out / f"{lib}.lyt", lyt)
    shutil.copyfile(HD_PLATFORM / "sky130hd.lyp", out / f"{lib}.lyp")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift platform")
    ap.add_argument("--lib", default="urow333")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        out = build(a.lib, a.out)
    except PlatformError as e:
        print(f"FAIL platform: {e}", file=sys.stderr)
        return 1
    print(f"ok   platform {a.lib} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
