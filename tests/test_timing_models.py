"""Timing models of the clocked cells (lib/<lib>/<lib>_timing.v) in Icarus Verilog:
the specify delays show at the output, and a violated check (setup of a latch or a
clock gate or a flip-flop, hold of a domino input) turns the output to x.  Icarus parses $setuphold
and $width but does not run them; the models repeat the limits in plain Verilog for
it (`ifdef __ICARUS__), and the planted fault below removes that block."""
import re
import subprocess

import pytest

from urowlift import ROOT
from urowlift.char_seq import family
from urowlift.signoff import cells_of

LIBS = ["urow272", "urow333"]
SEQ = [(l, c) for l in LIBS for c in cells_of(l) if family(c)]


def _module(text: str, full: str) -> str:
    block = text[text.index(f"module {full} "):]
    return block[:block.index("endmodule") + len("endmodule")]


def _num(block: str, pattern: str) -> float:
    m = re.search(pattern, block)
    assert m, pattern
    return float(m.group(1))


def _bench(name: str, full: str, block: str) -> tuple[str, str, list]:
    """(testbench, output pin, expectations): expectations are (time, value) pairs the
    output must show (value 'x' once the violation has happened)."""
    kind = family(name)
    if kind == "latch":
        en = "GATE_N" if "GATE_N" in block.split(";")[0] else "GATE"
        on, off = ("0", "1") if en == "GATE_N" else ("1", "0")
        dr = _num(block, r"\(D => Q\) = \(([\d.]+)")
        ef = _num(block, rf"{en} => \(Q \+: D\)\) = \([\d.]+, ([\d.]+)")
        close = "negedge" if en == "GATE" else "posedge"
        setup = _num(block, rf"\$setuphold\({close} {en}, negedge D, ([\d.]+)")
        assert setup > 0, "no positive setup limit to violate"
        rb = ".RESET_B(rb), " if "RESET_B" in block.split(";")[0] else ""
        conn = f"{rb}.D(d), .{en}(g), .Q(q)" + (", .Q_N()" if "Q_N" in block.split(";")[0] else "")
        stim = (f"d = 0; g = {on}; rb = 1;\n    #5 d = 1;\n    #5 g = {off};\n    #5 d = 0;\n"
                f"    #5 g = {on};\n    #10 d = 1;\n    #{10 - setup / 2:.4f} d = 0;\n    #{setup / 2:.4f} g = {off};\n")
        expect = [(5 + dr - 0.01, "0"), (5 + dr + 0.01, "1"), (20 + ef - 0.01, "1"), (20 + ef + 0.01, "0"),
                  (30 + dr + 0.01, "1"), (41, "x"), (45, "x")]
        return stim, conn, expect
    if kind == "gate":
        r = _num(block, r"\(CLK => GCLK\) = \(([\d.]+)")
        f = _num(block, r"\(CLK => GCLK\) = \([\d.]+, ([\d.]+)")
        setup = _num(block, r"\$setuphold\(posedge CLK, posedge GATE, ([\d.]+)")
        assert setup > 0, "no positive setup limit to violate"
        sce = ".SCE(1'b0), " if "SCE" in block.split(";")[0] else ""
        conn = f"{sce}.CLK(c), .GATE(g), .GCLK(q)"
        stim = (f"c = 0; g = 0;\n    #2 g = 1;\n    #3 c = 1;\n    #2 c = 0;\n    #1 g = 0;\n"
                f"    #2 c = 1;\n    #2 c = 0;\n    #{3 - setup / 2:.4f} g = 1;\n    #{setup / 2:.4f} c = 1;\n")
        expect = [(5 + r - 0.01, "0"), (5 + r + 0.01, "1"), (7 + f - 0.01, "1"), (7 + f + 0.01, "0"),
                  (11, "0"), (16, "x")]
        return stim, conn, expect
    if kind == "flop":
        r = _num(block, r"\(posedge CLK => \(Q \+: D\)\) = \(([\d.]+)")
        f = _num(block, r"\(posedge CLK => \(Q \+: D\)\) = \([\d.]+, ([\d.]+)")
        setup = _num(block, r"\$setuphold\(posedge CLK, posedge D, ([\d.]+)")
        assert setup > 0, "no positive setup limit to violate"
        head = block.split(";")[0]
        ports = set(re.findall(r"\w+", head))
        conn = ".CLK(c), .D(d), .Q(q)" + "".join(f", .{p}(1'b1)" for p in ("RESET_B", "SET_B") if p in ports)
        conn += ", .Q_N()" if "Q_N" in ports else ""
        stim = (f"c = 0; d = 0;\n    #5 d = 1;\n    #5 c = 1;\n    #5 c = 0; d = 0;\n    #5 c = 1;\n"
                f"    #5 c = 0;\n    #{5 - setup / 2:.4f} d = 1;\n    #{setup / 2:.4f} c = 1;\n")
        expect = [(10 + r - 0.01, "x"), (10 + r + 0.01, "1"), (20 + f - 0.01, "1"), (20 + f + 0.01, "0"),
                  (31, "x")]
        return stim, conn, expect
    # the driven data input: A0 of an OR8, A1 of an AND-OR (its term partner A2 held high)
    head = set(re.findall(r"\w+", block.split(";")[0]))
    data = sorted(p for p in head if re.fullmatch(r"[A-D]\d", p))
    a0 = data[0]
    d = _num(block, rf"\({a0} => X\) = \(([\d.]+)")
    cf = _num(block, r"\(CLK => X\) = \([\d.]+, ([\d.]+)")
    hold = _num(block, rf"\$hold\(posedge CLK, negedge {a0}, ([\d.]+)")
    assert hold > 0, "no positive hold limit to violate"
    low, high = "1'b0", "1'b1"
    side = {"A2": high} if name.startswith("doma") else {}
    ins = ", ".join(f".{p}({side.get(p, low)})" for p in data[1:])
    conn = f".{a0}(a), {ins}, .CLK(c), .X(q)"
    stim = (f"a = 0; c = 1;\n    #1 c = 0;\n    #4 c = 1;\n    #1 a = 1;\n    #2 c = 0;\n    #0.5 a = 0;\n"
            f"    #1.5 a = 1;\n    #0.5 c = 1;\n    #{hold / 2:.4f} a = 0;\n")
    expect = [(6 + d - 0.01, "0"), (6 + d + 0.01, "1"), (8 + cf - 0.01, "1"), (8 + cf + 0.01, "0"), (12, "x")]
    return stim, conn, expect


def _simulate(tmp_path, model: str, full: str, stim: str, conn: str) -> list[tuple[float, str]]:
    (tmp_path / "m.v").write_text("`timescale 1ns/1ps\n" + model + "\n")
    (tmp_path / "tb.v").write_text(f"""`timescale 1ns/1ps
module tb; reg d, g, rb, c, a; wire q;
  {full} dut ({conn});
  initial begin
    {stim}    #5 $finish;
  end
  always @(q) $display("T %0.4f %b", $realtime, q);
endmodule
""")
    exe = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(tmp_path / "tb.v"), str(tmp_path / "m.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    return [(float(t), v) for t, v in re.findall(r"T ([\d.]+) ([01xz])", r.stdout)]


def _value_at(events, t):
    v = "x"
    for te, ve in events:
        if te <= t:
            v = ve
    return v


@pytest.mark.parametrize("lib,name", SEQ)
def test_timing_model_delays_and_a_violated_check(lib, name, tmp_path):
    full = f"{lib}__{name}"
    block = _module((ROOT / "lib" / lib / f"{lib}_timing.v").read_text(), full)
    stim, conn, expect = _bench(name, full, block)
    ev = _simulate(tmp_path, block, full, stim, conn)
    got = [(t, _value_at(ev, t)) for t, _ in expect]
    assert got == expect, (got, ev)


def test_without_the_icarus_checks_no_x_appears(tmp_path):
    """Planted fault: the same violating stimulus on a copy whose plain-Verilog checks
    were cut out gives no x, so the x above comes from the check."""
    lib, name = "urow272", "dlxtp_1"
    full = f"{lib}__{name}"
    block = _module((ROOT / "lib" / lib / f"{lib}_timing.v").read_text(), full)
    cut = re.sub(r"`ifdef __ICARUS__\n  // .*?`endif\n", "", block, flags=re.S)
    assert cut != block
    stim, conn, expect = _bench(name, full, block)
    ev = _simulate(tmp_path, cut, full, stim, conn)
    assert "x" not in [_value_at(ev, t) for t, _ in expect]
