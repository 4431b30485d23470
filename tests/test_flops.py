"""Flip-flops (df*, issue 14): planted faults on the cells, the Liberty ff groups and
their timing checks, and Yosys dfflibmap of real RTL onto our Liberty."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from urowlift import ROOT, ffmap
from urowlift import liberty as libread
from urowlift.signoff import SignoffError, cell, step_ext, step_lvs, step_sch
from urowlift.sim import simulate

LIB = "urow272"
LIBS = ("urow272", "urow333")
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
GCD = FLOW / "designs/src/gcd/gcd.v"
ASYNC_CASE = ROOT / "tests/cases/ff_async.v"


def flops(lib: str) -> list[str]:
    base = "urow272"
    return sorted(p.name for p in (ROOT / "cells" / base).iterdir()
                  if p.name.startswith(("df", "edf", "sdf")) and (p / f"{base}__{p.name}.mag").exists())


def tt_lib(lib: str) -> Path:
    return ROOT / "lib" / lib / f"{lib}__tt_025C_1v80.lib"


# ---------------------------------------------------------------- planted faults

def swap_port_labels(mag: str, a: str, b: str) -> str:
    """The .mag with the labels of ports a and b swapped in place: each name keeps its
    port index (the .subckt order stays), but sits on the other pin's net."""
    pat = re.compile(r"^(flabel \S+ [^\n]*? )(\S+)\n(port \d+ [^\n]*)$", re.M)
    found = {m.group(2): m for m in pat.finditer(mag)}
    ma, mb = found[a], found[b]
    new = {a: f"{mb.group(1)}{a}\n{ma.group(3)}", b: f"{ma.group(1)}{b}\n{mb.group(3)}"}
    return pat.sub(lambda m: new.get(m.group(2), m.group(0)), mag)


def copy_with(tmp: Path, lib: str, name: str, edit) -> "cell":
    src = cell(lib, name)
    dst = tmp / "cells" / lib / name
    shutil.copytree(src.src, dst)
    mag = dst / f"{lib}__{name}.mag"
    mag.write_text(edit(mag.read_text()))
    return cell(lib, name, src=dst, build=tmp / "build" / lib)


def _lvs(c):
    step_sch(c)
    step_ext(c)
    return step_lvs(c)


def test_swap_helper_swaps_only_the_names():
    mag = (ROOT / "cells/urow272/dfxtp_1/urow272__dfxtp_1.mag").read_text()
    out = swap_port_labels(mag, "CLK", "D")
    assert out != mag
    assert re.search(r"FreeSans 320 0 0 0 D\nport 2 ", out) and re.search(r"0 CLK\nport 1 ", out)
    assert swap_port_labels(out, "CLK", "D") == mag


def test_undamaged_dfxtp_1_passes_lvs_and_simulation(tmp_path):
    c = copy_with(tmp_path, LIB, "dfxtp_1", lambda t: t)
    _lvs(c)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "dfxtp_1.v", tmp_path / "sim")
    assert res.passed, res.report()


@pytest.mark.damage("D and CLK pins swapped (dfxtp_1)", "netgen LVS")
def test_d_clk_swapped_fails_lvs(tmp_path):
    c = copy_with(tmp_path, LIB, "dfxtp_1", lambda t: swap_port_labels(t, "CLK", "D"))
    with pytest.raises(SignoffError, match="LVS does not match|Port nets differ"):
        _lvs(c)


@pytest.mark.damage("D and CLK pins swapped (dfxtp_1)", "extracted simulation vs model")
def test_d_clk_swapped_fails_simulation(tmp_path):
    c = copy_with(tmp_path, LIB, "dfxtp_1", lambda t: swap_port_labels(t, "CLK", "D"))
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "dfxtp_1.v", tmp_path / "sim")
    assert res.passed is False, res.report()


# RESET_B's poly contact on the master NAND's gate (its only contact: that gate then
# floats), x 5.515..5.685, y 0.875..1.045 in urow272__dfrtp_1
RB_CONTACT = ("box values 5.515um 0.875um 5.685um 1.045um\nerase polycont\n"
              "paint poly\npaint locali")


def test_reset_contact_box_is_a_contact():
    mag = (ROOT / "cells/urow272/dfrtp_1/urow272__dfrtp_1.mag").read_text()
    pc = mag.split("<< polycont >>")[1].split("<<")[0]
    assert "rect 1103 175 1137 209" in pc


def test_undamaged_dfrtp_1_passes_lvs(edit):
    _lvs(edit(LIB, "dfrtp_1", ""))


@pytest.mark.damage("RESET_B contact of the master gate removed (dfrtp_1)", "netgen LVS")
def test_reset_contact_removed_fails_lvs(edit):
    with pytest.raises(SignoffError, match="LVS does not match"):
        _lvs(edit(LIB, "dfrtp_1", RB_CONTACT))


@pytest.mark.damage("RESET_B contact of the master gate removed (dfrtp_1)",
                    "extracted simulation vs model")
def test_reset_contact_removed_fails_simulation(edit, tmp_path):
    c = edit(LIB, "dfrtp_1", RB_CONTACT)
    _, sim = step_ext(c)
    res = simulate(c.full, "tt", sim, c.src / "dfrtp_1.v", tmp_path / "sim")
    assert res.passed is False, res.report()


# ---------------------------------------------------------------- Liberty

def ff_problems(lib: libread.Group, name: str) -> list[str]:
    """What a flip-flop's Liberty cell lacks: the ff group, CLK->Q, setup/hold of D,
    CLK pulse widths, and for RESET_B / SET_B the clear/preset arc, recovery, removal
    and pulse width."""
    out = []
    c = lib.one("cell", name)
    ff = c.find("ff")
    if len(ff) != 1 or ff[0].attrs.get("clocked_on") != "CLK" or ff[0].attrs.get("next_state") != "D":
        out.append("ff group")
    pins = {p.args[0]: p for p in c.find("pin")}

    def types(pin, related):
        return {t.attrs.get("timing_type") for t in pins[pin].find("timing")
                if t.attrs.get("related_pin") == related} if pin in pins else set()
    if "rising_edge" not in types("Q", "CLK"):
        out.append("CLK->Q rising_edge")
    if not {"setup_rising", "hold_rising"} <= types("D", "CLK"):
        out.append("D setup/hold")
    if "min_pulse_width" not in types("CLK", "CLK"):
        out.append("CLK min_pulse_width")
    for p, arc, attr in (("RESET_B", "clear", "clear"), ("SET_B", "preset", "preset")):
        if p not in pins:
            continue
        if ff and ff[0].attrs.get(attr) != f"!{p}":
            out.append(f"ff {attr}")
        if arc not in types("Q", p):
            out.append(f"{p}->Q {arc}")
        if not {"recovery_rising", "removal_rising"} <= types(p, "CLK"):
            out.append(f"{p} recovery/removal")
        if "min_pulse_width" not in types(p, p):
            out.append(f"{p} min_pulse_width")
    return out


@pytest.mark.parametrize("lib", LIBS)
def test_every_flop_has_its_liberty_groups(lib):
    text = tt_lib(lib).read_text()
    g = libread.parse(text)
    names = flops(lib)
    assert names
    bad = {n: ff_problems(g, f"{lib}__{n}") for n in names}
    assert not {n: p for n, p in bad.items() if p}, bad


def test_liberty_check_catches_a_missing_hold():
    text = tt_lib("urow333").read_text()
    assert not ff_problems(libread.parse(text), "urow333__dfxtp_1")
    g = libread.parse(text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"))
    assert "D setup/hold" in ff_problems(g, "urow333__dfxtp_1")
    g = libread.parse(text.replace("timing_type : removal_rising;", "timing_type : removal_falling;"))
    assert "RESET_B recovery/removal" in ff_problems(g, "urow333__dfrtp_1")


# ---------------------------------------------------------------- Yosys dfflibmap

@pytest.mark.parametrize("top,files", [("gcd", [GCD]), ("ff_async", [ASYNC_CASE])])
def test_dfflibmap_maps_every_flop_onto_our_cells(top, files):
    counts = ffmap.mapped(tt_lib("urow333"), top, files)
    assert not ffmap.unmapped(counts), counts
    ours = {c: n for c, n in counts.items() if c.startswith("urow333__df")}
    assert ours, counts
    if top == "gcd":
        assert sum(ours.values()) == 35, ours
    else:
        # 16 flip-flops: plain, reset, set and a synchronous reset (logic before a
        # plain cell)
        assert sum(ours.values()) == 16, ours
        assert ours.get("urow333__dfrtp_1", 0) == 4 and ours.get("urow333__dfstp_1", 0) == 4, ours


def test_dfflibmap_check_fails_without_ff_groups(tmp_path):
    # the planted fault: the same Liberty with its ff groups renamed away
    bad = tmp_path / "noff.lib"
    bad.write_text(tt_lib("urow333").read_text().replace("ff (\"IQ\"", "ff_removed (\"IQ\""))
    try:
        counts = ffmap.mapped(bad, "gcd", [GCD])
    except RuntimeError as e:        # Yosys refuses: no flip-flop cell to legalise onto
        assert "cannot be legalized" in str(e), e
        return
    assert ffmap.unmapped(counts)


# ---------------------------------------------------------------- OpenSTA

def _sta_flop_path(lib_file: Path, lib: str, tmp_path: Path) -> str:
    nl = tmp_path / "top.v"
    nl.write_text(f"""module top (clk, rst_n, d, q);
  input clk, rst_n, d; output q; wire a, b;
  {lib}__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(a));
  {lib}__inv_1 i1 (.A(a), .Y(b));
  {lib}__dfrtp_1 ff2 (.CLK(clk), .D(b), .RESET_B(rst_n), .Q(q));
endmodule
""")
    (tmp_path / "t.tcl").write_text(f"""read_liberty {lib_file}
read_verilog {nl}
link_design top
create_clock -name clk -period 1 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {{d rst_n}}]
report_checks -path_delay max -from [get_pins ff1/CLK] -to [get_pins ff2/D]
report_checks -path_delay min -to [get_pins ff2/D]
report_checks -path_delay max -to [get_pins ff2/RESET_B]
puts DONE
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                       capture_output=True, text=True, timeout=120)
    return r.stdout + r.stderr


@pytest.mark.parametrize("lib", LIBS)
def test_opensta_times_flop_to_flop_paths(lib, tmp_path):
    """OpenSTA reads the Liberty and times ff1 CLK->Q -> inv -> ff2 D with the setup and
    hold of D, and RESET_B against the recovery check."""
    out = _sta_flop_path(tt_lib(lib), lib, tmp_path)
    assert "DONE" in out and "Error" not in out and "Warning" not in out, out[-3000:]
    assert out.count("library setup time") == 1 and "library hold time" in out, out[-3000:]
    assert "library recovery time" in out, out[-3000:]
    assert "ff1/Q (" in out and "ff2/D (" in out, out[-3000:]


def test_opensta_check_fails_without_the_setup_group(tmp_path):
    bad = tmp_path / "nosetup.lib"
    bad.write_text(tt_lib("urow333").read_text().replace("timing_type : setup_rising;",
                                                         "timing_type : non_seq_setup_rising;"))
    out = _sta_flop_path(bad, "urow333", tmp_path)
    assert "library setup time" not in out
