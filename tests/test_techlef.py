"""The rows as a router sees them: SITE and tracks, from the rule table."""
import subprocess

import pytest

from urowlift import ROOT
from urowlift.rules import load_rules
from urowlift.techlef import site_lef, tracks_tcl


@pytest.mark.parametrize("lib", ["urow272", "urow333"])
def test_committed_site_and_tracks_equal_regenerated(lib):
    t = load_rules().templates[lib]
    assert (ROOT / "lib" / lib / f"{lib}_site.lef").read_text() == site_lef(t)
    assert (ROOT / "lib" / lib / f"{lib}_tracks.tcl").read_text() == tracks_tcl(t)


def test_urow333_site_and_tracks():
    t = load_rules().templates["urow333"]
    assert "SITE urow333_site" in site_lef(t) and "SIZE 0.480 BY 3.330" in site_lef(t)
    assert t.met1_tracks == 9 and "-y_pitch 0.370" in tracks_tcl(t)


@pytest.mark.parametrize("lib", ["urow272", "urow333"])
def test_openroad_reads_site_and_cells(lib, tmp_path):
    """OpenROAD reads the site and every cell LEF of the library, and each
    cell is a whole number of sites on its own site."""
    import os
    tlef = os.environ.get("FLOW_HOME", "/opt/orfs/flow") + "/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
    cells = sorted((ROOT / "lib" / lib).glob(f"{lib}__*.lef"))
    script = tmp_path / "read.tcl"
    script.write_text("\n".join(
        [f"read_lef {tlef}", f"read_lef {ROOT / 'lib' / lib / (lib + '_site.lef')}"]
        + [f"read_lef {c}" for c in cells]
        + ["foreach l [[ord::get_db] getLibs] { foreach m [$l getMasters] {",
           "  puts \"CELL [$m getName] [[$m getSite] getName] [$m getWidth] [[$m getSite] getWidth]\" } }",
           "exit"]) + "\n")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    rows = [l.split() for l in r.stdout.splitlines() if l.startswith("CELL ")]
    ours = [x for x in rows if x[1].startswith(lib + "__")]
    assert len(ours) == len(cells), r.stdout + r.stderr
    for _, name, site, w, sw in ours:
        assert site == f"{lib}_site", name
        assert int(w) % int(sw) == 0, f"{name} is {w} wide, not a whole number of {sw} sites"
