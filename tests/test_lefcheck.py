"""Every committed LEF matches its cell's layout; a pin moved off its shape fails."""
import pytest

from urowlift import ROOT
from urowlift.lefcheck import check
from urowlift.signoff import cell, cells_of

CASES = [(l, c) for l in ("urow272", "urow333") for c in cells_of(l)]


@pytest.mark.parametrize("lib,name", CASES)
def test_lef_pins_lie_on_the_layout(lib, name):
    c = cell(lib, name)
    assert c.mag.exists(), "run make signoff first"
    assert check(ROOT / "lib" / lib / f"{c.full}.lef", c.mag) == []


@pytest.mark.damage("LEF pin moved off its shape (inv_1 A)", "LEF-on-layout check")
def test_pin_moved_off_its_shape_is_caught(tmp_path):
    c = cell("urow333", "inv_1")
    text = (ROOT / "lib" / "urow333" / "urow333__inv_1.lef").read_text()
    head, pin = text.split("PIN A", 1)
    import re
    # move the first rectangle of pin A half a micron up
    m = re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin)
    x1, y1, x2, y2 = map(float, m.groups())
    moved = f"RECT {x1:.3f} {y1 + 0.5:.3f} {x2:.3f} {y2 + 0.5:.3f} ;"
    bad = tmp_path / "urow333__inv_1.lef"
    bad.write_text(head + "PIN A" + pin.replace(m.group(0), moved, 1))
    errs = check(bad, c.mag)
    assert errs and "A li1 rect" in errs[0]
