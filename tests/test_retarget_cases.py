"""The retargeter on cells the library never drew (tests/cases/retarget/):
small static gates with awkward pins (poly-contact pads off the grid, an
output column at minimum li1 spacing to two pads, a met1 pin, split
diffusion, poly bridges).  Each is drawn in Magic from its Tcl, checked
clean on its own row, lifted, and the lifted cell must be no wider in
sites, have every pin on an x track, be clean in Magic full DRC and the
KLayout deck (between taps and in the array), match its schematic netlist
in LVS and pass the extracted simulation against its Verilog model.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from urowlift import ROOT, magfile
from urowlift.retarget import _pins, retarget_cell
from urowlift.rules import load_rules
from urowlift.signoff import MAGICRC, cell, step_drc, step_ext, step_klayout, step_lvs
from urowlift.sim import simulate

CASES = ROOT / "tests" / "cases" / "retarget"
NAMES = sorted(p.name for p in CASES.iterdir() if (p / f"{p.name}.tcl").exists())


def draw(name: str, root: Path) -> Path:
    """Draw a case into root/cells/urow272/<name>/ with its netlist and model
    where the retargeter looks for them."""
    d = root / "cells" / "urow272" / name
    d.mkdir(parents=True, exist_ok=True)
    row = root / "row_urow272.tcl"
    if not row.exists():
        row.write_text(subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "urowlift.rules", "--tcl",
                                       "urow272"], capture_output=True, text=True, check=True).stdout)
    env = dict(os.environ, ROW_TCL=str(row), CELL_TCL=str(CASES / name / f"{name}.tcl"), OUTDIR=str(d))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                    str(ROOT / "flow/magic/draw.tcl")], cwd=d, env=env, capture_output=True, check=True,
                   stdin=subprocess.DEVNULL)
    assert (d / f"urow272__{name}.mag").exists(), f"Magic did not draw {name}"
    shutil.copy(CASES / name / f"{name}.v", d / f"{name}.v")
    sch = root / "build" / "urow272" / "sch"
    sch.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name / f"{name}.spice", sch / f"urow272__{name}.spice")
    return d


def signoff(lib: str, name: str, src: Path, build: Path, tap) -> None:
    c = cell(lib, name, src=src, build=build)
    step_drc(c, tap)
    step_klayout(c)
    step_ext(c)
    step_lvs(c)
    r = simulate(c.full, "tt", c.out("ext", ".spice"), src / f"{name}.v", c.work / "sim", None)
    assert r.passed, r.report()


def pins_on_tracks(mag: magfile.Mag, site: int) -> list[str]:
    off = []
    for i in _pins(mag):
        lb = mag.labels[i]
        cx = (lb.rect[0] + lb.rect[2]) // 2
        if cx % site != site // 2:
            off.append(f"{lb.text} at x={cx * 0.005:.3f}")
    return off


@pytest.mark.parametrize("name", NAMES)
def test_awkward_case_lifts_clean_and_no_wider(name, tmp_path):
    root = tmp_path / "root"
    src = draw(name, root)
    # the case is clean on its own row first (else the test proves nothing)
    tap272 = cell("urow272", "tap_1")
    signoff("urow272", name, src, root / "build" / "urow272", tap272)
    t = load_rules()
    out = tmp_path / "urow333"
    retarget_cell("tap_1", "urow272", "urow333", t, out)
    res = retarget_cell(name, "urow272", "urow333", t, out, src_root=root)
    assert res.sites <= res.src_sites, f"{name} grew: {res.src_sites} -> {res.sites} sites ({res.notes})"
    lifted = out / "cells" / name
    m = magfile.read(lifted / f"urow333__{name}.mag")
    assert not pins_on_tracks(m, 96), f"pins off the 0.48 um tracks: {pins_on_tracks(m, 96)}"
    tap = cell("urow333", "tap_1", src=out / "cells" / "tap_1", build=out)
    signoff("urow333", name, lifted, out, tap)


def test_cases_have_the_awkward_features():
    """The cases hold what the issue asks for: a met1 pin, pins off the source
    grid, split diffusion (a row with two diffusion islands) and a poly bridge
    (one gate net crossing between two gate columns)."""
    feats = set()
    for n in NAMES:
        text = (CASES / n / f"{n}.tcl").read_text()
        for f in ("met1 pin", "off the 0.46 grid", "split", "poly bridge", "li.3"):
            if f in text:
                feats.add(f)
    assert feats == {"met1 pin", "off the 0.46 grid", "split", "poly bridge", "li.3"}, feats
