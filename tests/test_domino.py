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


# ---- the characteriser fails (never cuts a table) when a domino output stops switching
def _plan_and_full_result():
    from urowlift.char_seq import CSLEWS, Plan
    from urowlift.chargrid import SLEWS, CellInfo
    ins = [f"A{i}" for i in range(8)] + ["CLK"]
    ci = CellInfo("urow272", "domor8_dfd_1", "domino", ins + ["VGND", "VNB", "VPB", "VPWR", "X"],
                  inputs=ins, outputs=["X"])
    plan = Plan([ci], 1.6)
    res = {"delay": {}, "cons": {}, "ung": {}, "share": {}, "leak": {}}
    for n in range(len(plan.slots)):
        r = plan.delay_role(n, 1e-10)
        if r is not None:
            res["delay"][n] = {(si, li): [1e-10] * len(plan.delay_fields(r))
                               for si in range(len(SLEWS)) for li in r.loads}
        else:
            res["cons"][n] = {(a, b): (0.0, 0.0, 0.0, 0.0, 0.0)
                              for a in range(len(CSLEWS)) for b in range(len(CSLEWS))}
    return plan, res


def test_characteriser_accepts_a_cell_that_switches_everywhere():
    plan, res = _plan_and_full_result()
    plan.check(res, "ss")


@pytest.mark.damage("domino output stops switching at the slowest input edge (A0 -> X, ss)",
                    "characteriser (char_seq.Plan.check)")
def test_characteriser_fails_when_the_output_stops_switching():
    # the state urow272 domor8_dfd_1 was in at ss before its keeper got longer: A0 -> X
    # does not switch at the slowest input transitions; the characteriser used to cut the
    # tables and print a note
    from urowlift.chargrid import SLEWS
    plan, res = _plan_and_full_result()
    n = next(k for k in range(len(plan.slots))
             if (r := plan.delay_role(k, 1e-10)) is not None and r.arc == "A0")
    for (si, li), vals in res["delay"][n].items():
        if si == len(SLEWS) - 1:
            vals[0] = None
    with pytest.raises(RuntimeError, match="does not switch .* inside the promised range"):
        plan.check(res, "ss")


# ---- the AND-OR domino (doma2222o_2): its damage (a stack's own node) is in tests/test_faults.py
def test_undamaged_and_or_domino_passes_lvs(edit):
    _lvs(edit(LIB, "doma2222o_2", ""))
