"""Planted faults: each damages a copy of a real cell and must be caught by
the named check.  (The loosened rule-table spacing is in test_rules.py.)"""
import shutil

import pytest

from urowlift.signoff import (SignoffError, cell, step_drc, step_ext, step_klayout,
                              step_klayout_batch, step_lvs, step_sch)
from urowlift.sim import simulate

LIB = "urow272"


@pytest.mark.damage("li1 spacing cut below li.3 (inv_1)", "Magic DRC full + KLayout deck")
def test_spacing_cut_below_rule_fails_both_drc_decks(edit):
    # li1 stub 0.135 from the output strip: li.3 needs 0.17
    c = edit(LIB, "inv_1", "box values 0.63um 1.075um 0.70um 1.245um\npaint locali")
    with pytest.raises(SignoffError, match=r"li\.3"):
        step_drc(c, cell(LIB, "tap_1"))
    with pytest.raises(SignoffError, match=r"li\.3"):
        step_klayout(c)


@pytest.mark.damage("li1 spacing cut below li.3 (inv_1) among clean cells", "KLayout deck, library batch")
def test_batched_klayout_gives_the_fault_to_its_cell(edit, tmp_path):
    # make's KLayout step runs the deck once over many cells: the damaged cell must
    # fail with its rule and the clean cells beside it must not
    bad = edit(LIB, "inv_1", "box values 0.63um 1.075um 0.70um 1.245um\npaint locali")
    with pytest.raises(SignoffError):
        step_drc(bad, cell(LIB, "tap_1"))          # writes the wrappers' GDS, then fails
    good = []
    for n in ("buf_2", "tap_1", "dlxtp_1"):      # copies: the real build is not written
        g = cell(LIB, n, build=tmp_path / "good" / LIB)
        shutil.copytree(cell(LIB, n).work, g.work)
        good.append(g)
    res = step_klayout_batch([good[0], bad, *good[1:]], tmp_path / "batch")
    assert res[bad.full] > 0
    assert "li.3" in bad.out("drc", ".klayout.txt").read_text()
    assert all(res[g.full] == 0 for g in good), res


def test_undamaged_copy_passes_both_drc_decks(edit):
    # the same harness on an untouched copy: the faults above are the cause
    c = edit(LIB, "inv_1", "")
    step_drc(c, cell(LIB, "tap_1"))
    step_klayout(c)


# buf_2: stage-2 gate contact at x 1.345..1.515; the track from stage 1's
# drain (x 0.87) to it crosses the diffusion break at x 1.05..1.20.
ONLY_CONTACT = ("box values 1.345um 1.075um 1.515um 1.245um\nerase polycont\n"
                "paint poly\npaint locali")
INNER_CUT = "box values 1.05um 1.075um 1.20um 1.245um\nerase locali"


def _lvs(c):
    step_sch(c)
    step_ext(c)
    return step_lvs(c)


def test_undamaged_buf_2_passes_lvs(edit):
    _lvs(edit(LIB, "buf_2", ""))


@pytest.mark.damage("only contact of a node removed (buf_2)", "netgen LVS")
def test_only_contact_of_a_node_removed_fails_lvs(edit):
    c = edit(LIB, "buf_2", ONLY_CONTACT)
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(c)


@pytest.mark.damage("inner node cut (buf_2)", "netgen LVS")
def test_inner_node_cut_fails_lvs(edit):
    c = edit(LIB, "buf_2", INNER_CUT)
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(c)


@pytest.mark.damage("inner node cut (buf_2)", "extracted simulation vs model")
def test_inner_node_cut_fails_simulation(edit, tmp_path):
    c = edit(LIB, "buf_2", INNER_CUT)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "buf_2.v", tmp_path / "sim")
    assert res.passed is False, res.report()


def test_undamaged_buf_2_passes_simulation(edit, tmp_path):
    c = edit(LIB, "buf_2", "")
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "buf_2.v", tmp_path / "sim")
    assert res.passed, res.report()


@pytest.mark.damage("n-tap contact removed (tap_1)", "netgen LVS")
def test_tap_without_its_n_tap_contact_fails(edit):
    # the n+ tap contact is the only join of VPB to VPWR
    c = edit(LIB, "tap_1", "box values 0.145um 1.65um 0.315um 2.27um\nerase nsubdiffcont\n"
             "paint nsubdiff\npaint locali")
    step_sch(c)
    step_ext(c)
    with pytest.raises(SignoffError, match="Port nets differ"):
        step_lvs(c)


@pytest.mark.damage("device W differs from schematic (inv_1)", "netgen LVS property check")
def test_device_size_differs_from_schematic_fails_lvs(edit):
    # a unique topological match with a wrong W must still fail (property errors)
    c = edit(LIB, "inv_1", "")
    sch = c.src / "inv_1.sch"
    sch.write_text(sch.read_text().replace("W=0.65", "W=0.42"))
    with pytest.raises(SignoffError, match="property errors"):
        _lvs(c)


# a21oi_1 (cells/gates.json): the pads of A1 and B1 trade places in a copy of
# the layout, each keeping its own name and port.  The gate is asymmetric
# (Y = !((A1 & A2) | B1)), so the swapped copy is a different function with
# the same devices: LVS must say so, and so must the extracted simulation.
def _swap_pins(c, a, b):
    import re
    mag = c.mag
    text = mag.read_text()
    pat = re.compile(r"^(flabel locali) (-?\d+ -?\d+ -?\d+ -?\d+)( .* )(\S+)$", re.M)
    rects = {m.group(4): m.group(2) for m in pat.finditer(text)}
    assert a in rects and b in rects, rects

    def sub(m):
        name = m.group(4)
        if name in (a, b):
            return f"{m.group(1)} {rects[b if name == a else a]}{m.group(3)}{name}"
        return m.group(0)
    mag.write_text(pat.sub(sub, text))
    return c


@pytest.mark.damage("inputs A1 and B1 swapped (a21oi_1)", "netgen LVS")
def test_swapped_inputs_fail_lvs(edit):
    c = _swap_pins(edit(LIB, "a21oi_1", ""), "A1", "B1")
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(c)


@pytest.mark.damage("inputs A1 and B1 swapped (a21oi_1)", "extracted simulation vs model")
def test_swapped_inputs_fail_simulation(edit, tmp_path):
    c = _swap_pins(edit(LIB, "a21oi_1", ""), "A1", "B1")
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "a21oi_1.v", tmp_path / "sim")
    assert res.passed is False, res.report()


def test_undamaged_a21oi_1_passes_lvs_and_simulation(edit, tmp_path):
    c = edit(LIB, "a21oi_1", "")
    _lvs(c)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "a21oi_1.v", tmp_path / "sim")
    assert res.passed, res.report()


# ---- the AND-OR domino (doma2222o_2): a stack's own node, a new kind of node in the library
# doma2222o_2: the first stack of term A is foot | A2 | node | A1 | dyn from x 0.33 at the
# 0.48 pitch (cells/common/domino.tcl dom_pdn_ao); its node is the uncontacted column at
# x 0.81.  Contacting it to the foot strip bypasses A2 in that stack: X = A1 + ...
AO = "doma2222o_2"
AO_STACK_SHORT = ("box values 0.725um 0.335um 0.895um 0.825um\npaint ndiffc\n"
                  "box values 0.725um 0.255um 0.895um 0.905um\npaint locali\n"
                  "box values 0.725um 0.41um 0.895um 0.58um\npaint mcon")


@pytest.mark.damage("AND-OR domino stack node contacted to the foot (doma2222o_2)", "netgen LVS")
def test_and_or_stack_node_short_fails_lvs(edit):
    c = edit(LIB, AO, AO_STACK_SHORT)
    step_sch(c)
    step_ext(c)
    with pytest.raises(SignoffError, match="LVS does not match"):
        step_lvs(c)


@pytest.mark.damage("AND-OR domino stack node contacted to the foot (doma2222o_2)",
                    "extracted simulation (domino protocol)")
def test_and_or_stack_node_short_fails_simulation(edit, tmp_path):
    c = edit(LIB, AO, AO_STACK_SHORT)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / f"{AO}.v", tmp_path / "sim")
    assert res.passed is False
    # A1 = 1 with A2 = 0 now evaluates high: the model says low
    assert any("A1=1 A2=0" in f and "evaluate" in f for f in res.failures), res.report()
