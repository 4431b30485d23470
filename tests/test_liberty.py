"""Characterisation: the committed Liberty and Verilog are readable by the
tools, and an independent bench agrees with the tables."""
import subprocess

import pytest

from urowlift import ROOT, liberty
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
             if c.startswith(("inv_", "buf_", "clkbuf_"))]


@pytest.mark.parametrize("lib,name", ARC_CELLS)
def test_independent_bench_agrees_with_the_table(lib, name):
    """compare_rows' own ngspice bench (not the characteriser) at 50 ps
    (10-90 %, i.e. 37.5 ps 20-80 %) and 10 fF, against the tt table: within 10 %."""
    m = measure(lib, name)
    cell = liberty.read(_lib(lib, "tt_025C_1v80")).one("cell", f"{lib}__{name}")
    out = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"][0]
    t = out.one("timing")
    rise = liberty.lookup(t.one("cell_rise"), 0.0375, 0.010) * 1e3
    fall = liberty.lookup(t.one("cell_fall"), 0.0375, 0.010) * 1e3
    inv = t.attrs["timing_sense"] == "negative_unate"
    bench_rise, bench_fall = (m["d2"], m["d1"]) if inv else (m["d1"], m["d2"])
    assert abs(rise / bench_rise - 1) < 0.10, (rise, bench_rise)
    assert abs(fall / bench_fall - 1) < 0.10, (fall, bench_fall)


def test_halved_delay_is_caught_by_the_independent_bench():
    """A Liberty delay halved (the damage CI plants) falls outside 10 %."""
    m = measure("urow272", "inv_1")
    cell = liberty.read(_lib("urow272", "tt_025C_1v80")).one("cell", "urow272__inv_1")
    rise = liberty.lookup(cell.one("pin", "Y").one("timing").one("cell_rise"), 0.0375, 0.010) * 1e3
    assert abs((rise / 2) / m["d2"] - 1) >= 0.10


@pytest.mark.parametrize("lib", LIBS)
def test_verilog_models_compile(lib, tmp_path):
    for f, flags in ((f"{lib}.v", []), (f"{lib}_timing.v", ["-gspecify"])):
        for power in ([], ["-DUSE_POWER_PINS"]):
            r = subprocess.run(["iverilog", *flags, *power, "-o", str(tmp_path / "x.vvp"),
                                str(ROOT / "lib" / lib / f)], capture_output=True, text=True)
            assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("lib,name", ARC_CELLS)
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
    assert f"{lib}__inv_" in r.stdout, r.stdout[-2000:]
