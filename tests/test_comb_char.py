"""Multi-input combinational cells in the characteriser (characterize kind "comb",
urowlift.logic): the function, arcs and conditions as the kit's hs library writes them,
and a characterised cell (the 2-input NAND stand-in of tests/cases) that OpenSTA reads,
Yosys/ABC maps onto and an independent fixed-step bench agrees with; the same bench
over every multi-input cell of the committed Liberty."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from urowlift import ROOT, liberty, logic, models
from urowlift import characterize as C
from urowlift.char_seq import family
from urowlift.sim import _bench_netlist, _run_ngspice, read_subckt
from urowlift.signoff import cells_of

CASES = ROOT / "tests" / "cases"
HS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
TT = "tt_025C_1v80"
LIBS = ["urow272", "urow333"]

# truth tables of kit functions (inputs in the kit's pin order)
KIT = {
    "nand2_1": (["A", "B"], lambda a, b: not (a and b)),
    "nand3_1": (["A", "B", "C"], lambda a, b, c: not (a and b and c)),
    "nor2_1": (["A", "B"], lambda a, b: not (a or b)),
    "nand2b_1": (["A_N", "B"], lambda a, b: not ((not a) and b)),
    "xor2_1": (["A", "B"], lambda a, b: a != b),
    "xnor2_1": (["A", "B"], lambda a, b: a == b),
    "mux2_1": (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
    "mux2i_1": (["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0)),
    "a21oi_1": (["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "o21ai_1": (["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 or a2) and b1)),
    "a22oi_1": (["A1", "A2", "B1", "B2"], lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2))),
    "o211ai_1": (["A1", "A2", "B1", "C1"], lambda a1, a2, b1, c1: not ((a1 or a2) and b1 and c1)),
    "maj3_1": (["A", "B", "C"], lambda a, b, c: (a + b + c) >= 2),
}


def _table(ins, f):
    return {v: {"Y": int(bool(f(*[(v >> i) & 1 for i in range(len(ins))])))} for v in range(1 << len(ins))}


def _hs_cell(name: str) -> liberty.Group:
    text = HS.read_text()
    i = text.index(f'cell ("sky130_fd_sc_hs__{name}")')
    j = text.find("\n    cell (", i + 10)
    return liberty.parse("library (x) {\n" + text[i:j if j > 0 else None] + "\n}\n").groups[0]


def _ours(ins, f):
    t = _table(ins, f)
    arcs = logic.arcs(t, ins, ["Y"])
    timing = set()
    for a in arcs:
        several = sum(1 for b in arcs if b.pin == a.pin) > 1
        timing.add((a.pin, logic.state_text(a.side) if several else "", a.sense))
    power = {}
    for a in arcs:
        power.setdefault((a.pin, a.sense), []).append(a.side)
    power = {(p, frozenset(_terms(logic.union_text(s)))) for (p, _), s in power.items()}
    return logic.function(t, ins, "Y"), timing, power


def _kit(name):
    cell = _hs_cell(name)
    out = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"][0]
    timing = {(t.attrs["related_pin"], t.attrs.get("when", ""), t.attrs["timing_sense"]) for t in out.find("timing")}
    power = {(w.attrs["related_pin"], frozenset(_terms(w.attrs.get("when", ""))))
             for w in out.find("internal_power")}
    return out.attrs["function"], timing, power


def _terms(fn: str) -> set:
    """The terms of a sum of products (the kit's term order is not one rule)."""
    return set(fn.split(" | ")) if fn else set()


@pytest.mark.parametrize("name", sorted(KIT))
def test_function_arcs_and_conditions_are_the_kits(name):
    """From the truth table alone: the Liberty function (same terms), one timing arc per
    sensitising state with the kit's when/sdf_cond and senses, and the kit's
    internal_power conditions, against sky130_fd_sc_hs's own Liberty."""
    ins, f = KIT[name]
    fn, timing, power = _ours(ins, f)
    kfn, ktiming, kpower = _kit(name)
    assert _terms(fn) == _terms(kfn), (fn, kfn)
    assert timing == ktiming, (sorted(timing), sorted(ktiming))
    assert power == kpower, (sorted(power), sorted(kpower))


@pytest.mark.damage("mux select read inverted", "arcs and conditions against the kit's Liberty")
def test_a_wrong_truth_table_is_caught():
    """Planted fault: the mux with its select inverted gives the other conditions."""
    _, timing, power = _ours(["A0", "A1", "S"], lambda a0, a1, s: a0 if s else a1)
    _, ktiming, kpower = _kit("mux2_1")
    assert timing != ktiming and power != kpower


# ------------------------------------------------------------ a characterised NAND

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    """The tests/cases 2-input NAND characterised at tt (the full 7 x 7 grid), as a cell
    of urow272: (CellInfo, the run's result, its Liberty cell text, the Liberty file
    with it added to the committed tt library)."""
    w = tmp_path_factory.mktemp("nand2")
    ci = C.classify("urow272", "nand2_1", w / "model", ext=CASES / "sim_nand2_1.spice",
                    model_path=CASES / "sim_nand2_1.v", area=2.3)
    assert ci.kind == "comb", ci.note
    res = C.run_corner(TT, [ci], work=w / "run")
    text = C.liberty("urow272", TT, [ci], res)
    cell = text[text.index('  cell ("urow272__nand2_1")'):text.rindex("}")]
    base = (ROOT / "lib/urow272" / f"urow272__{TT}.lib").read_text().rstrip()
    assert base.endswith("}")
    # the library has its own nand2_1 now: the test's cell takes its place (a second
    # cell of one name stops ABC)
    if '  cell ("urow272__nand2_1")' in base:
        i = base.index('  cell ("urow272__nand2_1")')
        j = base.find('\n  cell ("', i + 1)
        base = base[:i] + (base[j + 1:] if j > 0 else base[-1:])
    merged = w / "merged.lib"
    merged.write_text(base[:-1] + cell + "}\n")
    return ci, res, text, merged


def test_nand_has_two_negative_arcs(nand2):
    ci, _, text, _ = nand2
    assert ci.functions == {"Y": "(!A) | (!B)"}
    cell = liberty.parse(text).one("cell", "urow272__nand2_1")
    t = cell.one("pin", "Y").find("timing")
    assert [(x.attrs["related_pin"], x.attrs["timing_sense"]) for x in t] == \
        [("A", "negative_unate"), ("B", "negative_unate")]
    assert [w.attrs["when"] for w in cell.one("pin", "Y").find("internal_power")] == ["(B)", "(A)"]
    assert [g.attrs["when"] for g in cell.find("leakage_power")] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    for p in ("A", "B"):
        assert 0.001 < float(cell.one("pin", p).attrs["capacitance"]) < 0.01


def _sta(lib_file: Path, tmp_path: Path, extra: str = "") -> str:
    (tmp_path / "t.tcl").write_text(f"read_liberty {lib_file}\n{extra}puts DONE\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                       capture_output=True, text=True, timeout=120)
    return r.stdout + r.stderr


def test_opensta_reads_and_times_the_nand(nand2, tmp_path):
    (tmp_path / "n.v").write_text("module top (a, b, y); input a, b; output y;\n"
                                  "  urow272__nand2_1 u (.A(a), .B(b), .Y(y));\nendmodule\n")
    out = _sta(nand2[3], tmp_path, f"read_verilog {tmp_path / 'n.v'}\nlink_design top\n"
               "set_input_transition 0.05 [all_inputs]\nset_load 0.01 [all_outputs]\n"
               "report_dcalc -from u/B -to u/Y\n")
    assert "DONE" in out and "Warning" not in out and "Error" not in out, out
    assert "Cell: urow272__nand2_1" in out and "B ^ -> Y v" in out and "B v -> Y ^" in out, out


def test_yosys_abc_maps_onto_the_nand(nand2, tmp_path):
    # a NAND of two: with the whole library beside it (nand3/4 and the complex gates
    # take wider functions) ABC has one cell for it, the characterised one
    (tmp_path / "g.v").write_text("module top(input a, b, output y); "
                                  "assign y = ~(a & b); endmodule\n")
    lib = nand2[3]
    r = subprocess.run(["yosys", "-p", f"read_verilog {tmp_path / 'g.v'}; synth -top top; "
                        f"abc -liberty {lib}; stat -liberty {lib}"],
                       capture_output=True, text=True, timeout=300, cwd=tmp_path,
                       env={**os.environ, "TMPDIR": "/tmp"})
    assert r.returncode == 0, r.stderr[-2000:]
    stat = r.stdout[r.stdout.rindex("Printing statistics"):]
    assert "urow272__nand2_1" in stat, stat
    assert "$_" not in stat, stat          # no generic cell left


# ------------------------------------------------------------ independent bench

VDD, LOAD, RAMP = 1.8, 10e-15, 50e-12 / 0.8      # 50 ps 10-90 %: a 62.5 ps linear ramp


def bench(netlist: Path, cell: str, arcs: list, work: Path) -> list[tuple[float, float]]:
    """An independent fixed-step (1 ps) ngspice bench, not the characteriser's: each arc
    (pin, output, {side pin: level}) in an instance of its own, the pin rising at 1 ns and
    falling at 3 ns, 10 fF.  Returns (output rise, output fall) delays in ps, 50 %-50 %."""
    work.mkdir(parents=True, exist_ok=True)
    sub = read_subckt(netlist, cell)
    dut, ports = _bench_netlist(sub, work)
    cut = models.write("tt", work / "models_tt.spice")
    lines = [f"* independent bench {cell}", f".include {cut}", f".include {dut.name}", ".temp 25",
             f"Vdd vdd 0 {VDD}"]
    meas = []
    for k, (pin, out, side) in enumerate(arcs):
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "VSUBS": "0",
               pin: f"a{k}", out: f"y{k}"}
        for p in sub.ports:
            if p in side:
                net[p] = "vdd" if side[p] else "0"
        lines += [f"Va{k} a{k} 0 pwl(0 0 1n 0 {1e-9 + RAMP:.4g} {VDD} 3n {VDD} {3e-9 + RAMP:.4g} 0)",
                  f"X{k} {' '.join(net.get(p, f'n{k}_{p}') for p in ports)} {sub.name}",
                  f"C{k} y{k} 0 {LOAD}"]
        meas += [f".meas tran r{k} trig v(a{k}) val={VDD / 2} rise=1 targ v(y{k}) val={VDD / 2} cross=1",
                 f".meas tran f{k} trig v(a{k}) val={VDD / 2} fall=1 targ v(y{k}) val={VDD / 2} cross=2"]
    deck = "\n".join(lines + [".tran 1p 5n", *meas, ".end"]) + "\n"
    log = _run_ngspice(deck, work, "bench")
    got = {}
    for m in re.finditer(r"^([rf]\d+)\s*=\s*(\S+)", log, re.M):
        got[m.group(1)] = float(m.group(2)) * 1e12
    out = []
    for k in range(len(arcs)):
        assert f"r{k}" in got and f"f{k}" in got, log[-3000:]
        out.append((got[f"r{k}"], got[f"f{k}"]))
    return out


def _liberty_arcs(cell: liberty.Group) -> list:
    """Every combinational arc of the cell with its sensitising state, from the Liberty
    alone: the when, or (one state only) the state under which the function passes the pin."""
    ins = [p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"]
    arcs = []
    for y in [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]:
        fn = y.attrs["function"]
        for t in y.find("timing"):
            a = t.attrs["related_pin"]
            side = [p for p in ins if p != a]
            if "when" in t.attrs:
                st = {lit.lstrip("!"): int(not lit.startswith("!")) for lit in t.attrs["when"].strip("()").split("&")}
            else:
                ok = []
                for s in range(1 << len(side)):
                    env = {p: bool((s >> k) & 1) for k, p in enumerate(side)}
                    vals = [_eval(fn, {**env, a: x}) for x in (False, True)]
                    if vals[0] != vals[1]:
                        ok.append({p: int(v) for p, v in env.items()})
                assert len(ok) == 1, (cell.args, a, ok)
                st = ok[0]
            inv = t.attrs["timing_sense"] == "negative_unate"
            arcs.append((a, y.args[0], st, inv, t))
    return arcs


def _eval(fn: str, env: dict) -> bool:
    return bool(eval(fn.replace("!", " not ").replace("&", " and ").replace("|", " or "),
                     {"__builtins__": {}}, env))


def _compare(cell: liberty.Group, netlist: Path, work: Path, scale: float = 1.0) -> list[str]:
    """Bench against the table (50 ps 10-90 % = 37.5 ps 20-80 %, 10 fF) for every arc:
    the misses beyond 10 %."""
    arcs = _liberty_arcs(cell)
    got = bench(netlist, cell.args[0], [(a, y, st) for a, y, st, _, _ in arcs], work)
    bad = []
    for (a, y, st, inv, t), (r, f) in zip(arcs, got):
        # the first output edge follows the input's rise: a fall if the arc inverts
        b_rise, b_fall = (f, r) if inv else (r, f)
        t_rise = liberty.lookup(t.one("cell_rise"), 0.0375, 0.010) * 1e3 * scale
        t_fall = liberty.lookup(t.one("cell_fall"), 0.0375, 0.010) * 1e3 * scale
        for what, tb, bb in (("rise", t_rise, b_rise), ("fall", t_fall, b_fall)):
            if abs(tb / bb - 1) >= 0.10:
                bad.append(f"{cell.args[0]} {a}->{y} {st} {what}: table {tb:.1f} ps, bench {bb:.1f} ps")
    return bad


def test_independent_bench_agrees_with_the_nand_table(nand2, tmp_path):
    cell = liberty.parse(nand2[2]).one("cell", "urow272__nand2_1")
    assert _compare(cell, CASES / "sim_nand2_1.spice", tmp_path) == []


@pytest.mark.damage("multi-input cell delay halved", "independent bench vs table (multi-input arcs)")
def test_a_halved_nand_table_is_caught(nand2, tmp_path):
    cell = liberty.parse(nand2[2]).one("cell", "urow272__nand2_1")
    assert len(_compare(cell, CASES / "sim_nand2_1.spice", tmp_path, scale=0.5)) == 4


def multi_input_cells(lib: str) -> list[str]:
    return [n for n in cells_of(lib) if not family(n)
            and len(C.read_model(C.signoff_cell(lib, n).src / f"{n}.v",
                                 f"{lib}__{n}").inputs) > 1]


@pytest.mark.parametrize("lib", LIBS)
def test_independent_bench_agrees_with_every_multi_input_cell(lib, tmp_path):
    """Every arc (each sensitising state) of every multi-input combinational cell of the
    committed tt Liberty, against the bench above: within 10 %."""
    tt = liberty.read(ROOT / "lib" / lib / f"{lib}__{TT}.lib")
    bad = []
    for name in multi_input_cells(lib):
        full = f"{lib}__{name}"
        found = tt.find("cell", full)
        assert found, f"{full} is not in the tt Liberty: make lib"
        bad += _compare(found[0], ROOT / "build" / lib / "ext" / f"{full}.spice", tmp_path / name)
    assert not bad, "\n".join(bad)


def test_timing_model_of_the_nand_follows_its_specify_block(nand2, tmp_path):
    ci, res, text, _ = nand2
    v = C.verilog_timing("urow272", [ci], res, text)
    block = v[v.index("module urow272__nand2_1 "):]
    fall_a = float(re.search(r"\(A -=> Y\) = \(([\d.]+), ([\d.]+)\)", block).group(2))
    rise_b = float(re.search(r"\(B -=> Y\) = \(([\d.]+), ([\d.]+)\)", block).group(1))
    (tmp_path / "m.v").write_text(v)
    (tmp_path / "tb.v").write_text("""`timescale 1ns/1ps
module tb; reg A = 0, B = 1; wire Y;
  urow272__nand2_1 dut (.A(A), .B(B), .Y(Y));
  initial begin #5 A = 1; #5 B = 0; #5 $finish; end
  always @(Y) $display("T %0.4f %b", $realtime, Y);
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tmp_path / "tb.v"), str(tmp_path / "m.v")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    ev = [(float(t), x) for t, x in re.findall(r"T ([\d.]+) ([01x])", r.stdout) if float(t) > 1]
    assert ev == [(pytest.approx(5 + fall_a, abs=1e-3), "0"), (pytest.approx(10 + rise_b, abs=1e-3), "1")], r.stdout


def test_datasheet_lists_every_arc(nand2):
    from urowlift.datasheet import multi_arc_section
    cell = liberty.parse(nand2[2]).one("cell", "urow272__nand2_1")
    md = "\n".join(multi_arc_section({TT: cell}))
    assert md.count(f"| {TT} | Y | A | - | negative |") == 3
    assert md.count(f"| {TT} | Y | B | - | negative |") == 3
