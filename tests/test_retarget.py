"""urowlift retarget: the planted rule fault, bad inputs, and the policy."""
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from urowlift import ROOT, magfile
from urowlift.retarget import (RetargetError, retarget_cell, retarget_netlist, scale_width,
                               width_ratio)
from urowlift.rules import DEFAULT_YAML, RuleError, load_rules
from urowlift.signoff import SignoffError, cell, step_drc, step_klayout

SRC_SCH = ROOT / "build" / "urow272" / "sch"


def _table_with(tmp_path, **changes):
    data = yaml.safe_load(DEFAULT_YAML.read_text())
    for path, value in changes.items():
        node = data
        keys = path.split("/")
        for k in keys[:-1]:
            node = node[k]
        if value is None:
            del node[keys[-1]]
        else:
            node[keys[-1]] = value
    p = tmp_path / "rows.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


@pytest.fixture(scope="module")
def need_source_sch():
    if not (SRC_SCH / "urow272__inv_1.spice").exists():
        pytest.fail("run make signoff first (the retargeter reads the urow272 schematic netlists)")


@pytest.mark.damage("rule table licon.5c loosened", "rule-table check against the kit tech")
def test_loosened_spacing_is_refused_by_the_rule_check(tmp_path):
    # licon.5c: diffusion beyond a contact; the retargeter packs to it in x
    with pytest.raises(RuleError, match=r"licon\.5c"):
        load_rules(_table_with(tmp_path, **{"rules/licon.5c": 0.03}))


@pytest.mark.damage("rule table licon.5c loosened, retargeter run with the check bypassed", "Magic DRC full")
def test_loosened_spacing_with_the_check_bypassed_is_caught_by_drc(tmp_path, need_source_sch):
    bad = load_rules(_table_with(tmp_path, **{"rules/licon.5c": 0.03}), _unchecked=True)
    good = load_rules()
    out = tmp_path / "urow333"
    retarget_cell("inv_1", "urow272", "urow333", bad, out)
    retarget_cell("tap_1", "urow272", "urow333", good, out)
    c = cell("urow333", "inv_1", src=out / "cells" / "inv_1", build=out)
    tap = cell("urow333", "tap_1", src=out / "cells" / "tap_1", build=out)
    with pytest.raises(SignoffError, match=r"licon\.5"):
        step_drc(c, tap)


def test_honest_table_gives_a_clean_cell(tmp_path, need_source_sch):
    out = tmp_path / "urow333"
    table = load_rules()
    for n in ("inv_1", "tap_1"):
        retarget_cell(n, "urow272", "urow333", table, out)
    c = cell("urow333", "inv_1", src=out / "cells" / "inv_1", build=out)
    step_drc(c, cell("urow333", "tap_1", src=out / "cells" / "tap_1", build=out))
    step_klayout(c)


def _src_copy(tmp_path, edit):
    """A copy of urow272 inv_1 (with its model and schematic netlist) with its .mag edited."""
    root = tmp_path / "root"
    d = root / "cells" / "urow272" / "inv_1"
    d.mkdir(parents=True)
    src = ROOT / "cells" / "urow272" / "inv_1"
    (d / "inv_1.v").write_text((src / "inv_1.v").read_text())
    (d / "urow272__inv_1.mag").write_text(edit((src / "urow272__inv_1.mag").read_text()))
    sch = root / "build" / "urow272" / "sch"
    sch.mkdir(parents=True)
    (sch / "urow272__inv_1.spice").write_text((SRC_SCH / "urow272__inv_1.spice").read_text())
    return root


def _run(root, out, table=None):
    return retarget_cell("inv_1", "urow272", "urow333", table or load_rules(), out, src_root=root)


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace("<< nwell >>", "<< nwell >>\nrect 1 2 three 4"), r"urow272__inv_1.mag:\d+: not an integer"),
    (lambda t: t.replace("<< nwell >>", "<< frobnium >>"), r"urow272__inv_1.mag:\d+: unknown layer 'frobnium'"),
    (lambda t: t.replace("<< nwell >>", "<< nwell >>\nwiggle 1 2"), r"urow272__inv_1.mag:\d+: not understood"),
    (lambda t: "magik\n" + t, r"not a Magic file"),
])
def test_bad_mag_names_file_line_and_writes_nothing(tmp_path, need_source_sch, edit, message):
    root = _src_copy(tmp_path, edit)
    out = tmp_path / "out"
    with pytest.raises(magfile.MagError, match=message):
        _run(root, out)
    assert not out.exists() or not any(p.is_file() for p in out.rglob("*"))


def test_missing_rule_value_names_the_rule(tmp_path, need_source_sch):
    table = load_rules()
    del table.rules["li.3"]
    with pytest.raises(RetargetError, match=r"urow272__inv_1: the rule table has no value for li\.3"):
        _run(_src_copy(tmp_path, lambda t: t), tmp_path / "out", table)
    assert not (tmp_path / "out").exists()


def test_cell_that_cannot_fit_is_reported_with_its_constraints(tmp_path, need_source_sch):
    # a device pushed up out of the N row of the source template
    root = _src_copy(tmp_path, lambda t: t)
    text = (root / "cells/urow272/inv_1/urow272__inv_1.mag").read_text()
    lines = text.splitlines()
    i = lines.index("<< nmoslvt >>") + 1
    x1, y1, x2, y2 = map(int, lines[i].split()[1:])
    lines[i] = f"rect {x1} {y1} {x2} {y2 + 40}"
    (root / "cells/urow272/inv_1/urow272__inv_1.mag").write_text("\n".join(lines) + "\n")
    with pytest.raises(RetargetError, match=r"urow272__inv_1: nfet at .* outside the N row"):
        _run(root, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_rows_that_cannot_hold_the_cell_are_a_positive_cycle(tmp_path, need_source_sch):
    # a target whose P row starts just above the N row: the poly contact
    # between them cannot keep licon.14 / licon.9 to both
    t = load_rules()
    t.templates["urow333"] = dataclasses.replace(t.templates["urow333"], pdiff_bottom_min=1.30)
    with pytest.raises(RetargetError, match=r"urow272__inv_1: cannot fit along y: positive cycle"):
        _run(_src_copy(tmp_path, lambda t: t), tmp_path / "out", t)
    assert not (tmp_path / "out").exists()


def grown(src_lib: str, dst_lib: str, root=ROOT) -> list[str]:
    """Cells whose lifted version has more sites than the source."""
    from urowlift.roundtrip import sites_of
    from urowlift.signoff import cells_of
    out = []
    for n in cells_of(src_lib, root):
        a, b = sites_of(src_lib, n, root), sites_of(dst_lib, n, root)
        assert b is not None, f"{dst_lib}__{n} not built: run make signoff first"
        if b > a:
            out.append(f"{n}: {a} -> {b} sites")
    return out


def test_cells_that_grow_are_rows_of_the_unmet_list():
    """Issue 17: no cell may need more sites than its source.  A cell that
    does is a row of `make unmet` (rules/targets.yaml no-growth/urow333/*):
    the list's measurement agrees with the sites of the built cells."""
    from urowlift.signoff import cells_of
    from urowlift.unmet import m_sites_growth
    ids = (ROOT / "rules" / "targets.yaml").read_text()
    assert "id: no-growth/{lib}/{cell}" in ids
    listed = sorted(n for n in cells_of("urow333") if m_sites_growth("urow333", n)["ours"] > 0)
    assert listed == sorted(g.split(":")[0] for g in grown("urow272", "urow333"))


def test_a_cell_that_needs_more_sites_is_reported_as_grown(tmp_path, need_source_sch):
    """Planted fault for the check above: a target site of 0.12 um cannot
    hold inv_1 in its 4 source sites; the result says it grew."""
    t = load_rules()
    t.templates["urow333"] = dataclasses.replace(t.templates["urow333"], site_width=0.12)
    res = _run(_src_copy(tmp_path, lambda t: t), tmp_path / "out", t)
    assert res.sites > res.src_sites and any("GROWS" in n for n in res.notes)


def test_shapes_outside_the_cell_are_refused(tmp_path, need_source_sch):
    def cut(text):
        return text.replace("string FIXED_BBOX 0 0 368 544", "string FIXED_BBOX 0 0 184 544")
    with pytest.raises(RetargetError, match=r"outside the cell"):
        _run(_src_copy(tmp_path, cut), tmp_path / "out")


def test_every_pin_sits_on_an_x_track():
    """Signal and clock pins, li1 and met1, centred on 0.24 + k 0.48."""
    from urowlift.retarget import _pins
    from urowlift.signoff import cell, cells_of
    off = []
    for n in cells_of("urow333"):
        m = magfile.read(cell("urow333", n).mag)
        for i in _pins(m):
            cx = (m.labels[i].rect[0] + m.labels[i].rect[2]) // 2
            if cx % 96 != 48:
                off.append(f"{n}.{m.labels[i].text}")
    assert off == []


def test_cli_exits_nonzero_on_a_bad_cell(tmp_path):
    r = subprocess.run([sys.executable, "-m", "urowlift.retarget", "no_such_cell",
                        "--out", str(tmp_path / "o")], capture_output=True, text=True)
    assert r.returncode != 0
    assert "no_such_cell" in r.stderr


def test_schematic_and_layout_follow_one_width_policy(need_source_sch):
    """The urow333 netlist is made from the urow272 schematic; every W in it
    is the policy's W, and LVS (make signoff) compares the layout with it."""
    t = load_rules()
    src, dst = t.templates["urow272"], t.templates["urow333"]
    text = retarget_netlist(SRC_SCH / "urow272__buf_2.spice", "urow272__buf_2", "urow333__buf_2", src, dst)
    assert ".subckt urow333__buf_2 " in text
    rn, rp = width_ratio(src, dst, "n"), width_ratio(src, dst, "p")
    assert scale_width(130, rn) == 195 and scale_width(200, rp) == 250   # 0.65 -> 0.975, 1.0 -> 1.25
    assert "W=0.63" in text and "W=1.25 " in text and "W=1.95" in text and "W=2.5" in text


def test_spread_keeps_the_sites_the_tracks_and_the_rules(tmp_path, need_source_sch):
    """--spread gives back source spacing inside the same width: same sites,
    pins on tracks, clean in Magic full DRC and the KLayout deck."""
    from urowlift.retarget import _pins
    t = load_rules()
    out = tmp_path / "urow333"
    retarget_cell("tap_1", "urow272", "urow333", t, out)
    a = retarget_cell("dlxtp_1", "urow272", "urow333", t, tmp_path / "compact")
    b = retarget_cell("dlxtp_1", "urow272", "urow333", t, out, spread=True)
    assert b.sites == a.sites
    assert magfile.dumps(a.mag) != magfile.dumps(b.mag)
    for i in _pins(b.mag):
        r = b.mag.labels[i].rect
        assert (r[0] + r[2]) // 2 % 96 == 48
    c = cell("urow333", "dlxtp_1", src=out / "cells" / "dlxtp_1", build=out)
    step_drc(c, cell("urow333", "tap_1", src=out / "cells" / "tap_1", build=out))
    step_klayout(c)
