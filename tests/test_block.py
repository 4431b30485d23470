"""Routed blocks on urow333_site (issue 7): the sign-off results of `make
block` (build/blocks/<block>/signoff.json) and planted faults that prove each
block check can fail: a met1 spacing cut in a routed GDS fails Magic and the
KLayout deck, a swapped connection fails LVS, a too-short clock fails timing."""
import json
import re
import subprocess

import klayout.db as kdb
import pytest

from urowlift import ROOT
from urowlift.block import (BLOCKS, Block, BlockError, klayout_drc, liberty_of, lvs_ok,
                            magic_count, netgen_lvs, run, verdict, verilog_to_spice, sta)
from urowlift.signoff import MAGICRC, cells_of

SIGNED_OFF = ["combo", "or8bank", "gcd"]       # allcells: an unmet row (Makefile BLOCK_LIST)


def result(name):
    p = ROOT / "build/blocks" / name / "signoff.json"
    if not p.exists():
        pytest.fail(f"{p} missing: run make block")
    return json.loads(p.read_text())


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_block_is_signed_off(name):
    r = result(name)
    assert "stub_liberty" not in r, "routed with a stub Liberty: results need the real clocked Liberty"
    assert r["magic_drc"] == 0, (ROOT / f"build/blocks/{name}/signoff/{r['top']}.magic_drc.txt").read_text()
    assert r["klayout_drc"] == {}
    assert r["lvs_ok"], r["lvs"]
    for corner in ("tt", "ss"):
        s = r["sta"][corner]
        assert s["setup_ws"] >= 0 and s["hold_ws"] >= 0, f"{corner}: {s}"
    assert verdict(r) == []


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_taps_fills_and_decaps_come_from_the_flow(name):
    cells = result(name)["area"]["cells"]
    for c in ("tap_1", "fill_1", "fill_2", "decap_8"):
        assert cells.get(f"urow333__{c}", 0) > 0, f"no {c} in {name}"


def test_gcd_is_the_flows_rtl_on_our_cells_only():
    """gcd.v unchanged: its 35 state bits are flip-flops of ours, and no kit cell is in it."""
    r = result("gcd")
    cells = r["area"]["cells"]
    assert not [c for c in cells if not c.startswith("urow333__")], cells
    flops = sum(n for c, n in cells.items() if re.match(r"urow333__(s|e)?df", c))
    assert flops == 35, cells
    cfg = (BLOCKS / "gcd/config.mk").read_text()
    assert "$(FLOW_HOME)/designs/src/gcd/gcd.v" in cfg


def test_or8bank_is_eight_domino_lanes():
    cells = result("or8bank")["area"]["cells"]
    for c, n in (("dlclkp_1", 8), ("dlxtn_1", 64), ("domor8_cdf_2", 8), ("dlxtp_1", 8)):
        assert cells.get(f"urow333__{c}") == n, f"{c}: {cells.get(f'urow333__{c}')}"


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_streamed_layers_are_the_real_ones(name):
    """Routing and vias on 67-72/20 and /44: the sky130hs .lyt streams to 1/0..12/0."""
    b = Block(name)
    ly = kdb.Layout()
    ly.read(str(b.res / "6_final.gds"))
    layers = {(i.layer, i.datatype) for i in ly.layer_infos()}
    for want in ((67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (71, 20), (72, 20)):
        assert want in layers, f"{want} missing"
    assert not {(l, 0) for l in range(1, 13)} & layers
    top = ly.top_cell()
    assert top.name == b.top
    subs = {ly.cell(i).name for i in top.each_child_cell()}
    assert not [c for c in subs if c.startswith("sky130_fd_sc")]


# ---------------------------------------------------------------- planted faults

def _cut_met1(src, dst, top):
    """A 0.07 um gap across a long routed met1 wire of the top cell: two wire
    ends 0.07 apart (m1.2 asks 0.14), and the net is open."""
    ly = kdb.Layout()
    ly.read(str(src))
    t = ly.cell(top)
    m1 = ly.layer(68, 20)
    every = kdb.Region(t.begin_shapes_rec(m1))
    wires = kdb.Region(t.shapes(m1)).merged()
    for poly in wires.each():
        bb = poly.bbox()
        if bb.width() > 3000 and bb.height() <= 300 and poly.is_box():
            xc = bb.center().x
            cut = kdb.Box(xc - 35, bb.bottom - 10, xc + 35, bb.top + 10)
            if (every & kdb.Region(cut)).merged().area() == (kdb.Region(poly) & kdb.Region(cut)).area():
                break
    else:
        pytest.fail("no long straight met1 wire to cut")
    t.shapes(m1).clear()
    t.shapes(m1).insert(wires - kdb.Region(cut))
    ly.write(str(dst))
    return cut


@pytest.fixture(scope="module")
def combo():
    r = result("combo")
    assert r.get("lvs_ok") and r.get("magic_drc") == 0, "the clean block must pass first"
    return Block("combo")


@pytest.mark.damage("met1 spacing cut in the routed combo block", "block Magic DRC + KLayout deck")
def test_met1_spacing_cut_fails_magic_and_klayout(combo, tmp_path):
    gds = tmp_path / "cut.gds"
    _cut_met1(combo.res / "6_final.gds", gds, combo.top)
    rpt = tmp_path / "magic.txt"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                    str(ROOT / "flow/magic/block_drc.tcl")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=600,
                   env={**__import__("os").environ, "GDS": str(gds), "TOP": combo.top, "REPORT": str(rpt)})
    assert magic_count(rpt) > 0, rpt.read_text()
    assert "(met1.2)" in rpt.read_text(), rpt.read_text()
    counts = klayout_drc(gds, combo.top, tmp_path / "k.lyrdb", tmp_path / "k.log")
    assert any(k.startswith("m1.2") for k in counts), counts


@pytest.mark.damage("swapped connection in the routed combo block netlist", "block netgen LVS")
def test_swapped_connection_fails_lvs(combo, tmp_path):
    sch = combo.out(".sch.spice").read_text()
    # swap the input and output nets of one inverter
    m = re.search(r"^(X\S+) (\S+) (\S+) (.*urow333__inv_1)$", sch, re.M)
    assert m, "no inv_1 instance in the netlist"
    bad = sch.replace(m.group(0), f"{m.group(1)} {m.group(3)} {m.group(2)} {m.group(4)}")
    p = tmp_path / "swapped.spice"
    p.write_text(bad)
    out = tmp_path / "lvs.out"
    v = netgen_lvs(combo.out(".ext.spice"), p, combo.top, out, tmp_path / "lvs.log")
    assert not lvs_ok(v, out), v
    # and the unchanged netlist still matches (the fault, not the setup, fails)
    out2 = tmp_path / "lvs2.out"
    assert lvs_ok(netgen_lvs(combo.out(".ext.spice"), combo.out(".sch.spice"), combo.top, out2,
                             tmp_path / "lvs2.log"), out2)


@pytest.mark.damage("clock period 0.05 ns on the combo block", "OpenSTA setup check")
def test_too_short_clock_fails_timing(combo, tmp_path):
    sdc = (combo.res / "6_final.sdc").read_text()
    sdc = re.sub(r"-period\s+\S+", "-period 0.05", sdc)
    assert "-period 0.05" in sdc
    p = tmp_path / "short.sdc"
    p.write_text(sdc)
    r = sta(combo, "tt", liberty_of(combo, "tt"), sdc=p, work=tmp_path)
    assert r["setup_ws"] < 0 and not r["met"]


# ---------------------------------------------------------------- pieces

CELLS = {"urow333__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ".subckt urow333__inv_1 A VGND VNB VPB VPWR Y\n.ends"),
         "urow333__conb_1": (["HI", "LO", "VGND", "VNB", "VPB", "VPWR"], ".subckt urow333__conb_1 HI LO VGND VNB VPB VPWR\n.ends")}


def test_verilog_to_spice_orders_pins_and_joins_assigned_nets():
    v = """module t (VDD, VSS, a, y, z);
 input VDD; input VSS; input [1:0] a; output y; output z;
 wire \\n$1 ;
 urow333__inv_1 \\u_i[0]  (.A(a[1]), .Y(\\n$1 ), .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
 urow333__conb_1 t1 (.HI(y), .VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS));
 assign z = \\n$1 ;
endmodule
"""
    sp = verilog_to_spice(v, "t", CELLS)
    assert ".subckt t VDD VSS a[0] a[1] y z" in sp
    assert "Xu_i[0] a[1] VSS VSS VDD VDD z urow333__inv_1" in sp
    assert "Xt1 y t1.LO.nc VSS VSS VDD VDD urow333__conb_1" in sp


def test_unknown_cell_is_refused():
    with pytest.raises(BlockError, match="no schematic netlist"):
        verilog_to_spice("module t (a);\n input a;\n foo_bar u (.A(a));\nendmodule\n", "t", CELLS)


def test_platform_is_built_not_committed():
    """The tech LEF (process data + our SITE) and the platform exist only under build/."""
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True).stdout
    assert not re.search(r"\.tlef$|urow333_merged\.lef", tracked, re.M)
    tlef = ROOT / "build/platform/urow333/urow333.tlef"
    text = tlef.read_text()
    assert re.search(r"^SITE urow333_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.480 BY 3.330 ;", text, re.M)
    assert "LAYER met5" in text


# ---------------------------------------------------------------- the timing verdict beyond slack

def _signed(sta_tt):
    from urowlift.block import CORNERS
    return {"platform": "urow333", "magic_drc": 0, "klayout_drc": {}, "lvs_ok": True,
            "sta": {c: sta_tt for c in CORNERS}}


def test_sta_checks_read_the_log():
    from urowlift.block import sta_checks
    log = ("Warning 1245: /x/urow333__tt_025C_1v80.lib line 1526, unknown timing_sense sideways_unate.\n"
           "Warning: There are 2 unconstrained endpoints.\n  y\n  z\n"
           "max_slew_violations 1\nmax_cap_violations 0\n")
    c = sta_checks(log)
    assert c["unconstrained_endpoints"] == 2 and c["max_slew_violations"] == 1 and c["max_cap_violations"] == 0
    assert len(c["liberty_warnings"]) == 1
    clean = sta_checks("max_slew_violations 0\nmax_cap_violations 0\n")
    ok = {"met": True, "setup_ws": 0.1, "hold_ws": 0.1, **clean}
    assert verdict(_signed(ok)) == []
    assert verdict(_signed({"met": True, "setup_ws": 0.1, "hold_ws": 0.1})) != [], \
        "a result without the checks is not signed off"


def _sdc(combo, tmp_path, edit):
    p = tmp_path / "edited.sdc"
    p.write_text(edit((combo.res / "6_final.sdc").read_text()))
    return p


@pytest.mark.damage("combo SDC without output delays (unconstrained endpoints)", "block timing verdict")
def test_unconstrained_endpoints_fail_the_verdict(combo, tmp_path):
    sdc = _sdc(combo, tmp_path, lambda t: re.sub(r"^set_output_delay.*$", "", t, flags=re.M))
    r = sta(combo, "tt", liberty_of(combo, "tt"), sdc=sdc, work=tmp_path)
    assert r["unconstrained_endpoints"] > 0
    assert any("unconstrained endpoints" in b for b in verdict(_signed(r)))


@pytest.mark.damage("combo outputs loaded with 2 pF (max capacitance and slew)", "block timing verdict")
def test_max_cap_and_slew_violations_fail_the_verdict(combo, tmp_path):
    sdc = _sdc(combo, tmp_path, lambda t: t + "\nset_load 2.0 [all_outputs]\n")
    r = sta(combo, "tt", liberty_of(combo, "tt"), sdc=sdc, work=tmp_path)
    assert r["max_cap_violations"] > 0 and r["max_slew_violations"] > 0
    bad = verdict(_signed(r))
    assert any("max cap violations" in b for b in bad) and any("max slew violations" in b for b in bad)


@pytest.mark.damage("Liberty copy OpenSTA warns about (sideways_unate)", "block timing verdict")
def test_liberty_warnings_fail_the_verdict(combo, tmp_path):
    bad_lib = tmp_path / "urow333__tt_025C_1v80.lib"
    bad_lib.write_text(liberty_of(combo, "tt").read_text().replace(
        "timing_sense : negative_unate;", "timing_sense : sideways_unate;", 1))
    r = sta(combo, "tt", bad_lib, work=tmp_path)
    assert r["liberty_warnings"]
    assert any("warnings on the Liberty" in b for b in verdict(_signed(r)))


def test_clean_combo_passes_the_new_checks(combo, tmp_path):
    r = sta(combo, "tt", liberty_of(combo, "tt"), work=tmp_path)
    assert verdict(_signed(r)) == [], r


# ---------------------------------------------------------------- allcells from the cell list

from urowlift.allcells import TEMPLATE, generate, hand_placed, kind  # noqa: E402


def test_allcells_instantiates_every_cell_of_the_list():
    from urowlift.platform import NO_PIN_ACCESS     # out while the router cannot reach them (unmet rows)
    v = generate("urow333")
    hand = hand_placed(TEMPLATE.read_text(), "urow333")
    for c in cells_of("urow333"):
        if c.startswith("tap_") or c in NO_PIN_ACCESS:
            continue
        assert c in hand or re.search(rf"\burow333__{c}\s+u_g_{c}\s*\(", v), f"{c} not placed"


@pytest.mark.damage("a new cell added to cells/ without touching allcells", "allcells generator")
def test_a_new_cell_is_placed_the_day_it_is_added(tmp_path):
    """A cell directory that did not exist when allcells.v.in was written (a
    flip-flop) gets an explicit instance, clocked by clk, its Q on o[]."""
    src = ROOT / "cells/urow272"
    dst = tmp_path / "cells/urow272"
    for c in cells_of("urow333"):
        (dst / c).mkdir(parents=True)
        for ext in (".v",):
            (dst / c / f"{c}{ext}").write_text((src / c / f"{c}{ext}").read_text())
        (dst / c / f"urow272__{c}.mag").write_text("")
    new = dst / "dfxtp_9"
    new.mkdir()
    (new / "urow272__dfxtp_9.mag").write_text("")
    (new / "dfxtp_9.v").write_text(
        "module urow272__dfxtp_9 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);\n"
        "  input CLK, D;\n  output Q;\n"
        "`ifdef USE_POWER_PINS\n  inout VGND, VNB, VPB, VPWR;\n`endif\n"
        "  reg Q;\n  always @(posedge CLK) Q <= D;\nendmodule\n")
    v = generate("urow333", TEMPLATE, root=tmp_path)
    m = re.search(r"urow333__dfxtp_9 u_g_dfxtp_9 \((.*)\);", v)
    assert m, "the new cell is not instantiated"
    assert ".CLK(clk)" in m.group(1) and re.search(r"\.D\(g\[\d\]\)", m.group(1))
    assert re.search(r"assign o\[\d+\] = u_g_dfxtp_9_Q;", v)


@pytest.mark.parametrize("ins,outs,want", [
    (["A", "B"], ["Y"], "comb"), (["CLK", "D"], ["Q"], "flop"), (["CLK", "D", "RESET_B"], ["Q", "Q_N"], "flop"),
    (["D", "GATE"], ["Q"], "latch"), (["CLK", "GATE", "SCE"], ["GCLK"], "gate"),
    ([f"A{i}" for i in range(8)] + ["CLK"], ["X"], "domino"), (["DIODE"], [], "diode"), ([], [], "phys"),
    ([], ["HI", "LO"], "comb")])
def test_allcells_kinds(ins, outs, want):
    assert kind(ins, outs) == want
