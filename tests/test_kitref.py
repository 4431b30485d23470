"""The kit-hs reference bench (urowlift.kitref): kit hs cells and ours of the same
function extracted and measured on one bench."""
import re

import pytest

from urowlift import ROOT, kitref
from urowlift.compare_rows import measure as compare_rows_measure
from urowlift.kitref import (HS_LIB, HS_PREFIX, Bench, KitRefError, arcs_of, check_ports, dut,
                             liberty_cell, parse_function)

PAIRS = ["inv_1", "buf_2", "clkbuf_4", "dlxtp_1"]


@pytest.mark.parametrize("expr,table", [
    ("!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("(A B)'", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("(A^B)", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("(!A) | B", {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}),
    ("A*!B+!A*B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
])
def test_liberty_functions_evaluate(expr, table):
    f, names = parse_function(expr)
    assert names == {"A", "B"}
    for (a, b), y in table.items():
        assert f({"A": a, "B": b}) == y, (expr, a, b)


def test_arcs_come_from_the_hs_function():
    arcs = lambda c: [(a.pin, a.out, a.side, a.inverting) for a in arcs_of(liberty_cell(HS_LIB, HS_PREFIX + c))]
    assert arcs("nand2_1") == [("A", "Y", {"B": 1}, True), ("B", "Y", {"A": 1}, True)]
    assert len(arcs("xor2_1")) == 4
    # a21oi: B1 is sensitised by three assignments of A1/A2 (not both 1)
    assert sum(a[0] == "B1" for a in arcs("a21oi_1")) == 3
    # latches transparent, D only; clock gates from CLK with the enable latched
    assert arcs("dlxtp_1") == [("D", "Q", {"GATE": 1}, False)]
    assert arcs("dlxtn_1") == [("D", "Q", {"GATE_N": 0}, False)]
    assert arcs("dlrtp_1") == [("D", "Q", {"GATE": 1, "RESET_B": 1}, False)]
    assert arcs("dlclkp_1") == [("CLK", "GCLK", {"GATE": 1}, False)]
    assert {tuple(sorted(a[2].items())) for a in arcs("sdlclkp_1")} == {
        (("GATE", 0), ("SCE", 1)), (("GATE", 1), ("SCE", 0)), (("GATE", 1), ("SCE", 1))}


@pytest.mark.parametrize("cell", PAIRS)
def test_kit_cell_extracts_with_the_liberty_pins(cell):
    d = dut("hs", cell)
    assert d.spice.is_relative_to(ROOT / "build" / "kitref")
    text = d.spice.read_text()
    assert re.search(r"sky130_fd_pr__[np]fet_01v8", text) and re.search(r"^C\d+ ", text, re.M), \
        "netlist with devices and coupling capacitance"
    assert d.area_um2 == pytest.approx(kitref.lef_size(kitref.HS_LEF.read_text(), d.full)[0] * 3.33)
    ours = dut("urow333", cell)      # our cell of that name has the same pins
    assert set(ours.ports) - {"VSUBS"} == set(d.ports) - {"VSUBS"}


@pytest.mark.damage("kit cell's output label lost in the extracted netlist (inv_1 Y)", "kitref port check vs hs Liberty")
def test_lost_port_is_caught(tmp_path):
    d = dut("hs", "inv_1")
    ports = [p if p != "Y" else "a_99_99#" for p in d.ports]
    with pytest.raises(KitRefError, match=r"missing \['Y'\]"):
        check_ports(d.full, ports, d.lib_cell)


@pytest.mark.parametrize("cell", PAIRS)
def test_compare_on_one_bench(cell):
    r = kitref.compare(cell, "urow333")
    for side in ("hs", "ours"):
        x = r[side]
        assert x["arcs"] and all(0 < a["rise_ps"] < 1000 and 0 < a["fall_ps"] < 1000 for a in x["arcs"])
        assert x["worst_ps"] == max(max(a["rise_ps"], a["fall_ps"]) for a in x["arcs"])
    assert r["area_ratio"] == pytest.approx(r["ours"]["area_um2"] / r["hs"]["area_um2"])


def test_bench_agrees_with_the_before_after_bench():
    """Two independent benches of the same conditions (compare_rows, kitref) agree on
    our inv_1: the kit reference is measured as our cells are."""
    ours = kitref.measure_comb([dut("urow333", "inv_1")], Bench())["urow333__inv_1"]
    ref = compare_rows_measure("urow333", "inv_1")
    assert ours["worst_ps"] == pytest.approx(ref["delay_ps"], abs=0.5)


def test_load_is_the_bench_load():
    """The load argument reaches the deck: 40 fF is slower than 10 fF on the same cell."""
    d = dut("hs", "inv_1")
    a = kitref.measure_comb([d], Bench(load=10e-15))[d.full]["worst_ps"]
    b = kitref.measure_comb([d], Bench(load=40e-15))[d.full]["worst_ps"]
    assert b > 1.5 * a


def test_worst_arc_per_output():
    r = kitref.measure_comb([dut("hs", "dlxbp_1")], Bench())[HS_PREFIX + "dlxbp_1"]
    assert set(r["worst_by_out"]) == {"Q", "Q_N"}
    assert r["worst_ps"] == max(r["worst_by_out"].values())


def test_deck_makes_its_folder(tmp_path):
    deck = kitref.Deck(Bench(), tmp_path / "a" / "b")
    deck.instance("x", dut("hs", "inv_1"), {"A": "a", "Y": "y"})
    assert (tmp_path / "a" / "b" / f"{HS_PREFIX}inv_1.dut.spice").is_file()


def test_bench_refuses_an_unconnected_input(tmp_path):
    d = dut("hs", "nand2_1")
    deck = kitref.Deck(Bench(), tmp_path)
    with pytest.raises(KitRefError, match="left unconnected"):
        deck.instance("x", d, {"A": "a", "Y": "y"})


def test_cli_compare(capsys):
    assert kitref.main(["compare", "inv_1", "--lib", "urow333", "--load", "10f"]) == 0
    out = capsys.readouterr().out
    assert "| hs | inv_1 | A->Y |" in out and "| urow333 | inv_1 | A->Y |" in out
    assert kitref.main(["compare", "maj3_1"]) == 2      # a kit hs cell we have no cell for
