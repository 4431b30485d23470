"""The kit-hs reference bench: a kit high-speed cell and one of ours of the same
function, extracted and measured on one bench.

    python -m urowlift.kitref extract nand2_1            # sky130_fd_sc_hs__nand2_1 -> build/kitref/hs/
    python -m urowlift.kitref measure inv_1 --lib hs     # one cell's arcs
    python -m urowlift.kitref compare inv_1 --lib urow333 --load 10f
    python -m urowlift.kitref area inv_1

Comparison only: the kit cell is read from the flow's sky130hs platform
($FLOW_HOME/platforms/sky130hs), cut out of the platform GDS with KLayout into
build/kitref/hs/<cell>/ and extracted there by Magic exactly as
flow/magic/ext.tcl extracts our cells (extract all; ext2spice lvs for the LVS
netlist; ext2spice cthresh 0 for the netlist with C).  Nothing is copied into
cells/ or lib/.  The kit cell's GDS carries its own labels: its .subckt ports
come in Magic's order, so every bench binds ports by name, and the extracted
port set is checked against the pins and pg_pins of the cell in the hs Liberty
(tt_025C_1v80); our cell must have the same signal pins.

The bench (Bench): extracted netlist with C, tt (sky130.lib.spice tt, 25 C,
1.80 V), a linear input ramp of 50 ps 10-90 %, 10 fF (or --load) on the output
under test, delays 50 %-50 %.  The arcs come from the hs Liberty's function
of the cell: every input pin and every assignment of the other inputs under
which the output depends on that pin (Boolean difference) is one instance in
one transient; the input rises then falls, and the output's rise and fall
delays are both measured.  Latches are measured transparent (Liberty `latch`
group: enable true, clear/preset false, Q follows data_in), clock gates from
the clock pin with the enable latched (the statetable's internal node taken as
the enable/test pins held).  The worst arc is the largest of all those delays.

Sequential measurements (CLK->Q, setup, hold) build their own stimulus on the
same pieces: `dut(lib, cell)` (extracted netlist, ports, pins, Liberty group,
area), `Bench`, `Deck` (includes, sources, instances by port name, .meas) and
`run_deck` (one ngspice session, every .meas value returned).  The unmet table
(rules/targets.yaml, kind `seq`) calls `measure_seq(duts, what, bench)` once it
exists here: what is "setup", "hold" or "clk_q", the result {dut.full: ps},
every DUT measured on the same bench and by the same criterion.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable

from . import ROOT, liberty
from .sim import CORNERS, _bench_netlist, _lib_line, _run_ngspice, read_subckt

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HS = FLOW_HOME / "platforms" / "sky130hs"
HS_GDS = HS / "gds" / "sky130_fd_sc_hs.gds"
HS_LEF = HS / "lef" / "sky130_fd_sc_hs_merged.lef"
HS_LIB = HS / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"
HS_PREFIX = "sky130_fd_sc_hs__"
BUILD = ROOT / "build" / "kitref"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
PG = ("VPWR", "VGND", "VPB", "VNB")
OUR_LIBS = ("urow333", "urow272")


class KitRefError(Exception):
    pass


# ---------------------------------------------------------------- Liberty
def liberty_cell(lib_path: Path, full: str) -> liberty.Group:
    """One cell group of a Liberty file, parsed alone (the hs file holds 400 cells)."""
    text = lib_path.read_text()
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(full)}"?\s*\)\s*\{{', text)
    if not m:
        raise KitRefError(f"{lib_path}: no cell {full}")
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
        if depth == 0:
            break
    return liberty.parse("library (x) {\n" + text[m.start():i] + "\n}\n").one("cell")


def _tokens(expr: str) -> list[str]:
    return re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", expr)


def parse_function(expr: str) -> tuple[Callable[[dict], int | None], set[str]]:
    """A Liberty boolean function as a callable over {pin: 0/1} and its support.
    Operators: ! and ' (not), & * and juxtaposition (and), ^ (xor), | + (or).
    A name mapped to None in the environment propagates None (undefined)."""
    toks = _tokens(expr)
    pos = 0
    names: set[str] = set()

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "(":
            f = orx()
            if take() != ")":
                raise KitRefError(f"function {expr!r}: missing )")
        elif t == "!":
            g = atom()
            f = lambda e, g=g: None if g(e) is None else 1 - g(e)
        elif t in ("0", "1"):
            f = lambda e, v=int(t): v
        elif re.match(r"[A-Za-z_]", t):
            names.add(t)
            f = lambda e, n=t: e[n]
        else:
            raise KitRefError(f"function {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            f = lambda e, g=f: None if g(e) is None else 1 - g(e)
        return f

    def binop(sub, ops, op):
        def parse():
            f = sub()
            while peek() in ops or (ops == ("&", "*") and peek() is not None
                                    and (peek() in ("(", "!", "0", "1") or re.match(r"[A-Za-z_]", peek()))):
                if peek() in ops:
                    take()
                g = sub()
                f = lambda e, a=f, b=g: (None if a(e) is None or b(e) is None else op(a(e), b(e)))
            return f
        return parse

    andx = binop(atom, ("&", "*"), lambda a, b: a & b)
    xorx = binop(andx, ("^",), lambda a, b: a ^ b)
    orx = binop(xorx, ("|", "+"), lambda a, b: a | b)
    f = orx()
    if pos != len(toks):
        raise KitRefError(f"function {expr!r}: trailing {toks[pos:]}")
    return f, names


@dataclass
class Arc:
    pin: str                 # the input that switches
    out: str
    side: dict[str, int]     # the other inputs, held
    inverting: bool


def output_functions(cell: liberty.Group) -> dict[str, tuple[Callable, set[str], str]]:
    """Each output's function over the input pins, None where the output is not a
    combinational function of them (latch opaque, clear or preset active)."""
    pins = {p.args[0]: p for p in cell.find("pin")}
    inputs = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    internal: dict[str, Callable] = {}
    latch = cell.find("latch")
    if latch:
        lg = latch[0]
        data, _ = parse_function(lg.attrs["data_in"])
        en, _ = parse_function(lg.attrs["enable"])
        blocks = [parse_function(lg.attrs[k])[0] for k in ("clear", "preset") if k in lg.attrs]

        def iq(e, data=data, en=en, blocks=blocks):
            if en(e) != 1 or any(b(e) != 0 for b in blocks):
                return None
            return data(e)
        internal[lg.args[0]] = iq
        if len(lg.args) > 1:
            internal[lg.args[1]] = lambda e, iq=iq: None if iq(e) is None else 1 - iq(e)
    gating = "clock_gating_integrated_cell" in cell.attrs
    if gating:
        ens = [n for n, p in pins.items() if p.attrs.get("clock_gate_enable_pin") == "true"
               or p.attrs.get("clock_gate_test_pin") == "true"]
        for n, p in pins.items():
            if p.attrs.get("direction") == "internal":
                internal[n] = lambda e, ens=ens: int(any(e[x] for x in ens))
    out: dict[str, tuple[Callable, set[str], str]] = {}
    for n, p in pins.items():
        if p.attrs.get("direction") != "output":
            continue
        expr = p.attrs.get("function") or p.attrs.get("state_function")
        if not expr:
            continue
        f, support = parse_function(expr)

        def full(e, f=f, support=support):
            env = dict(e)
            for s in support:
                if s in internal:
                    env[s] = internal[s](e)
            return f(env)
        out[n] = (full, support, expr)
    if gating:   # only the clock pin's arc: with CLK high the enable latch is opaque
        clk = [n for n, p in pins.items() if p.attrs.get("clock_gate_clock_pin") == "true"]
        out = {n: (f, s, x) for n, (f, s, x) in out.items()}
        out["__only__"] = (None, set(clk), "")
    return out if inputs else {}


def arcs_of(cell: liberty.Group) -> list[Arc]:
    """Every (input, side-input assignment) under which an output depends on the input."""
    funcs = output_functions(cell)
    only = funcs.pop("__only__", None)
    inputs = sorted(p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input")
    arcs = []
    for out, (f, _, _) in sorted(funcs.items()):
        for pin in inputs:
            if only and pin not in only[1]:
                continue
            others = [x for x in inputs if x != pin]
            for vals in product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                lo, hi = f({**side, pin: 0}), f({**side, pin: 1})
                if lo is None or hi is None or lo == hi:
                    continue
                arcs.append(Arc(pin, out, side, inverting=hi < lo))
    return arcs


# ---------------------------------------------------------------- the cells
def lef_size(lef_text: str, macro: str) -> tuple[float, float]:
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$",
                  lef_text, re.M | re.S)
    if not m:
        raise KitRefError(f"no MACRO {macro}")
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1), re.M)
    if not s:
        raise KitRefError(f"MACRO {macro}: no SIZE")
    return float(s.group(1)), float(s.group(2))


def hs_area(cell: str) -> float:
    """Area (um^2) of sky130_fd_sc_hs__<cell> from the hs LEF's SIZE."""
    w, h = lef_size(_hs_lef_text(), HS_PREFIX + cell)
    return w * h


def our_area(lib: str, cell: str) -> float:
    full = f"{lib}__{cell}"
    path = ROOT / "lib" / lib / f"{full}.lef"
    if not path.is_file():
        raise KitRefError(f"{path} not found (make LIB={lib} lef)")
    w, h = lef_size(path.read_text(), full)
    return w * h


def _magic(script: str, work: Path, log_name: str) -> None:
    (work / f"{log_name}.tcl").write_text(script)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{log_name}.tcl"],
                       cwd=work, capture_output=True, text=True, timeout=600)
    (work / f"{log_name}.log").write_text(r.stdout + r.stderr)
    if r.returncode:
        raise KitRefError(f"magic failed, see {work / (log_name + '.log')}")


def extract_hs(cell: str, force: bool = False) -> tuple[Path, Path]:
    """Extract sky130_fd_sc_hs__<cell> with Magic; returns (netlist with C, LVS netlist),
    cached in build/kitref/hs/<cell>/ (remade when the platform GDS is newer)."""
    full = HS_PREFIX + cell
    cache = BUILD / "hs" / cell
    sim, lvs = cache / f"{full}.spice", cache / f"{full}.lvs.spice"
    if not force and sim.is_file() and lvs.is_file() and sim.stat().st_mtime > HS_GDS.stat().st_mtime:
        return sim, lvs
    # extracted in a private folder, then moved in: parallel callers never see half a file
    work = cache / f"work.{os.getpid()}"
    work.mkdir(parents=True, exist_ok=True)
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(HS_GDS))
    top = ly.cell(full)
    if top is None:
        raise KitRefError(f"{HS_GDS}: no cell {full}")
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    gds = work / f"{full}.gds"
    ly.write(str(gds), opt)
    # the same steps as flow/magic/ext.tcl applies to our cells
    _magic("\n".join([f"gds read {gds.name}", f"load {full} -silent", "select top cell",
                      "extract do local", "extract all", "ext2spice lvs", f"ext2spice -o {lvs.name}",
                      "ext2spice init", "ext2spice cthresh 0", f"ext2spice -o {sim.name}",
                      "quit -noprompt"]) + "\n", work, "extract")
    if not (work / sim.name).is_file() or not (work / lvs.name).is_file():
        raise KitRefError(f"extraction of {full} left no netlist in {work}")
    for f in (gds, work / lvs.name, work / sim.name):   # the C netlist last: it marks the cache
        os.replace(f, cache / f.name)
    shutil.rmtree(work, ignore_errors=True)
    return sim, lvs


@dataclass
class Dut:
    lib: str                  # "hs" or one of ours
    cell: str                 # short name, inv_1
    full: str                 # subckt name
    spice: Path               # extracted, with C
    ports: list[str]          # .subckt order
    lib_cell: liberty.Group   # the Liberty cell whose pins and function the bench uses
    area_um2: float

    @property
    def inputs(self) -> list[str]:
        return sorted(p.args[0] for p in self.lib_cell.find("pin") if p.attrs.get("direction") == "input")

    @property
    def outputs(self) -> list[str]:
        return sorted(p.args[0] for p in self.lib_cell.find("pin") if p.attrs.get("direction") == "output")


def check_ports(full: str, ports: list[str], lib_cell: liberty.Group) -> None:
    """The extracted .subckt ports must be exactly the Liberty's pins and pg_pins
    (VSUBS aside, which benches ground)."""
    want = {p.args[0] for p in lib_cell.find("pin") if p.attrs.get("direction") != "internal"}
    want |= {p.args[0] for p in lib_cell.find("pg_pin")}
    got = set(ports) - {"VSUBS"}
    if got != want:
        raise KitRefError(f"{full}: extracted ports {sorted(got)} differ from the hs Liberty "
                          f"pins {sorted(want)} (missing {sorted(want - got)}, extra {sorted(got - want)})")


def has_hs(cell: str) -> bool:
    """Whether the kit has sky130_fd_sc_hs__<cell> (in the hs LEF)."""
    return re.search(rf"^MACRO\s+{re.escape(HS_PREFIX + cell)}\s*$", _hs_lef_text(), re.M) is not None


_HS_LEF_TEXT: list[str] = []


def _hs_lef_text() -> str:
    if not _HS_LEF_TEXT:
        _HS_LEF_TEXT.append(HS_LEF.read_text())
    return _HS_LEF_TEXT[0]


def dut(lib: str, cell: str, force: bool = False) -> Dut:
    """A cell ready for a bench: lib 'hs' (kit, extracted here) or urow333/urow272
    (extracted by make lvs into build/<lib>/ext/).  Its pins and function come from
    the hs Liberty's cell of that name; a cell of ours the kit does not have (the
    domino gates) takes them from our own tt Liberty."""
    if lib == "hs" or has_hs(cell):
        lib_cell = liberty_cell(HS_LIB, HS_PREFIX + cell)
    else:
        lib_cell = liberty_cell(ROOT / "lib" / lib / f"{lib}__tt_025C_1v80.lib", f"{lib}__{cell}")
    if lib == "hs":
        spice, _ = extract_hs(cell, force)
        full, area = HS_PREFIX + cell, hs_area(cell)
    elif lib in OUR_LIBS:
        full = f"{lib}__{cell}"
        spice = ROOT / "build" / lib / "ext" / f"{full}.spice"
        if not spice.is_file():
            raise KitRefError(f"{spice} not found (make LIB={lib} lvs)")
        area = our_area(lib, cell)
    else:
        raise KitRefError(f"unknown library {lib!r}: hs, {', '.join(OUR_LIBS)}")
    sub = read_subckt(spice, full)
    check_ports(full, sub.ports, lib_cell)
    return Dut(lib, cell, full, spice, sub.ports, lib_cell, area)


# ---------------------------------------------------------------- the bench
@dataclass(frozen=True)
class Bench:
    corner: str = "tt"
    slew_10_90: float = 50e-12
    load: float = 10e-15

    @property
    def vdd(self) -> float:
        return CORNERS[self.corner].vdd

    @property
    def ramp(self) -> float:
        """0-100 % time of the linear ramp whose 10-90 % time is slew_10_90."""
        return self.slew_10_90 / 0.8

    def describe(self) -> str:
        c = CORNERS[self.corner]
        return (f"extracted (C), {self.corner} {c.temp:g} C {c.vdd:.2f} V, {self.slew_10_90 * 1e12:g} ps "
                f"10-90 % input, {self.load * 1e15:g} fF, delays 50-50")


@dataclass
class Deck:
    """One ngspice session: DUT instances bound by port name, sources, .meas lines."""
    bench: Bench
    work: Path
    title: str = "urowlift.kitref"
    lines: list[str] = field(default_factory=list)
    _included: dict[str, list[str]] = field(default_factory=dict)

    def instance(self, name: str, d: Dut, nets: dict[str, str]) -> None:
        """Xname with each port on nets[port]; rails on vdd/0, VSUBS on 0; a signal
        port not in nets is an error (no silent floating input)."""
        if d.full not in self._included:
            self.work.mkdir(parents=True, exist_ok=True)
            bench_file, ports = _bench_netlist(read_subckt(d.spice, d.full), self.work)
            self._included[d.full] = ports
        ports = self._included[d.full]
        rails = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "VSUBS": "0"}
        missing = [p for p in ports if p not in rails and p not in nets]
        if missing:
            raise KitRefError(f"{name}: ports {missing} of {d.full} left unconnected")
        self.lines.append(f"X{name} {' '.join(nets.get(p, rails.get(p)) for p in ports)} {d.full}")

    def ramp_pwl(self, times: list[tuple[float, int]]) -> str:
        """PWL of a logic waveform: (time, level) steps, each a ramp of the bench's slew."""
        t0, v0 = 0.0, times[0][1] if times and times[0][0] <= 0 else 0
        pts = [f"0 {v0 * self.bench.vdd:g}"]
        level = v0
        for t, v in times:
            if t <= 0 or v == level:
                continue
            pts += [f"{t:.5e} {level * self.bench.vdd:g}", f"{t + self.bench.ramp:.5e} {v * self.bench.vdd:g}"]
            level = v
        return f"pwl({' '.join(pts)})"

    def text(self, tstop: float, step: float = 1e-12) -> str:
        c = CORNERS[self.bench.corner]
        head = [f"* {self.title}: {self.bench.describe()}", _lib_line(c), f".temp {c.temp}",
                *[f".include {full}.dut.spice" for full in self._included],
                f"Vdd vdd 0 {c.vdd}"]
        return "\n".join(head + self.lines + [f".tran {step:g} {tstop:.5e}", ".end"]) + "\n"


def run_deck(deck: Deck, tstop: float, name: str = "bench", step: float = 1e-12) -> dict[str, float | None]:
    """Run the deck in one ngspice session; every .meas name -> value (None if it failed)."""
    deck.work.mkdir(parents=True, exist_ok=True)
    log = _run_ngspice(deck.text(tstop, step), deck.work, name)
    names = re.findall(r"^\.meas\s+\w+\s+(\w+)", "\n".join(deck.lines), re.M | re.I)
    out: dict[str, float | None] = {}
    for n in names:
        m = re.search(rf"^{n}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        out[n] = float(m.group(1)) if m else None
    return out


def measure_comb(duts: list[Dut], bench: Bench = Bench(), work: Path | None = None) -> dict[str, dict]:
    """Every arc of every DUT (one instance per arc and DUT, one transient); per DUT:
    {'arcs': [...], 'worst_ps', 'worst_arc', 'area_um2'}."""
    # one folder per cell set, bench and process: parallel callers never share a deck
    work = work or (BUILD / "work" / "_".join(f"{d.lib}.{d.cell}" for d in duts)
                    / f"{bench.corner}.{bench.slew_10_90 * 1e12:g}p.{bench.load * 1e15:g}f.{os.getpid()}")
    work.mkdir(parents=True, exist_ok=True)
    deck = Deck(bench, work, title="urowlift.kitref comb arcs")
    t1, t2, tstop = 1.0e-9, 3.0e-9, 5.0e-9
    vh = bench.vdd / 2
    plan = []
    for di, d in enumerate(duts):
        arcs = arcs_of(d.lib_cell)
        if not arcs:
            raise KitRefError(f"{d.full}: no combinational arc from the hs Liberty's function "
                              f"(a sequential measurement belongs in its own bench)")
        for ai, arc in enumerate(arcs):
            k = f"d{di}a{ai}"
            nets = {arc.pin: f"{k}_in"}
            for p, v in arc.side.items():
                nets[p] = "vdd" if v else "0"
            for o in d.outputs:
                nets[o] = f"{k}_{o}"
            deck.instance(k, d, nets)
            deck.lines.append(f"V{k} {k}_in 0 {deck.ramp_pwl([(0, 0), (t1, 1), (t2, 0)])}")
            for o in d.outputs:
                deck.lines.append(f"C{k}_{o} {k}_{o} 0 {bench.load:g}")
            y = f"{k}_{arc.out}"
            e1, e2 = ("fall", "rise") if arc.inverting else ("rise", "fall")
            deck.lines += [
                f".meas tran {k}_1 trig v({k}_in) val={vh} rise=1 targ v({y}) val={vh} {e1}=1",
                f".meas tran {k}_2 trig v({k}_in) val={vh} fall=1 targ v({y}) val={vh} {e2}=1"]
            plan.append((di, arc, k, e1, e2))
    m = run_deck(deck, tstop)
    res = {d.full: {"lib": d.lib, "cell": d.cell, "arcs": [], "area_um2": d.area_um2,
                    "bench": bench.describe()} for d in duts}
    for di, arc, k, e1, e2 in plan:
        d = duts[di]
        a, b = m[f"{k}_1"], m[f"{k}_2"]
        if a is None or b is None or a <= 0 or b <= 0:
            raise KitRefError(f"{d.full}: arc {arc.pin}->{arc.out} {arc.side}: the output did not "
                              f"switch (see {work / 'bench.log'})")
        edges = {e1: a * 1e12, e2: b * 1e12}
        res[d.full]["arcs"].append({"pin": arc.pin, "out": arc.out, "side": arc.side,
                                    "rise_ps": edges["rise"], "fall_ps": edges["fall"]})
    for r in res.values():
        worst = max(r["arcs"], key=lambda x: max(x["rise_ps"], x["fall_ps"]))
        r["worst_ps"] = max(worst["rise_ps"], worst["fall_ps"])
        r["worst_arc"] = _arc_name(worst)
        r["worst_by_out"] = {o: max(max(x["rise_ps"], x["fall_ps"]) for x in r["arcs"] if x["out"] == o)
                             for o in {x["out"] for x in r["arcs"]}}
    return res


def _arc_name(a: dict) -> str:
    side = ",".join(f"{k}={v}" for k, v in sorted(a["side"].items()))
    edge = "rise" if a["rise_ps"] >= a["fall_ps"] else "fall"
    return f"{a['pin']}->{a['out']} {edge}" + (f" ({side})" if side else "")


def compare(cell: str, lib: str = "urow333", bench: Bench = Bench()) -> dict:
    """The kit hs cell and ours of the same name on one bench, in one session."""
    hs, ours = dut("hs", cell), dut(lib, cell)
    missing = set(hs.inputs + hs.outputs) - set(ours.ports)
    if missing:
        raise KitRefError(f"{ours.full}: pins {sorted(missing)} of the hs cell missing")
    r = measure_comb([hs, ours], bench)
    a, b = r[hs.full], r[ours.full]
    return {"cell": cell, "lib": lib, "bench": bench.describe(), "hs": a, "ours": b,
            "delay_ratio": b["worst_ps"] / a["worst_ps"], "area_ratio": b["area_um2"] / a["area_um2"]}


def parse_value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)\s*([fpnum]?)", s.strip())
    if not m:
        raise argparse.ArgumentTypeError(f"cannot read {s!r} (e.g. 10f, 40f, 50p)")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def _table(rows: list[dict]) -> str:
    out = ["| library | cell | arc | rise (ps) | fall (ps) | worst (ps) | area (um^2) |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        for a in r["arcs"]:
            side = ",".join(f"{k}={v}" for k, v in sorted(a["side"].items()))
            out.append(f"| {r['lib']} | {r['cell']} | {a['pin']}->{a['out']}{' (' + side + ')' if side else ''} "
                       f"| {a['rise_ps']:.1f} | {a['fall_ps']:.1f} | {max(a['rise_ps'], a['fall_ps']):.1f} "
                       f"| {r['area_um2']:.2f} |")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.kitref", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("extract", help="extract a kit hs cell into build/kitref/hs/<cell>/")
    e.add_argument("cell")
    e.add_argument("--force", action="store_true")
    for name in ("measure", "compare"):
        p = sub.add_parser(name, help={"measure": "one cell's arcs", "compare": "hs and ours on one bench"}[name])
        p.add_argument("cell")
        p.add_argument("--lib", default="hs" if name == "measure" else "urow333")
        p.add_argument("--load", type=parse_value, default=10e-15, help="output load (10f)")
        p.add_argument("--slew", type=parse_value, default=50e-12, help="input 10-90 %% (50p)")
        p.add_argument("--corner", default="tt", choices=sorted(CORNERS))
        p.add_argument("--json", action="store_true")
    a_ = sub.add_parser("area", help="area of the hs cell and ours")
    a_.add_argument("cell")
    a_.add_argument("--lib", default="urow333")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "extract":
            sim, lvs = extract_hs(a.cell, a.force)
            d = dut("hs", a.cell)
            print(f"{sim}\n{lvs}\nports {' '.join(d.ports)} (match the hs Liberty's pins)")
            return 0
        if a.cmd == "area":
            h, o = hs_area(a.cell), our_area(a.lib, a.cell)
            print(f"{HS_PREFIX}{a.cell} {h:.4f} um^2; {a.lib}__{a.cell} {o:.4f} um^2; ratio {o / h:.3f}")
            return 0
        bench = Bench(a.corner, a.slew, a.load)
        if a.cmd == "measure":
            r = measure_comb([dut(a.lib, a.cell)], bench)
            rows = list(r.values())
            if a.json:
                print(json.dumps(rows, indent=1))
            else:
                print(f"bench: {bench.describe()}\n\n{_table(rows)}")
                for x in rows:
                    print(f"worst: {x['worst_arc']} {x['worst_ps']:.1f} ps")
            return 0
        r = compare(a.cell, a.lib, bench)
        if a.json:
            print(json.dumps(r, indent=1))
        else:
            print(f"bench: {r['bench']}\n\n{_table([r['hs'], r['ours']])}")
            print(f"worst: hs {r['hs']['worst_ps']:.1f} ps ({r['hs']['worst_arc']}), {a.lib} "
                  f"{r['ours']['worst_ps']:.1f} ps ({r['ours']['worst_arc']}): ratio {r['delay_ratio']:.3f}")
            print(f"area: hs {r['hs']['area_um2']:.2f} um^2, {a.lib} {r['ours']['area_um2']:.2f} um^2: "
                  f"ratio {r['area_ratio']:.3f}")
        return 0
    except KitRefError as e:
        print(f"kitref: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
