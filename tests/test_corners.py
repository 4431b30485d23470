"""The corner list (char/corners.yaml, urowlift.corners) is the one source: the
characteriser and the datasheets use it, and every corner of it has a committed
Liberty per library whose operating conditions are the listed ones."""
import re

import pytest

from urowlift import ROOT, characterize, corners, datasheet

LIBS = ["urow272", "urow333"]


def _conditions(path):
    head = path.read_text()[:4000]
    get = lambda k: float(re.search(rf"^\s*{k} : ([-\d.]+);", head, re.M).group(1))
    return get("nom_voltage"), get("nom_temperature")


def _mismatches(table):
    bad = []
    for name, c in table.items():
        for lib in LIBS:
            p = corners.liberty_path(lib, name)
            if not p.exists():
                bad.append(f"{p.name}: missing (make lib)")
                continue
            if _conditions(p) != (c.vdd, c.temp):
                bad.append(f"{p.name}: {_conditions(p)} against {(c.vdd, c.temp)}")
    return bad


def test_the_tools_read_the_one_list():
    assert characterize.CORNERS is corners.CORNERS
    assert datasheet.CORNERS is corners.CORNERS
    assert list(corners.CORNERS)[0] == corners.TYPICAL
    assert {"tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_100C_1v80", "ss_n40C_1v60"} <= set(corners.CORNERS)


def test_every_corner_has_its_liberty_with_its_conditions():
    assert _mismatches(corners.CORNERS) == []


@pytest.mark.damage("a corner's supply changed in the list", "corner list against the committed Liberty")
def test_a_changed_corner_is_caught(tmp_path):
    text = (ROOT / "char" / "corners.yaml").read_text().replace("vdd: 1.60, temp: -40", "vdd: 1.62, temp: -40")
    (tmp_path / "c.yaml").write_text(text)
    table, _ = corners.load(tmp_path / "c.yaml")
    assert len(_mismatches(table)) == 2
