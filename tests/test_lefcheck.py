"""Every committed LEF matches its cell's layout: pins on the drawn shapes and on
the net of their name; a pin moved off its shape or onto another net fails."""
import re

import pytest

from urowlift import ROOT
from urowlift.lefcheck import check, check_nets, net_shapes
from urowlift.signoff import cell, cells_of

CASES = [(l, c) for l in ("urow272", "urow333") for c in cells_of(l)]


def _gds(lib, name):
    return ROOT / "build" / lib / "gds" / f"{lib}__{name}.gds"


@pytest.mark.parametrize("lib,name", CASES)
def test_lef_pins_lie_on_the_layout(lib, name):
    c = cell(lib, name)
    assert c.mag.exists(), "run make signoff first"
    assert check(ROOT / "lib" / lib / f"{c.full}.lef", c.mag) == []


@pytest.mark.parametrize("lib,name", CASES)
def test_lef_pins_lie_on_their_nets(lib, name):
    g = _gds(lib, name)
    assert g.is_file(), "run make signoff first"
    assert check_nets(ROOT / "lib" / lib / f"{lib}__{name}.lef", g, f"{lib}__{name}") == []


def test_nets_are_named_by_the_labels():
    nets = net_shapes(_gds("urow333", "inv_1"))
    assert set(nets) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert not nets["A"]["li1"].is_empty() and not nets["Y"]["li1"].is_empty()
    assert (nets["A"]["li1"] & nets["Y"]["li1"]).is_empty()
    # the tap joins each rail to its well: one net each, both names
    assert set(net_shapes(_gds("urow333", "tap_1"))) == {"VPB,VPWR", "VGND,VNB"}


@pytest.mark.damage("LEF pin moved off its shape (inv_1 A)", "LEF-on-layout check")
def test_pin_moved_off_its_shape_is_caught(tmp_path):
    c = cell("urow333", "inv_1")
    text = (ROOT / "lib" / "urow333" / "urow333__inv_1.lef").read_text()
    head, pin = text.split("PIN A", 1)
    # move the first rectangle of pin A half a micron up
    m = re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin)
    x1, y1, x2, y2 = map(float, m.groups())
    moved = f"RECT {x1:.3f} {y1 + 0.5:.3f} {x2:.3f} {y2 + 0.5:.3f} ;"
    bad = tmp_path / "urow333__inv_1.lef"
    bad.write_text(head + "PIN A" + pin.replace(m.group(0), moved, 1))
    errs = check(bad, c.mag)
    assert errs and "A li1 rect" in errs[0]


@pytest.mark.damage("LEF pin A moved onto Y's shape (inv_1)", "LEF pin-on-its-net check")
def test_pin_moved_onto_another_net_is_caught(tmp_path):
    c = cell("urow333", "inv_1")
    text = (ROOT / "lib" / "urow333" / "urow333__inv_1.lef").read_text()
    y_rect = re.search(r"RECT [\d. ]+ ;", text.split("PIN Y", 1)[1]).group(0)
    head, pin = text.split("PIN A", 1)
    a_rect = re.search(r"RECT [\d. ]+ ;", pin).group(0)
    bad = tmp_path / "urow333__inv_1.lef"
    bad.write_text(head + "PIN A" + pin.replace(a_rect, y_rect, 1))
    # the shape is drawn li1, so the geometric check alone passes it ...
    assert check(bad, c.mag) == []
    # ... the net check does not
    errs = check_nets(bad, _gds("urow333", "inv_1"), "urow333__inv_1")
    assert len(errs) == 1 and "pin A li1 rect" in errs[0] and "lies on net Y" in errs[0]


# ---------------------------------------------------------------- pins on the routing grid
from urowlift.lefcheck import _on_track, grid_errors, read_tracks  # noqa: E402

TRACKS = ROOT / "lib" / "urow333" / "urow333_tracks.tcl"


def test_track_arithmetic():
    # 0.17 li1 wire on x = 0.24 + k 0.48: needs [x - 0.085, x + 0.085] inside the rect
    assert _on_track(0.155, 0.325, 0.24, 0.48, 0.17)
    assert not _on_track(0.156, 0.325, 0.24, 0.48, 0.17)
    assert _on_track(9.275, 9.445, 0.24, 0.48, 0.17)
    assert not _on_track(9.125, 9.295, 0.24, 0.48, 0.17)
    assert read_tracks(TRACKS)["met1"] == (0.24, 0.48, 0.185, 0.37)


@pytest.mark.parametrize("name", cells_of("urow333"))
def test_urow333_pin_grid_is_checked_and_listed(name):
    """Every urow333 cell's pins are checked against the grid; a pin off it is a row of
    the unmet table (pins-on-grid/urow333/<cell>, make unmet), never silently passed."""
    from urowlift import unmet
    lef = ROOT / "lib" / "urow333" / f"urow333__{name}.lef"
    errs = grid_errors(lef, read_tracks(TRACKS))
    rows = [r for r in unmet.expand(unmet.load()) if r.target == f"pins-on-grid/urow333/{name}"]
    assert len(rows) == 1 and rows[0].bound == 0 and rows[0].sense == "max"
    assert unmet.m_pin_grid("urow333", name)["ours"] == len(errs)


def test_inv_1_pins_are_on_the_grid():
    assert grid_errors(ROOT / "lib" / "urow333" / "urow333__inv_1.lef", read_tracks(TRACKS)) == []


@pytest.mark.damage("LEF pin A moved 0.1 um off the li1 track (inv_1)", "pins-on-grid check")
def test_pin_off_the_grid_is_caught(tmp_path):
    text = (ROOT / "lib" / "urow333" / "urow333__inv_1.lef").read_text()
    head, pin = text.split("PIN A", 1)
    m = re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin)
    x1, y1, x2, y2 = map(float, m.groups())
    bad = tmp_path / "urow333__inv_1.lef"
    bad.write_text(head + "PIN A" + pin.replace(m.group(0), f"RECT {x1 + 0.1:.3f} {y1:.3f} {x2 - 0.2:.3f} {y2:.3f} ;", 1))
    errs = grid_errors(bad, read_tracks(TRACKS))
    assert len(errs) == 1 and "pin A li1" in errs[0]


@pytest.mark.damage("met1 pin moved off the met1 track (dlxtn_1 Q)", "pins-on-grid check")
def test_met1_pin_off_the_grid_is_caught(tmp_path):
    text = (ROOT / "lib" / "urow333" / "urow333__dlxtn_1.lef").read_text()
    assert grid_errors(ROOT / "lib" / "urow333" / "urow333__dlxtn_1.lef", read_tracks(TRACKS)) == []
    head, pin = text.split("PIN Q", 1)
    body, tail = pin.split("END Q", 1)
    met1 = body.split("LAYER met1 ;", 1)
    moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                   lambda m: f"RECT {m.group(1)} {float(m.group(2)) + 0.2:.3f} {m.group(3)} "
                             f"{float(m.group(2)) + 0.3:.3f} ;", met1[1])
    bad = tmp_path / "urow333__dlxtn_1.lef"
    bad.write_text(head + "PIN Q" + met1[0] + "LAYER met1 ;" + moved + "END Q" + tail)
    errs = grid_errors(bad, read_tracks(TRACKS))
    assert len(errs) == 1 and "pin Q met1" in errs[0]
