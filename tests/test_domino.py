"""Domino OR8 family: planted faults for the checks it relies on (LVS, the domino
simulation protocol).  Faults are planted in copies (tmp_path), never in the cells."""
import re

import pytest

from urowlift.signoff import SignoffError, step_ext, step_lvs, step_sch
from urowlift.sim import simulate

LIB = "urow272"
CELL = "domor8_cd_1"
# domor8_cd_1: keeper gate contact at x 5.925..6.095, y 1.38..1.55 (cells/common/domino.tcl
# dom_or8: PDN from x 0.33 at a 0.48 pitch, second precharge finger C0 = 4.73, R0 = 5.19,
# R1 = 5.65, keeper pad R1 + 0.36).  Removing it leaves the
# keeper's poly unconnected to X: the keeper gate floats.
NO_KEEPER_CONTACT = ("box values 5.925um 1.38um 6.095um 1.55um\nerase polycont\n"
                     "paint poly\npaint locali")


def _lvs(c):
    step_sch(c)
    step_ext(c)
    return step_lvs(c)


def test_undamaged_domino_passes_lvs(edit):
    _lvs(edit(LIB, CELL, ""))


@pytest.mark.damage("keeper gate contact removed (domor8_cd_1)", "netgen LVS")
def test_keeper_gate_contact_removed_fails_lvs(edit):
    c = edit(LIB, CELL, NO_KEEPER_CONTACT)
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(c)


@pytest.mark.damage("keeper gate contact removed (domor8_cd_1)", "extracted simulation (domino protocol, DC path)")
def test_keeper_gate_contact_removed_fails_simulation(edit, tmp_path):
    # the floating keeper gate is also caught by the simulation's DC-path check
    c = edit(LIB, CELL, NO_KEEPER_CONTACT)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / f"{CELL}.v", tmp_path / "sim")
    assert res.passed is False
    assert any("drives a gate but has no DC connection" in f for f in res.failures), res.report()


@pytest.mark.damage("wrong model (AND8 for OR8)", "domino protocol simulation")
def test_domino_protocol_catches_a_wrong_model(edit, tmp_path):
    # the same extracted cell against an AND8 model: the protocol must disagree
    c = edit(LIB, CELL, "")
    _, sim = step_ext(c)
    model = tmp_path / f"{CELL}.v"
    text = (c.src / f"{CELL}.v").read_text()
    text, n = re.subn(r"A0 \| A1 \| A2 \| A3 \| A4 \| A5 \| A6 \| A7",
                      "A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7", text)
    assert n == 1
    model.write_text(text)
    res = simulate(c.full, "tt", sim, model, tmp_path / "sim")
    assert res.passed is False
    assert any("evaluate" in f for f in res.failures), res.report()
