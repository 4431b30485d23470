"""Characterisation: the committed Liberty and Verilog are readable by the
tools, and an independent bench agrees with the tables."""
import re
import subprocess

import pytest

from urowlift import ROOT, liberty
from urowlift.char_seq import family
from urowlift.characterize import CORNERS
from urowlift.compare_rows import measure
from urowlift.signoff import cells_of

LIBS = ["urow272", "urow333"]
LIBFILES = [(l, c) for l in LIBS for c in CORNERS]


def _lib(lib, corner):
    return ROOT / "lib" / lib / f"{lib}__{corner}.lib"


@pytest.mark.parametrize("lib,corner", LIBFILES)
def test_opensta_reads_liberty_without_warnings(lib, corner, tmp_path):
    f = _lib(lib, corner)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {f}\nputs READ_OK\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert "READ_OK" in out, out
    assert "Warning" not in out and "Error" not in out, out


def test_opensta_warns_on_a_broken_liberty(tmp_path):
    """The check above can fail: a damaged copy makes OpenSTA complain."""
    text = _lib("urow272", "tt_025C_1v80").read_text().replace("timing_sense : negative_unate;",
                                                                 "timing_sense : sideways_unate;", 1)
    (tmp_path / "bad.lib").write_text(text)
    (tmp_path / "read.tcl").write_text(f"read_liberty {tmp_path / 'bad.lib'}\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")],
                       capture_output=True, text=True, timeout=120)
    assert "Warning" in r.stdout + r.stderr or "Error" in r.stdout + r.stderr


ARC_CELLS = [(l, c) for l in LIBS for c in cells_of(l)
             if c.startswith(("inv_", "buf_", "clkbuf_", "dl", "sdl", "domor8_"))]


def _bench_vs_table(lib, name, m, scale=1.0):
    """(table rise, bench rise, table fall, bench fall) in ps for compare_rows' arc, or
    fall None for an arc that only rises (domino A0 -> X in evaluate)."""
    a, y = m["arc"].split("->")
    cell = liberty.read(_lib(lib, "tt_025C_1v80")).one("cell", f"{lib}__{name}")
    t = [t for t in cell.one("pin", y).find("timing") if t.attrs["related_pin"] == a
         and t.attrs["timing_type"] in ("combinational", "combinational_rise")]
    assert len(t) == 1, f"{lib}__{name}: no combinational {a} -> {y} arc"
    t = t[0]
    rise = liberty.lookup(t.one("cell_rise"), 0.0375, 0.010) * 1e3 * scale
    inv = t.attrs["timing_sense"] == "negative_unate"
    bench_rise, bench_fall = (m["d2"], m["d1"]) if inv else (m["d1"], m["d2"])
    if t.attrs["timing_type"] == "combinational_rise":
        return rise, bench_rise, None, None
    fall = liberty.lookup(t.one("cell_fall"), 0.0375, 0.010) * 1e3 * scale
    return rise, bench_rise, fall, bench_fall


@pytest.mark.parametrize("lib,name", ARC_CELLS)
def test_independent_bench_agrees_with_the_table(lib, name):
    """compare_rows' own ngspice bench (not the characteriser) at 50 ps
    (10-90 %, i.e. 37.5 ps 20-80 %) and 10 fF, against the tt table: within 10 %.
    One arc per cell: the logic cells' A -> Y/X, the latches' D -> Q (open), the clock
    gates' CLK -> GCLK (enabled), the domino gates' A0 -> X (rise, in evaluate)."""
    m = measure(lib, name)
    rise, bench_rise, fall, bench_fall = _bench_vs_table(lib, name, m)
    assert abs(rise / bench_rise - 1) < 0.10, (rise, bench_rise)
    if fall is not None:
        assert abs(fall / bench_fall - 1) < 0.10, (fall, bench_fall)


# The halved-delay damage runs the real re-simulation check (urowlift.arccheck) on a
# damaged copy of a real Liberty file: tests/test_arccheck.py.


@pytest.mark.parametrize("lib", LIBS)
def test_verilog_models_compile(lib, tmp_path):
    for f, flags in ((f"{lib}.v", []), (f"{lib}_timing.v", ["-gspecify"])):
        for power in ([], ["-DUSE_POWER_PINS"]):
            r = subprocess.run(["iverilog", *flags, *power, "-o", str(tmp_path / "x.vvp"),
                                str(ROOT / "lib" / lib / f)], capture_output=True, text=True)
            assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("lib,name", [(l, c) for l, c in ARC_CELLS if not family(c)])
def test_timing_model_delays_follow_the_specify_block(lib, name, tmp_path):
    """Simulate each timing model: the output moves the specify delay after the input."""
    import re
    text = (ROOT / "lib" / lib / f"{lib}_timing.v").read_text()
    block = text[text.index(f"module {lib}__{name} "):]
    block = block[:block.index("endmodule")]
    rise, fall = map(float, re.search(r"\) = \(([\d.]+), ([\d.]+)\);", block).groups())
    out = "Y" if name.startswith("inv") else "X"
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb; reg A = 0; wire {out};
  {lib}__{name} dut (.A(A), .{out}({out}));
  initial begin #5 A = 1; #5 A = 0; #5 $finish; end
  always @({out}) $display("T %0.4f %b", $realtime, {out});
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tb), str(ROOT / "lib" / lib / f"{lib}_timing.v")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    ev = [(float(t), v) for t, v in re.findall(r"T ([\d.]+) ([01x])", r.stdout)]
    inv = name.startswith("inv")
    first = fall if inv else rise      # A rises at 5 ns
    second = rise if inv else fall     # A falls at 10 ns
    times = [t for t, v in ev if t > 1]
    assert len(times) == 2, r.stdout
    assert times[0] == pytest.approx(5 + first, abs=1e-3)
    assert times[1] == pytest.approx(10 + second, abs=1e-3)


@pytest.mark.parametrize("lib", LIBS)
def test_every_cell_has_its_datasheet_and_it_is_current(lib):
    """docs/datasheets/<lib>/<cell>.md exists for every cell and equals what
    the committed Liberty and layout give now."""
    from urowlift.datasheet import page
    for name in cells_of(lib):
        md, lay, sym = page(lib, name)
        d = ROOT / "docs" / "datasheets" / lib
        assert (d / f"{name}.md").read_text() == md, f"{lib}/{name}.md is stale: make lib"
        assert (d / "img" / f"{name}.svg").read_text() == lay
        assert (d / "img" / f"{name}.sym.svg").read_text() == sym


@pytest.mark.parametrize("lib", LIBS)
def test_yosys_maps_onto_our_cells(lib, tmp_path):
    """Yosys/ABC read the Liberty and map a netlist onto our cells."""
    (tmp_path / "t.v").write_text("module top(input a, output y); assign y = ~a; endmodule\n")
    f = _lib(lib, "tt_025C_1v80")
    r = subprocess.run(["yosys", "-p", f"read_verilog {tmp_path / 't.v'}; synth -top top; "
                        f"abc -liberty {f}; stat -liberty {f}"],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path,
                       env={**__import__('os').environ, "TMPDIR": "/tmp"})
    assert r.returncode == 0, r.stderr[-2000:]
    assert re.search(rf"{lib}__(clk)?inv_\d", r.stdout), r.stdout[-2000:]     # an inverter of ours


def _sta_clocked(lib, lib_file, tmp_path) -> str:
    nl = tmp_path / "top.v"
    nl.write_text(f"""module top (clk, en, d, x);
  input clk, en, d; output x; wire g, q;
  {lib}__dlclkp_1 icg (.CLK(clk), .GATE(en), .GCLK(g));
  {lib}__dlxtp_1 lat (.D(d), .GATE(g), .Q(q));
  {lib}__domor8_cd_1 dom (.A0(q), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0),
    .A6(1'b0), .A7(1'b0), .CLK(clk), .X(x));
endmodule
""")
    (tmp_path / "t.tcl").write_text(f"""read_liberty {lib_file}
read_verilog {nl}
link_design top
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {{en d}}]
set_output_delay 0.2 -clock clk [get_ports x]
report_checks -path_delay max -through [get_pins lat/Q] -to [get_pins dom/A0]
report_checks -path_delay min -to [get_pins lat/D]
report_checks -path_delay max -to [get_pins icg/GATE]
puts DONE
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                       capture_output=True, text=True, timeout=120)
    return r.stdout + r.stderr


@pytest.mark.damage("domino setup_rising groups removed from the Liberty", "OpenSTA domino input check")
def test_opensta_misses_the_domino_check_without_its_group(tmp_path):
    """Planted fault: without the setup_rising groups the domino input is no
    timing end point, so the check the test above asserts is gone."""
    import re
    text = _lib("urow272", "tt_025C_1v80").read_text()
    bad = re.sub(r"\n      timing \(\) \{\n        related_pin : \"CLK\";\n        timing_type : setup_rising;"
                 r".*?\n      \}", "", text, flags=re.S)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    out = _sta_clocked("urow272", tmp_path / "bad.lib", tmp_path)
    assert "library setup time" not in out.split("Endpoint: dom")[-1], out


def _sta_half_cycle(lib_file, tmp_path):
    """An input latch that opens on the falling edge (dlxtn_1, as in the blocks)
    feeding a domino gate that evaluates on the next rising edge."""
    nl = tmp_path / "half.v"
    nl.write_text("""module top (clk, d, x);
  input clk, d; output x; wire q;
  urow333__dlxtn_1 lat (.D(d), .GATE_N(clk), .Q(q));
  urow333__domor8_cdf_1 dom (.A0(q), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0),
    .A6(1'b0), .A7(1'b0), .CLK(clk), .X(x));
endmodule
""")
    (tmp_path / "half.tcl").write_text(f"""read_liberty {lib_file}
read_verilog {nl}
link_design top
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports d]
report_checks -path_delay max -to [get_pins dom/A0] -format end
puts "WS [sta::format_time [sta::worst_slack_cmd max] 4]"
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "half.tcl")],
                       capture_output=True, text=True, timeout=120)
    m = re.search(r"^WS (\S+)", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    return float(m.group(1))


def test_domino_input_from_a_falling_edge_latch_is_checked_at_the_next_evaluate(tmp_path):
    """The latch opens at 1 ns and its Q reaches A0 in about 0.3 ns; the gate
    evaluates at 2 ns: a positive slack of most of a half period."""
    ws = _sta_half_cycle(_lib("urow333", "tt_025C_1v80"), tmp_path)
    assert 0.2 < ws < 1.0, ws


@pytest.mark.damage("domino input check written as non_seq_setup_rising", "OpenSTA edge pairing (half-cycle path)")
def test_non_sequential_domino_check_pairs_the_wrong_edge(tmp_path):
    """Planted fault: as non_seq_* the same path is checked against the rising
    edge of the launching cycle, a false violation of about a half period."""
    text = _lib("urow333", "tt_025C_1v80").read_text()
    bad = re.sub(r"(related_pin : \"CLK\";\n\s+timing_type : )(setup|hold)_rising", r"\1non_seq_\2_rising", text)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    assert _sta_half_cycle(tmp_path / "bad.lib", tmp_path) < 0


@pytest.mark.parametrize("lib", LIBS)
def test_opensta_times_every_clocked_family(lib, tmp_path):
    """OpenSTA reads the Liberty, links a netlist with a clock gate driving a latch
    feeding a domino gate, and times it with the clocked cells' arcs and checks, with
    no warning."""
    out = _sta_clocked(lib, _lib(lib, "tt_025C_1v80"), tmp_path)
    assert "DONE" in out and "Warning" not in out and "Error" not in out, out
    assert out.count("slack (") == 3, out
    # the latch's D -> Q arc into the domino input's setup on CLK, the latch's
    # hold, and the clock gate's enable as a clock-gating check
    dom, rest = out.split("Endpoint: lat", 1)
    for want in ("lat/Q (", "dom/A0 (", "library setup time"):
        assert want in dom, (want, out)
    for want in ("library hold time", "clock gating-check end-point"):
        assert want in rest, (want, out)


RTL_ENABLED_BANK = """module top (input clk, input en, input [7:0] d, output reg [7:0] q);
  always @(posedge clk) if (en) q <= d;
endmodule
"""


def _clockgate(lib_file, tmp_path):
    (tmp_path / "bank.v").write_text(RTL_ENABLED_BANK)
    r = subprocess.run(["yosys", "-p", f"read_verilog {tmp_path / 'bank.v'}; synth -top top; "
                        f"clockgate -liberty {lib_file}; stat"],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path,
                       env={**__import__('os').environ, "TMPDIR": "/tmp"})
    assert r.returncode == 0, r.stderr[-2000:]
    return r.stdout


@pytest.mark.parametrize("lib", LIBS)
def test_yosys_clockgate_uses_our_clock_gate(lib, tmp_path):
    """Yosys's clockgate pass finds our integrated clock gate from the Liberty alone
    (clock_gating_integrated_cell and the clock_gate_*_pin attributes) and gates the
    enabled register bank with it."""
    out = _clockgate(_lib(lib, "tt_025C_1v80"), tmp_path)
    assert f"Selected rising edge ICG \\{lib}__dlclkp_1" in out, out[-3000:]
    assert "Converted 8 FFs" in out
    stat = out[out.rindex("Printing statistics"):]
    assert f"{lib}__dlclkp_1" in stat


def test_yosys_clockgate_finds_nothing_without_the_icg_attribute(tmp_path):
    """Planted fault: a copy without clock_gating_integrated_cell gives Yosys no clock gate."""
    text = _lib("urow333", "tt_025C_1v80").read_text()
    bad = "\n".join(l for l in text.splitlines() if "clock_gating_integrated_cell" not in l)
    (tmp_path / "bad.lib").write_text(bad + "\n")
    out = _clockgate(tmp_path / "bad.lib", tmp_path)
    assert "dlclkp" not in out[out.rindex("Printing statistics"):]


def _inverter_edge(tmp_path, models_line: str, vdd: float) -> str:
    """An extracted inv_1 driving 10 fF: delay, slew and energy, printed to 10 digits."""
    from urowlift.sim import _bench_netlist, _run_ngspice, read_subckt
    sub = read_subckt(ROOT / "build/urow272/ext/urow272__inv_1.spice", "urow272__inv_1")
    bench, ports = _bench_netlist(sub, tmp_path)
    net = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "VSUBS": "0"}
    deck = f"""* cut vs full
{models_line}
.include {bench.name}
.temp 25
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
X1 {' '.join(net[p] for p in ports)} {sub.name}
C1 y 0 10f
.control
option numdgt=10
tran 5p 5n 0 50p
meas tran d1 trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran d2 trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
meas tran e integ i(vdd) from=0 to=5n
.endc
.end
"""
    log = _run_ngspice(deck, tmp_path, "edge")
    return "\n".join(l for l in log.splitlines() if l.startswith(("d1 ", "d2 ", "e ")))


@pytest.mark.parametrize("section,vdd", [("tt", 1.8), ("ss", 1.6), ("ff", 1.95)])
def test_cut_model_file_simulates_like_the_kit_library(section, vdd, tmp_path):
    """The characteriser's cut-down model file (urowlift.models) gives the same figures,
    to the last printed digit, as the kit's full .lib section."""
    from urowlift import models
    cut = models.write(section, tmp_path / f"models_{section}.spice")
    full = _inverter_edge(tmp_path, f".lib {models.combined() / 'sky130.lib.spice'} {section}", vdd)
    mine = _inverter_edge(tmp_path, f".include {cut}", vdd)
    assert full.count("\n") == 2 and mine == full, (full, mine)


def test_cut_model_file_of_another_corner_is_caught(tmp_path):
    """Planted fault: the ff cut file in a tt run does not pass for the tt library."""
    from urowlift import models
    cut = models.write("ff", tmp_path / "models_ff.spice")
    full = _inverter_edge(tmp_path, f".lib {models.combined() / 'sky130.lib.spice'} tt", 1.8)
    assert _inverter_edge(tmp_path, f".include {cut}", 1.8) != full


def test_corner_parts_renumber_to_the_whole_plan():
    """make lib runs each corner as characterize.PARTS sessions; the clocked cells'
    figures come back by slot and must land on the slots the Liberty writer's Plan
    gives the same (cell, role, loop).  Planted fault: the parts' numbers kept as
    they are put figures on the wrong cells."""
    from urowlift import characterize as C, char_seq
    names = ["dlxtp_1", "dlclkp_1", "dfxtp_1", "inv_1"]
    cells = [C.classify(lib, n, ROOT / "build" / "char" / "models" / f"{lib}__{n}")
             for lib in C.LIBS for n in names]
    split = C.parts_of(cells, 2)
    assert all(split) and sum(map(len, split)) == len(cells)
    for part in split:       # a cell and its twin in the other library share a part
        assert {ci.name for ci in part if ci.lib == "urow272"} == {ci.name for ci in part if ci.lib == "urow333"}

    def fake(part):
        plan = char_seq.Plan(part, 1.8)
        return {"arcs": {}, "leak": {}, "notes": [], "seconds": 1.0, "cpu": 1.0,
                "seq": {"delay": {n: (s[0].full, s[1], s[2]) for n, s in enumerate(plan.slots)}}}
    merged = C.merge_parts(cells, 1.8, [(p, fake(p)) for p in split])
    whole = char_seq.Plan(cells, 1.8)
    assert merged["seq"]["delay"] == {n: (s[0].full, s[1], s[2]) for n, s in enumerate(whole.slots)}
    kept = {}
    for p in split:
        kept.update(fake(p)["seq"]["delay"])
    assert kept != merged["seq"]["delay"]
