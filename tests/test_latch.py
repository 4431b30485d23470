"""Latches and clock gates (dl*, sdl*): the clocked-vector check (urowlift.sim_seq) and
planted faults on copies of the real cells (pin labels swapped with Magic commands)."""
from pathlib import Path

import pytest

from urowlift import sim, sim_seq
from urowlift.signoff import SignoffError, step_ext, step_lvs, step_sch

LIB = "urow272"
CASES = Path(__file__).parent / "cases"
# the tools are part of the machine: missing ones fail (conftest's `tools` fixture), never skip
needs_tools = pytest.mark.usefixtures("tools")


def swap_pins(a, b):
    """Magic commands: move pin label a (name, x, y, idx, use) onto b's spot and back,
    each keeping the port index of the spot (the port order is unchanged, the nets
    behind the two pins are exchanged)."""
    (na, xa, ya, ia, ua), (nb, xb, yb, ib, ub) = a, b
    at = "proc at {x y} { box values [expr {$x-0.085}]um [expr {$y-0.085}]um " \
         "[expr {$x+0.085}]um [expr {$y+0.085}]um }\n"
    return (at + f"at {xa} {ya}; erase labels\nat {xb} {yb}; erase labels\n"
            f"at {xa} {ya}; label {nb} FreeSans 0.2um 0 0 0 c locali; port make {ib}; "
            f"port class input; port use {ub}\n"
            f"at {xb} {yb}; label {na} FreeSans 0.2um 0 0 0 c locali; port make {ia}; "
            f"port class input; port use {ua}\n")


# pin spots as drawn (cells/urow272/<cell>/<cell>.tcl); yl = 0.96 is the low contact row
DLCLKP_CLK = ("CLK", 1.59, 0.96, 1, "clock")
DLCLKP_GATE = ("GATE", 4.07, 0.96, 2, "signal")
DLXTP_D = ("D", 0.35, 1.2, 1, "signal")
DLXTP_GATE = ("GATE", 1.59, 0.96, 2, "clock")


def _sim(c, tmp_path, corner="tt"):
    _, spice = step_ext(c)
    return sim.simulate(c.full, corner, spice, c.src / f"{c.name}.v", tmp_path / "sim")


def _lvs(c):
    step_sch(c)
    step_ext(c)
    return step_lvs(c)


# ------------------------------------------------------------------ protocol
def test_stimulus_one_event_per_step_and_both_clock_levels(tmp_path):
    m = sim.read_model(CASES / "seq_dlxtp_1.v", "urow272__dlxtp_1")
    steps = sim_seq.stimulus(m)
    for a, b in zip(steps, steps[1:]):
        changed = [p for p in m.inputs if a[p] != b[p]]
        assert changed and (changed == ["GATE"] or "GATE" not in changed)
    # D toggles with GATE high (passed) and with GATE low (held)
    seen = {(a["GATE"], a["D"], b["D"]) for a, b in zip(steps, steps[1:]) if a["D"] != b["D"]}
    assert {(1, 0, 1), (1, 1, 0), (0, 0, 1), (0, 1, 0)} <= seen


@needs_tools
def test_expected_values_come_from_the_model(tmp_path):
    m = sim.read_model(CASES / "seq_dlxtp_1.v", "urow272__dlxtp_1")
    steps = sim_seq.stimulus(m)
    exp = sim_seq.model_samples(m, steps, tmp_path)
    held = None
    for s, e in zip(steps, exp):
        if s["GATE"]:
            held = s["D"]
        assert e["Q"] == str(held) if held is not None else e["Q"] == "x"


@needs_tools
def test_good_latch_netlist_passes(tmp_path):
    r = sim.simulate("urow272__dlxtp_1", "tt", CASES / "seq_dlxtp_1.spice",
                     CASES / "seq_dlxtp_1.v", tmp_path / "w")
    assert r.passed, r.report()
    assert 50 < r.measures["t_d_rise_ps"] < 400 and 50 < r.measures["t_d_fall_ps"] < 400


@needs_tools
def test_model_of_the_other_polarity_fails(tmp_path):
    # a transparent-low model against the transparent-high netlist
    bad = tmp_path / "m.v"
    bad.write_text((CASES / "seq_dlxtp_1.v").read_text().replace("if (GATE)", "if (!GATE)"))
    r = sim.simulate("urow272__dlxtp_1", "tt", CASES / "seq_dlxtp_1.spice", bad, tmp_path / "w")
    assert r.passed is False
    assert any(f.startswith("step") for f in r.failures), r.report()


@needs_tools
def test_latch_that_does_not_hold_fails(tmp_path):
    # a plain buffer model: Q = D also while GATE is low
    bad = tmp_path / "m.v"
    bad.write_text((CASES / "seq_dlxtp_1.v").read_text()
                   .replace("always @* if (GATE) Q = D;", "always @* Q = D;"))
    r = sim.simulate("urow272__dlxtp_1", "tt", CASES / "seq_dlxtp_1.spice", bad, tmp_path / "w")
    assert r.passed is False, r.report()


# ------------------------------------------------------------------ planted faults
@needs_tools
def test_undamaged_dlclkp_1_copy_passes_lvs_and_sim(edit, tmp_path):
    c = edit(LIB, "dlclkp_1", "")
    _lvs(c)
    assert _sim(c, tmp_path).passed


DLXTN_D = ("D", 4.07, 0.96, 1, "signal")
DLXTN_GATE_N = ("GATE_N", 1.59, 0.96, 2, "clock")
SDLCLKP_CLK = ("CLK", 1.59, 0.96, 1, "clock")
SDLCLKP_SCE = ("SCE", 3.94, 1.445, 3, "signal")
DLRTP_D = ("D", 0.35, 1.2, 1, "signal")
DLRTP_RESET_B = ("RESET_B", 7.45, 0.96, 3, "signal")


# Two inputs of an asymmetric cell swapped (labels exchanged in a copy): both
# LVS and the clocked simulation must fail.  GATE and SCE of sdlclkp_1 are
# interchangeable (EN = GATE | SCE), so SCE is swapped with the clock.
SWAPS = [("dlclkp_1", DLCLKP_CLK, DLCLKP_GATE), ("dlxtp_1", DLXTP_D, DLXTP_GATE),
         ("dlxtn_1", DLXTN_D, DLXTN_GATE_N), ("sdlclkp_1", SDLCLKP_CLK, SDLCLKP_SCE),
         ("dlrtp_1", DLRTP_D, DLRTP_RESET_B)]


@pytest.mark.damage("two inputs of an asymmetric cell swapped", "netgen LVS + clocked extracted simulation")
@needs_tools
@pytest.mark.parametrize("name,p1,p2", SWAPS, ids=[f"{n}-{a[0]}-{b[0]}" for n, a, b in SWAPS])
def test_two_inputs_swapped_fail_lvs_and_simulation(edit, tmp_path, name, p1, p2):
    c = edit(LIB, name, swap_pins(p1, p2))
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(c)
    r = _sim(c, tmp_path)
    assert r.passed is False
    assert any(f.startswith("step") for f in r.failures), r.report()


@needs_tools
def test_undamaged_dlrtp_1_and_sdlclkp_1_copies_pass(edit, tmp_path):
    for name in ("dlrtp_1", "sdlclkp_1"):
        c = edit(LIB, name, "")
        _lvs(c)
        assert _sim(c, tmp_path / name).passed, name
