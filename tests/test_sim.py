"""Tests of urowlift.sim on hand-written netlists and models in tests/cases/sim_*.

Every check is shown to pass on a good cell and to fail on a damaged copy (tmp_path)."""
import re
import shutil
from pathlib import Path

import pytest

from urowlift import sim

CASES = Path(__file__).parent / "cases"
# the tools are part of the machine: missing ones fail (conftest's `tools` fixture), never skip
needs_tools = pytest.mark.usefixtures("tools")


def case(name):
    return CASES / name


def damaged(tmp_path, src, edits, name=None):
    """Copy of a case file with (old, new) text edits; each old must be present."""
    text = case(src).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    dst = tmp_path / (name or src)
    dst.write_text(text)
    return dst


def run(tmp_path, cell, ext, model=None, corner="tt", **kw):
    return sim.simulate(f"urow272__{cell}", corner, ext, model, tmp_path / "work", **kw)


# ------------------------------------------------------------------ pure helpers
def test_vector_sequence_toggles_every_input_and_covers_all():
    for n in range(1, 5):
        seq = sim.vector_sequence(n)
        assert set(seq) == set(range(1 << n))
        gray = seq[: 1 << n]
        for a, b in zip(gray, gray[1:]):
            assert bin(a ^ b).count("1") == 1
        toggled = 0
        for a, b in zip(seq, seq[1:]):
            toggled |= a ^ b
        assert toggled == (1 << n) - 1


def test_read_subckt_joins_continuations(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* c\n.subckt urow272__x A\n+ VGND Y\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt\n"
                 "+ w=0.65 l=0.15\n.ends\n")
    s = sim.read_subckt(p, "urow272__x")
    assert s.ports == ["A", "VGND", "Y"]
    assert sim.mos_devices(s)[0]["w"] == pytest.approx(0.65)


def test_read_subckt_missing_cell_is_error():
    with pytest.raises(sim.SimError):
        sim.read_subckt(case("sim_inv_1.spice"), "urow272__inv_2")


@needs_tools
def test_read_model_ansi_with_power_ifdef_and_plain():
    m = sim.read_model(case("sim_inv_1.v"), "urow272__inv_1")
    assert (m.inputs, m.outputs) == (["A"], ["Y"])
    assert m.power == ["VGND", "VNB", "VPB", "VPWR"]
    m = sim.read_model(case("sim_buf_1.v"), "urow272__buf_1")
    assert (m.inputs, m.outputs, m.power) == (["A"], ["X"], [])
    m = sim.read_model(case("sim_nand2_1.v"), "urow272__nand2_1")
    assert m.order == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@needs_tools
def test_expected_values_come_from_the_model(tmp_path):
    m = sim.read_model(case("sim_nand2_1.v"), "urow272__nand2_1")
    vec = sim.vector_sequence(2)
    got = sim.model_outputs(m, vec, tmp_path)
    assert [g["Y"] for g in got] == [0 if v == 3 else 1 for v in vec]


def test_floating_gate_found():
    s = sim.read_subckt(case("sim_buf_1.spice"), "urow272__buf_1")
    assert sim.floating_gates(s) == []
    s.body = [l.replace("X a_27_47#", "X a_cut#") for l in s.body]
    assert sim.floating_gates(s) == ["a_cut#"]


# ------------------------------------------------------------------ logic cells
@needs_tools
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inverter_passes_and_delays(tmp_path, corner):
    r = run(tmp_path, "inv_1", case("sim_inv_1.spice"), case("sim_inv_1.v"), corner)
    assert r.passed, r.report()
    # A lvt inverter into 10 fF: tens of ps; a wrong load or a stuck edge leaves this range.
    assert 20 < r.measures["tphl_ps"] < 150
    assert 30 < r.measures["tplh_ps"] < 200


@needs_tools
def test_nand2_passes(tmp_path):
    r = run(tmp_path, "nand2_1", case("sim_nand2_1.spice"), case("sim_nand2_1.v"))
    assert r.passed, r.report()
    assert set(r.measures) == {"tplh_ps", "tphl_ps"}


@needs_tools
def test_buffer_passes(tmp_path):
    r = run(tmp_path, "buf_1", case("sim_buf_1.spice"), case("sim_buf_1.v"))
    assert r.passed, r.report()


@needs_tools
def test_buffer_inner_node_cut_fails(tmp_path):
    # Second stage gate split off the first stage's output: it floats (only a capacitor).
    ext = damaged(tmp_path, "sim_buf_1.spice", [
        ("X2 X a_27_47#", "X2 X a_cut#"), ("X3 X a_27_47#", "X3 X a_cut#"),
        ("C2 X VGND", "C9 a_cut# VGND 0.2f\nC2 X VGND")])
    r = run(tmp_path, "buf_1", ext, case("sim_buf_1.v"))
    assert r.passed is False
    assert any("a_cut#" in f and "no DC" in f for f in r.failures)
    assert any(f.startswith("vector") for f in r.failures), r.report()


@needs_tools
def test_buffer_second_stage_tied_wrong_fails(tmp_path):
    # Second stage gate tied to A instead of the inner node: output inverted.
    ext = damaged(tmp_path, "sim_buf_1.spice", [
        ("X2 X a_27_47#", "X2 X A"), ("X3 X a_27_47#", "X3 X A")])
    r = run(tmp_path, "buf_1", ext, case("sim_buf_1.v"))
    assert r.passed is False
    vec_fails = [f for f in r.failures if f.startswith("vector")]
    assert len(vec_fails) == 4, r.report()
    assert re.search(r"X = 1\.\d+ V, expected 0", " ".join(vec_fails))


@needs_tools
def test_model_netlist_function_mismatch_fails(tmp_path):
    model = damaged(tmp_path, "sim_inv_1.v", [("assign Y = ~A;", "assign Y = A;")])
    r = run(tmp_path, "inv_1", case("sim_inv_1.spice"), model)
    assert r.passed is False
    assert len([f for f in r.failures if f.startswith("vector")]) == 4


@needs_tools
def test_nand_netlist_against_nor_model_fails(tmp_path):
    # Differs only for A != B: shows single vectors are told apart, not just polarity.
    model = damaged(tmp_path, "sim_nand2_1.v", [("~(A & B)", "~(A | B)")])
    r = run(tmp_path, "nand2_1", case("sim_nand2_1.spice"), model)
    assert r.passed is False
    bad = [f for f in r.failures if f.startswith("vector")]
    assert bad and all("A=1 B=0" in f or "A=0 B=1" in f for f in bad), r.report()


@needs_tools
def test_port_order_mismatch_fails(tmp_path):
    model = damaged(tmp_path, "sim_nand2_1.v", [
        ("module urow272__nand2_1 (A, B,", "module urow272__nand2_1 (B, A,")])
    r = run(tmp_path, "nand2_1", case("sim_nand2_1.spice"), model)
    assert r.passed is False
    assert any("port order" in f for f in r.failures)


@needs_tools
def test_missing_output_port_fails(tmp_path):
    ext = damaged(tmp_path, "sim_inv_1.spice", [("VPB VPWR Y\n", "VPB VPWR\n")])
    r = run(tmp_path, "inv_1", ext, case("sim_inv_1.v"))
    assert r.passed is False
    assert any("Y missing" in f for f in r.failures)


@needs_tools
def test_cli_writes_report_and_exit_codes(tmp_path):
    out = tmp_path / "r.txt"
    args = ["--lib", "urow272", "--cell", "inv_1", "--corner", "tt",
            "--ext", str(case("sim_inv_1.spice")), "--work", str(tmp_path / "w")]
    assert sim.main(args + ["--model", str(case("sim_inv_1.v")), "--out", str(out)]) == 0
    assert "PASS" in out.read_text() and "tphl_ps" in out.read_text()
    bad = damaged(tmp_path, "sim_inv_1.v", [("assign Y = ~A;", "assign Y = A;")])
    assert sim.main(args + ["--model", str(bad), "--out", str(out)]) == 1
    assert "FAIL vector" in out.read_text()
    assert sim.main(args + ["--model", str(tmp_path / "none.v")]) == 2


# ------------------------------------------------------------------ special cells
@needs_tools
def test_conb_passes(tmp_path):
    r = run(tmp_path, "conb_1", case("sim_conb_1.spice"))
    assert r.passed, r.report()
    assert r.measures["V_HI"] >= 0.95 * 1.8 and r.measures["V_LO"] <= 0.05 * 1.8


@needs_tools
def test_conb_weak_driver_fails(tmp_path):
    # Pull-up shrunk from 12 um to 0.42 um: HI sags below 0.95*VDD into the 100 kOhm load.
    ext = damaged(tmp_path, "sim_conb_1.spice", [("ps=24.5 w=12", "ps=24.5 w=0.42")])
    r = run(tmp_path, "conb_1", ext)
    assert r.passed is False
    assert any(f.startswith("HI =") for f in r.failures), r.report()


@needs_tools
def test_conb_swapped_outputs_fail(tmp_path):
    # Label swap in the layout: the pull-up drives the pin called LO and vice versa.
    ext = damaged(tmp_path, "sim_conb_1.spice", [("X1 HI", "X1 LO"), ("X3 LO", "X3 HI")])
    r = run(tmp_path, "conb_1", ext)
    assert r.passed is False
    assert any(f.startswith("HI =") for f in r.failures)
    assert any(f.startswith("LO =") for f in r.failures)


@needs_tools
def test_decap_passes(tmp_path):
    r = run(tmp_path, "decap_4", case("sim_decap_4.spice"), width_um=1.84)
    assert r.passed, r.report()
    assert r.measures["C_fF"] > r.measures["bound_fF"] > 0
    assert r.measures["C_fF_per_um"] == pytest.approx(r.measures["C_fF"] / 1.84)


@needs_tools
def test_decap_gates_on_own_diffusion_fail(tmp_path):
    # Gates moved to the device's own source/drain net: the devices are off, only
    # overlap/junction capacitance is left.
    ext = damaged(tmp_path, "sim_decap_4.spice", [
        ("X0 VPWR VGND VPWR", "X0 VPWR VPWR VPWR"), ("X1 VGND VPWR VGND", "X1 VGND VGND VGND")])
    r = run(tmp_path, "decap_4", ext)
    assert r.passed is False
    assert any("< bound" in f for f in r.failures)


def test_tap_merged_ports_pass(tmp_path):
    r = run(tmp_path, "tap_1", case("sim_tap_1.spice"))
    assert r.passed, r.report()


def test_tap_without_ext_and_joined_by_resistor_passes(tmp_path):
    ext = damaged(tmp_path, "sim_tap_1.spice", [
        (".subckt urow272__tap_1 VPB VNB", ".subckt urow272__tap_1 VPWR VPB VGND VNB\n"
         "R0 VPWR VPB 0\nR1 VGND VNB 0")], name="t.spice")
    r = run(tmp_path, "tap_1", ext)
    assert r.passed, r.report()


def test_tap_well_not_tied_fails(tmp_path):
    ext = damaged(tmp_path, "sim_tap_1.spice", [
        (".subckt urow272__tap_1 VPB VNB", ".subckt urow272__tap_1 VPWR VPB VGND VNB")],
        name="t.spice")
    r = run(tmp_path, "tap_1", ext)
    assert r.passed is False
    assert any("VPWR and VPB are separate" in f for f in r.failures)


def test_tap_ext_disagrees_fails(tmp_path):
    # Same .subckt, but the .ext beside it says VPB is not joined to VPWR.
    ext = shutil.copy(case("sim_tap_1.spice"), tmp_path / "t.spice")
    damaged(tmp_path, "sim_tap_1.magext", [('equiv "VPB" "VPWR"\n', "")], name="t.ext")
    r = run(tmp_path, "tap_1", Path(ext))
    assert r.passed is False
    assert any("VPWR and VPB not one net" in f for f in r.failures)


def test_tap_rails_shorted_fails(tmp_path):
    ext = damaged(tmp_path, "sim_tap_1.spice", [
        (".subckt urow272__tap_1 VPB VNB", ".subckt urow272__tap_1 VPB")], name="t.spice")
    r = run(tmp_path, "tap_1", ext)
    assert r.passed is False


def test_fill_not_applicable(tmp_path):
    r = run(tmp_path, "fill_1", tmp_path / "absent.spice")
    assert r.passed is None and r.kind == "fill"


def test_cell_kind_delay_buffer_is_logic_not_latch():
    assert sim.cell_kind("urow272__dlygate4_1") == "logic"
    assert sim.cell_kind("urow272__dlxtp_1") == "seq"
    assert sim.cell_kind("urow333__dlclkp_1") == "seq"


@needs_tools
def test_diode_passes(tmp_path):
    r = run(tmp_path, "diode_2", case("sim_diode_2.spice"))
    assert r.passed, r.report()
    assert r.kind == "diode"
    assert abs(r.measures["I_fwd_uA"]) > 1 and abs(r.measures["I_rev_nA"]) < 1


@needs_tools
def test_diode_missing_fails(tmp_path):
    # No diffusion under the pin: DIODE is only wire, nothing drains the charge.
    ext = damaged(tmp_path, "sim_diode_2.spice", [
        ("X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.56e+06 area=4.095e+11\n", "")])
    r = run(tmp_path, "diode_2", ext)
    assert r.passed is False
    assert any("forward current" in f for f in r.failures), r.report()


@needs_tools
def test_diode_turned_round_fails(tmp_path):
    # Anode and cathode swapped: DIODE conducts into the p-well as soon as it rises.
    ext = damaged(tmp_path, "sim_diode_2.spice", [("X0 VNB DIODE", "X0 DIODE VNB")])
    r = run(tmp_path, "diode_2", ext)
    assert r.passed is False
    assert any("at DIODE = VDD" in f for f in r.failures), r.report()


def test_diode_units_rewritten_for_the_model_only():
    line = "X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.56e+06 area=4.095e+11"
    out = sim._diode_units(line + "\nX1 a b c d sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15\n")
    assert "perim=2.56 area=0.4095" in out
    assert "w=0.65 l=0.15" in out


def test_model_note_exception_is_only_the_diode_ikr_note():
    note = "Warning: xdut.x0:ndiode: IKR too small - model effect disabled!"
    assert any(p.match(note) for p in sim.MODEL_NOTES)
    for real in ("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
                 "Error: timestep too small", "Warning: xdut.x0:ndiode: IKR too small - abort"):
        assert not any(p.match(real) for p in sim.MODEL_NOTES), real
