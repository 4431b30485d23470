"""The kit's model library cut down to the devices our cells use.

`.lib sky130.lib.spice <corner>` parses every device of the kit (about 4-6 s
per circuit).  The characteriser loads many small circuits per corner, so it
writes, once per corner, a file with the same corner section's parameters and
the kit's own .subckt text of just the devices the netlists name (nothing is
edited).  tests/test_liberty.py checks that it simulates exactly like the full
library at every corner.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

DEVICES = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
# the .include lines of a corner section that the devices above need
KEEP = ("parameters_fet_", "parameters_res_", "parameters_cap_", "models_global")


def combined() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def devices_of(netlists: list[Path]) -> set[str]:
    names = set()
    for p in netlists:
        names |= set(re.findall(r"\b(sky130_fd_pr__\w+)", p.read_text()))
    return names


def write(section: str, dst: Path) -> Path:
    """The corner section `section` (tt, ss, ff, ...) cut down to DEVICES, as dst."""
    root = combined()
    lib = (root / "sky130.lib.spice").read_text()
    m = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", lib, re.S | re.M)
    if not m:
        raise ValueError(f"no .lib {section} in {root / 'sky130.lib.spice'}")
    out = [f"* {root / 'sky130.lib.spice'} section {section}, cut to {', '.join(DEVICES)}"]
    fets = None
    for line in m.group(1).splitlines():
        if line.startswith(".param"):
            out.append(line)
        elif line.startswith(".include"):
            inc = line.split()[1]
            if any(k in inc for k in KEEP):
                out.append(f".include {root / inc}")
            elif inc.endswith("models_fet.spice"):
                fets = (root / inc).read_text()
    if fets is None:
        raise ValueError(f"section {section}: no models_fet.spice")
    for d in DEVICES:
        b = re.search(rf"^\.subckt\s+{d}\s.*?^\.ends\s+{d}\b[^\n]*\n", fets, re.S | re.M)
        if not b:
            raise ValueError(f"{d} not in models_fet.spice")
        out.append(b.group(0).rstrip("\n"))
    dst.write_text("\n".join(out) + "\n")
    return dst


def lib_line(section: str, work: Path, netlists: list[Path]) -> str:
    """The line that loads the models: the cut file when the netlists use only DEVICES,
    the kit's full library otherwise."""
    if devices_of(netlists) <= set(DEVICES):
        return f".include {write(section, work / f'models_{section}.spice')}"
    return f".lib {combined() / 'sky130.lib.spice'} {section}"
