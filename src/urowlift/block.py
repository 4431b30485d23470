"""Route a block on a urowlift platform and sign it off (issue 7).

    python -m urowlift.block run or8bank          # flow + sign-off -> build/blocks/or8bank/
    python -m urowlift.block run or8bank_hs       # the kit-hs comparison (sky130hs platform)
    python -m urowlift.block report               # the table of every block built

Stages, each timed (build/blocks/<block>/signoff.json):
  flow     OpenROAD flow scripts: synthesis to the merged GDS (6_final.gds)
  netlist  write_verilog -include_pwr_gnd from 6_final.odb, to SPICE with our
           cells' schematic netlists (build/<lib>/sch/*.spice)
  drc      Magic full-style DRC of the merged GDS (flow/magic/block_drc.tcl)
  klayout  the kit's sky130A_mr.drc, feol beol offgrid on
  ext      Magic extraction of the merged GDS (flow/magic/block_ext.tcl)
  lvs      netgen, our setup (flow/netgen/urow333_setup.tcl)
  sta      OpenSTA at every corner of our Liberty (characterize.CORNERS) with
           the flow's SPEF; power at tt at the block's period and at 1.0 ns
A block config (flow/blocks/<block>/config.mk) names its platform: urow333
(build/platform/urow333, made by urowlift.platform) or a kit platform (for
the comparison build, which is only routed and timed).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT
from .allcells import AllcellsError, generate as generate_verilog
from .characterize import CORNERS as LIB_CORNERS
from .platform import FLOW_HOME, PlatformError, build as build_platform
from .signoff import KLAYOUT_DECK, MAGICRC, SignoffError, klayout_count, run

BLOCKS = ROOT / "flow/blocks"
BUILD = ROOT / "build/blocks"
NETGEN_SETUP = ROOT / "flow/netgen/urow333_setup.tcl"
# where the urow333 platform is written (UROW_PLATFORM_ROOT: a second build
# beside a running one, e.g. another cell set)
PLATFORMS = Path(os.environ.get("UROW_PLATFORM_ROOT", ROOT / "build/platform"))
# Every corner of our Liberty is timed.  The two the blocks were first signed
# off at keep their short keys (tt, ss); the others go by their full name.
SHORT = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss"}
CORNERS = {SHORT.get(c, c): c for c in LIB_CORNERS}
POWER_PERIOD = 1.0     # ns: power of every block also at this clock
PHYSICAL = re.compile(r"__(tap|fill|decap|tapvpwrvgnd)_\d+$")


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- config

def config(block: str) -> dict[str, str]:
    """PLATFORM and DESIGN_NAME of a block config (simple `export K = V` lines)."""
    cfg = BLOCKS / block / "config.mk"
    if not cfg.exists():
        raise BlockError(f"no block config {cfg}")
    out = {}
    for m in re.finditer(r"^export\s+(\w+)\s*\??=\s*(.*)$", cfg.read_text(), re.M):
        out[m.group(1)] = m.group(2).strip()
    return out


class Block:
    def __init__(self, name: str, root: Path = ROOT, work: Path | None = None):
        self.name = name
        self.cfg = config(name)
        self.platform = self.cfg["PLATFORM"]
        self.top = self.cfg["DESIGN_NAME"]
        self.ours = not self.platform.startswith("sky130")
        self.lib = self.platform if self.ours else None
        self.work = work or BUILD / name
        nick = self.cfg.get("DESIGN_NICKNAME", self.top)
        self.res = self.work / "results" / self.platform / nick / "base"
        self.so = self.work / "signoff"

    @property
    def platform_dir(self) -> Path:
        return (PLATFORMS / self.platform if self.ours
                else FLOW_HOME / "platforms" / self.platform)

    def out(self, suffix: str) -> Path:
        return self.so / f"{self.top}{suffix}"

    @property
    def template(self) -> Path:
        """<top>.v.in: a block whose Verilog is generated (urowlift.allcells)."""
        return BLOCKS / self.name / f"{self.top}.v.in"

    def verilog(self) -> list[Path]:
        """The block's own Verilog files (the generated one once written)."""
        vs = sorted((BLOCKS / self.name).glob("*.v"))
        gen = self.work / f"{self.top}.v"
        return vs + [gen] if self.template.exists() and gen.exists() else vs


# ---------------------------------------------------------------- stages

def stage_flow(b: Block, cores: int) -> dict[str, int]:
    if b.work.exists():
        for d in ("results", "logs", "objects", "reports"):
            shutil.rmtree(b.work / d, ignore_errors=True)
    b.work.mkdir(parents=True, exist_ok=True)
    if b.template.exists():
        try:
            (b.work / f"{b.top}.v").write_text(generate_verilog(b.lib, b.template))
        except (AllcellsError, OSError, RuntimeError) as e:
            raise BlockError(f"{b.name}: generating {b.top}.v: {e}")
    if b.ours:
        try:
            build_platform(b.platform, out=b.platform_dir)
        except PlatformError as e:
            raise BlockError(str(e))
        check_liberty(b)
    env = {"TMPDIR": "/tmp", "TERM": "dumb", "WORK_HOME": b.work, "NUM_CORES": cores,
           "PLATFORM_DIR": b.platform_dir, "FLOW_HOME": FLOW_HOME}
    extra = os.environ.get("UROW_BLOCK_EXTRA_LIBS", "")
    args = ["make", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={BLOCKS / b.name / 'config.mk'}"]
    if extra:
        # flow-local stub Liberty (never committed): routing only, no timing
        args += [f"ADDITIONAL_LIBS={extra}"]
    log = b.work / "flow.log"
    # a make above us (make block) must not pass its flags and command-line
    # variables into the flow's make
    saved = {k: os.environ.pop(k) for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
             if k in os.environ}
    try:
        p = run(args, log, env=env, cwd=b.work, timeout=3600)
    finally:
        os.environ.update(saved)
    if p.returncode != 0 or not (b.res / "6_final.gds").exists():
        tail = "".join(log.read_text().splitlines(True)[-15:])
        raise BlockError(f"{b.name}: the flow failed (rc {p.returncode}), see {log}\n{tail}")
    return flow_stages(log.read_text())


def flow_stages(text: str) -> dict[str, int]:
    """The flow's own elapsed-time table (last one in its log), seconds per step."""
    i = text.rfind("Log                        Elapsed/s")
    return {m.group(1): int(m.group(2)) for m in
            re.finditer(r"^(\d_\w+)\s+(\d+)\s+\d+", text[i:], re.M)} if i >= 0 else {}


def liberty_cells(lib: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', lib.read_text(), re.M))


def check_liberty(b: Block) -> None:
    """A block may instantiate only cells the platform's Liberty describes:
    say which are missing before yosys fails on an unknown module."""
    lib = ROOT / "lib" / b.lib / f"{b.lib}__{CORNERS['tt']}.lib"
    have = liberty_cells(lib)
    for extra in filter(None, os.environ.get("UROW_BLOCK_EXTRA_LIBS", "").split()):
        have |= liberty_cells(Path(extra))
    used = set()
    for v in b.verilog():
        used |= set(re.findall(rf"\b({b.lib}__\w+)\s+\w+\s*\(", v.read_text()))
    used |= {f"{b.lib}__{c}" for c in ("dlxtp_1", "dlxtn_1", "dlclkp_1")
             if re.search(r"always\s*@\*|OPENROAD_CLKGATE",
                          "".join(v.read_text() for v in b.verilog()))}
    missing = sorted(used - have)
    if missing:
        raise BlockError(f"{b.name}: {lib.relative_to(ROOT)} has no timing for "
                         f"{', '.join(missing)} (the clocked Liberty is not merged yet)")


OPENROAD_NETLIST = """read_db {odb}
write_verilog -include_pwr_gnd {v}
exit
"""


def stage_netlist(b: Block) -> Path:
    b.so.mkdir(parents=True, exist_ok=True)
    v = b.out(".pg.v")
    tcl = b.so / "netlist.tcl"
    tcl.write_text(OPENROAD_NETLIST.format(odb=b.res / "6_final.odb", v=v))
    p = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], b.so / "netlist.log",
            cwd=b.so)
    if p.returncode != 0 or not v.exists():
        raise BlockError(f"{b.name}: write_verilog failed, see {b.so / 'netlist.log'}")
    sp = b.out(".sch.spice")
    sp.write_text(verilog_to_spice(v.read_text(), b.top, cell_netlists(b.lib)))
    return sp


def cell_netlists(lib: str) -> dict[str, tuple[list[str], str]]:
    """{cell: (ports, .subckt text)} from build/<lib>/sch/."""
    out = {}
    for f in sorted((ROOT / "build" / lib / "sch").glob(f"{lib}__*.spice")):
        text = f.read_text().replace("\n+", " ")
        m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
        if not m:
            raise BlockError(f"{f}: no .subckt")
        body = re.search(r"^\.subckt.*?^\.ends.*?$", text, re.M | re.S | re.I).group(0)
        out[m.group(1)] = ([t for t in m.group(2).split() if "=" not in t], body)
    return out


def _ident(tok: str) -> str:
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


def verilog_to_spice(text: str, top: str, cells: dict) -> str:
    """A flat structural netlist (OpenROAD's write_verilog) as SPICE: one X
    line per instance, pins in the order of the cell's schematic .subckt,
    the cells' schematic netlists included.  `assign a = b;` joins nets."""
    text = re.sub(r"//.*", "", text)
    m = re.search(rf"module\s+{re.escape(top)}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not m:
        raise BlockError(f"no module {top}")
    body = m.group(2)
    ports = []
    for kind, rng, names in re.findall(r"\b(input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", body):
        for n in names.split(","):
            n = _ident(n)
            if rng:
                hi, lo = map(int, rng[1:-1].split(":"))
                ports += [f"{n}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                ports.append(n)
    alias: dict[str, str] = {}

    def find(n):
        while alias.get(n, n) != n:
            n = alias[n]
        return n
    for a, c in re.findall(r"\bassign\s+(\\\S+\s|[^=\s]+)\s*=\s*(\\\S+\s|[^;\s]+)\s*;", body):
        ra, rc = find(_ident(a)), find(_ident(c))
        if ra != rc:
            # keep the port name as the net's name
            if ra in ports:
                alias[rc] = ra
            else:
                alias[ra] = rc
    lines = [f"* {top}: from write_verilog -include_pwr_gnd (urowlift.block)"]
    used = set()
    inst_re = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
    xl = []
    for cell, inst, conns in inst_re.findall(body):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        if cell not in cells:
            raise BlockError(f"instance {inst} of {cell}: no schematic netlist")
        pins = {p: _ident(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)", conns)}
        order, _ = cells[cell]
        nets = []
        for i, p in enumerate(order):
            n = pins.get(p, "")
            if not n:
                # an unconnected pin gets a net of its own
                n = f"{_ident(inst)}.{p}.nc"
            nets.append(find(n))
        used.add(cell)
        xl.append(f"X{_ident(inst)} {' '.join(nets)} {cell}")
    for c in sorted(used):
        lines.append(cells[c][1])
    lines.append(f".subckt {top} {' '.join(ports)}")
    lines += xl
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def stage_drc(b: Block) -> int:
    rpt = b.out(".magic_drc.txt")
    rpt.unlink(missing_ok=True)
    b.so.mkdir(parents=True, exist_ok=True)
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
             str(ROOT / "flow/magic/block_drc.tcl")], b.so / "magic_drc.log",
            env={"GDS": gds_of(b), "TOP": b.top, "REPORT": rpt}, cwd=b.so, timeout=3600)
    if not rpt.exists():
        raise BlockError(f"{b.name}: Magic DRC wrote no report (rc {p.returncode}), see {b.so}/magic_drc.log")
    return magic_count(rpt)


def magic_count(rpt: Path) -> int:
    return int(rpt.read_text().split("\n", 1)[0].split()[1])


def gds_of(b: Block) -> Path:
    return b.res / "6_final.gds"


def klayout_drc(gds: Path, top: str, db: Path, log: Path, threads: int = 2) -> dict[str, int]:
    db.unlink(missing_ok=True)
    p = run(["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds}",
             "-rd", f"top_cell={top}", "-rd", f"report={db}", "-rd", "feol=1",
             "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"], log, timeout=3600)
    if p.returncode != 0 or not db.exists():
        raise BlockError(f"KLayout deck failed on {gds}, see {log}")
    return klayout_count(db)


def stage_klayout(b: Block, threads: int) -> dict[str, int]:
    b.so.mkdir(parents=True, exist_ok=True)
    return klayout_drc(gds_of(b), b.top, b.out(".klayout.lyrdb"), b.so / "klayout.log", threads)


def magic_extract(gds: Path, top: str, work: Path, spice: Path, log: Path) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    spice.unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
         str(ROOT / "flow/magic/block_ext.tcl")], log,
        env={"GDS": gds, "TOP": top, "WORK": work, "SPICE": spice}, cwd=work, timeout=3600)
    if not spice.exists():
        raise BlockError(f"Magic extraction wrote no netlist, see {log}")
    return spice


def stage_ext(b: Block) -> Path:
    return magic_extract(gds_of(b), b.top, b.so / "ext", b.out(".ext.spice"), b.so / "ext.log")


def netgen_lvs(layout: Path, schematic: Path, top: str, out: Path, log: Path) -> str:
    """netgen's verdict for the top cell: the last 'Final result' line."""
    out.unlink(missing_ok=True)
    run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
         str(NETGEN_SETUP), str(out)], log, cwd=out.parent, timeout=3600)
    if not out.exists():
        raise BlockError(f"netgen wrote no report, see {log}")
    final = re.findall(r"Final result:\s*(.*)", out.read_text())
    return final[-1].strip() if final else "no result"


def lvs_ok(verdict: str, report: Path) -> bool:
    return "Circuits match uniquely" in verdict and \
        "Property errors were found" not in report.read_text()


def stage_lvs(b: Block) -> str:
    return netgen_lvs(b.out(".ext.spice"), b.out(".sch.spice"), b.top, b.out(".lvs.out"),
                      b.so / "lvs.log")


STA_TCL = """read_liberty {lib}
read_verilog {v}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "clock_period [get_property [lindex [all_clocks] 0] period]"
puts "setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_power -digits 6
puts "sta_checks"
check_setup -verbose -unconstrained_endpoints
report_check_types -max_slew -max_capacitance -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
exit
"""


def sta(b: Block, corner: str, lib: Path, sdc: Path | None = None, work: Path | None = None) -> dict:
    work = work or b.so
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(lib=lib, v=b.res / "6_final.v", top=b.top,
                                  sdc=sdc or b.res / "6_final.sdc", spef=b.res / "6_final.spef"))
    log = work / f"sta_{corner}.log"
    p = run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], log, cwd=b.so)
    text = log.read_text()
    vals = dict(re.findall(r"^(clock_period|setup_ws|hold_ws|setup_tns) (\S+)$", text, re.M))
    pw = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if p.returncode != 0 or len(vals) < 4 or not pw or "Error" in text:
        raise BlockError(f"{b.name}: OpenSTA failed at {corner}, see {log}")
    r = {k: float(v) for k, v in vals.items()}
    r["power_w"] = float(pw.group(4))
    r.update(sta_checks(text))
    r["met"] = r["setup_ws"] >= 0 and r["hold_ws"] >= 0
    return r


def sta_checks(log: str) -> dict:
    """What the verdict needs beyond slack, from an STA log: unconstrained endpoints
    (check_setup), max slew / max capacitance violations (the Liberty's limits) and
    OpenSTA's warnings about the Liberty it read."""
    m = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?", log)
    counts = dict(re.findall(r"^(max_slew_violations|max_cap_violations) (\d+)$", log, re.M))
    return {"unconstrained_endpoints": int(m.group(1)) if m else 0,
            "max_slew_violations": int(counts["max_slew_violations"]) if "max_slew_violations" in counts else None,
            "max_cap_violations": int(counts["max_cap_violations"]) if "max_cap_violations" in counts else None,
            # OpenSTA: "Warning 1245: x.lib line 1526, unknown timing_sense ..."
            "liberty_warnings": re.findall(r"^Warning(?: \d+)?: \S*\.lib\b.*$", log, re.M)}


def liberty_of(b: Block, corner: str) -> Path | None:
    if b.ours:
        return ROOT / "lib" / b.lib / f"{b.lib}__{CORNERS[corner]}.lib"
    p = b.platform_dir / "lib" / f"sky130_fd_sc_{b.platform[-2:]}__{CORNERS[corner]}.lib"
    return p if p.exists() else None


def sdc_at(sdc: str, period: float) -> str:
    """The flow's final SDC with another clock period (for power only: the
    I/O delays stay those of the block's own period)."""
    out, n = re.subn(r"(create_clock\b.*?-period\s+)\S+", rf"\g<1>{period:g}", sdc)
    if n != 1:
        raise BlockError(f"{n} create_clock lines with -period in the final SDC")
    return out


def stage_sta(b: Block) -> dict:
    if os.environ.get("UROW_BLOCK_EXTRA_LIBS"):
        return {"note": "stub Liberty in the flow: no timing reported"}
    out = {}
    for corner in CORNERS:
        lib = liberty_of(b, corner)
        if lib is None:
            out[corner] = {"note": f"{b.platform} has no {CORNERS[corner]} Liberty"}
            continue
        if not lib.exists():
            raise BlockError(f"{b.name}: no Liberty {lib.relative_to(ROOT)} (make lib)")
        out[corner] = sta(b, corner, lib)
    # power at one clock for every block (OpenSTA's default activities)
    sdc = b.so / f"power_{POWER_PERIOD:g}ns.sdc"
    sdc.write_text(sdc_at((b.res / "6_final.sdc").read_text(), POWER_PERIOD))
    r = sta(b, f"tt_{POWER_PERIOD:g}ns", liberty_of(b, "tt"), sdc=sdc)
    out["tt"]["power_at_1ns_w"] = r["power_w"]
    return out


def foreign_cells(b: Block, cells: dict[str, int]) -> list[str]:
    """Masters in a block of ours that are not cells of its library."""
    return sorted(c for c in cells if not c.startswith(f"{b.lib}__"))


AREA_TCL = """read_db {odb}
set block [ord::get_db_block]
set core [$block getCoreArea]
set ca [expr {{[$core dx] * [$core dy] / 1e6}}]
set die [$block getDieArea]
puts "die_um2 [expr {{[$die dx] * [$die dy] / 1e6}}]"
puts "core_um2 $ca"
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  puts "inst [$m getName] [expr {{[$m getWidth] * [$m getHeight] / 1e6}}]"
}}
exit
"""


def stage_area(b: Block) -> dict:
    b.so.mkdir(parents=True, exist_ok=True)
    tcl = b.so / "area.tcl"
    tcl.write_text(AREA_TCL.format(odb=b.res / "6_final.odb"))
    log = b.so / "area.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], log, cwd=b.so)
    text = log.read_text()
    die = float(re.search(r"^die_um2 (\S+)", text, re.M).group(1))
    core = float(re.search(r"^core_um2 (\S+)", text, re.M).group(1))
    cells: dict[str, int] = {}
    logic = phys = 0.0
    for name, a in re.findall(r"^inst (\S+) (\S+)$", text, re.M):
        cells[name] = cells.get(name, 0) + 1
        if PHYSICAL.search(name) and "tap" not in name:
            phys += float(a)
        else:
            logic += float(a)
    return {"die_um2": die, "core_um2": core, "cell_um2": round(logic, 3),
            "fill_decap_um2": round(phys, 3), "utilisation": round(logic / core, 4),
            "cells": dict(sorted(cells.items()))}


# ---------------------------------------------------------------- driver

def stages_for(b: Block) -> list[str]:
    if b.ours:
        return ["flow", "area", "netlist", "drc", "klayout", "ext", "lvs", "sta"]
    return ["flow", "area", "sta"]


def run_block(name: str, cores: int, only: list[str] | None = None,
              work: Path | None = None) -> dict:
    b = Block(name, work=work)
    res_file = b.work / "signoff.json"
    # a full run starts from nothing: a failed run must not leave an old result behind
    if not only:
        res_file.unlink(missing_ok=True)
    result = json.loads(res_file.read_text()) if only and res_file.exists() else {}
    result.update({"block": name, "top": b.top, "platform": b.platform})
    result.setdefault("seconds", {})
    if os.environ.get("UROW_BLOCK_EXTRA_LIBS"):
        result["stub_liberty"] = os.environ["UROW_BLOCK_EXTRA_LIBS"]
    else:
        result.pop("stub_liberty", None)
    for st in stages_for(b):
        if only and st not in only:
            continue
        t0 = time.monotonic()
        print(f"[{name}] {st} ...", flush=True)
        if st == "flow":
            result["flow_steps"] = stage_flow(b, cores)
        elif st == "area":
            result["area"] = stage_area(b)
            bad = foreign_cells(b, result["area"]["cells"]) if b.ours else []
            if bad:
                raise BlockError(f"{name}: cells not of {b.lib} in the block: {', '.join(bad)}")
        elif st == "netlist":
            stage_netlist(b)
        elif st == "drc":
            result["magic_drc"] = stage_drc(b)
        elif st == "klayout":
            result["klayout_drc"] = stage_klayout(b, min(cores, 4))
        elif st == "ext":
            stage_ext(b)
        elif st == "lvs":
            v = stage_lvs(b)
            result["lvs"] = v
            result["lvs_ok"] = lvs_ok(v, b.out(".lvs.out"))
        elif st == "sta":
            result["sta"] = stage_sta(b)
        dt = round(time.monotonic() - t0, 1)
        result["seconds"][st] = dt
        print(f"[{name}] {st} {dt} s", flush=True)
        res_file.parent.mkdir(parents=True, exist_ok=True)
        res_file.write_text(json.dumps(result, indent=1) + "\n")
    return result


def verdict(r: dict) -> list[str]:
    """What fails in a block's sign-off (empty: signed off)."""
    bad = []
    if r.get("platform", "").startswith("sky130"):
        return bad
    if r.get("magic_drc") != 0:
        bad.append(f"Magic DRC {r.get('magic_drc')}")
    if r.get("klayout_drc") is None or sum(r["klayout_drc"].values()):
        bad.append(f"KLayout DRC {r.get('klayout_drc')}")
    if not r.get("lvs_ok"):
        bad.append(f"LVS: {r.get('lvs')}")
    for c in CORNERS:
        s = (r.get("sta") or {}).get(c, {})
        if not s.get("met"):
            bad.append(f"timing {c}: {s or 'not reported'}")
            if not s:
                continue
        # met slack is not enough: every endpoint constrained, no slew or load beyond
        # the Liberty's limits, and a Liberty OpenSTA reads without a warning
        if s.get("unconstrained_endpoints") != 0:
            bad.append(f"timing {c}: {s.get('unconstrained_endpoints', 'unknown')} unconstrained endpoints")
        for k in ("max_slew_violations", "max_cap_violations"):
            if s.get(k) != 0:
                bad.append(f"timing {c}: {k.replace('_', ' ')} {s.get(k, 'not reported')}")
        if s.get("liberty_warnings") is None or s["liberty_warnings"]:
            bad.append(f"timing {c}: OpenSTA warnings on the Liberty {s.get('liberty_warnings', 'not reported')}")
    return bad


def table(results: list[dict]) -> str:
    """One row per block: what docs/block.md reports.  Slack columns: worst
    setup / hold slack at each corner of our Liberty (a kit platform has only
    its own corners)."""
    corners = list(CORNERS)
    rows = ["| block | platform | logic cells | cell area (um2) | core (um2) | utilisation | "
            "period (ns) | " + " | ".join(f"{c} setup / hold (ns)" for c in corners)
            + " | power tt (mW) | power tt at 1.0 ns (mW) | DRC Magic / KLayout | LVS | seconds |",
            "|" + "---|" * (12 + len(corners))]
    for r in results:
        a, s = r.get("area", {}), r.get("sta", {})
        n = sum(v for k, v in a.get("cells", {}).items() if not PHYSICAL.search(k))

        def slack(c):
            x = s.get(c, {})
            return f"{x['setup_ws']:.3f} / {x['hold_ws']:.3f}" if "setup_ws" in x else "-"

        def mw(x):
            return "-" if x is None else f"{x * 1e3:.3f}"
        period = next((f"{s[c]['clock_period']:g}" for c in CORNERS if "clock_period" in s.get(c, {})), "-")
        tt = s.get("tt", {})
        drc = f"{r['magic_drc']} / {sum(r['klayout_drc'].values())}" if "magic_drc" in r else "-"
        lvs = ("match" if r.get("lvs_ok") else "FAIL") if "lvs" in r else "-"
        note = " (stub Liberty)" if r.get("stub_liberty") else ""
        rows.append(f"| {r['block']}{note} | {r['platform']} | {n} | {a.get('cell_um2', '-')} | "
                    f"{a.get('core_um2', 0):.0f} | {a.get('utilisation', 0):.1%} | {period} | "
                    + " | ".join(slack(c) for c in corners) + " | "
                    f"{mw(tt.get('power_w'))} | {mw(tt.get('power_at_1ns_w'))} | {drc} | {lvs} | "
                    f"{sum(r.get('seconds', {}).values()):.0f} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift block")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("blocks", nargs="+")
    r.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1))
    r.add_argument("--only", nargs="*", help="stages to (re)run, default all")
    sub.add_parser("report")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        rs = [json.loads(p.read_text()) for p in sorted(BUILD.glob("*/signoff.json"))]
        print(table(rs))
        return 0
    rc = 0
    for name in a.blocks:
        try:
            res = run_block(name, a.cores, a.only)
        except (BlockError, SignoffError) as e:
            print(f"FAIL block {name}: {e}", file=sys.stderr)
            rc = 1
            continue
        bad = verdict(res)
        t = sum(res["seconds"].values())
        if bad:
            print(f"FAIL block {name} ({t:.0f} s): " + "; ".join(bad), file=sys.stderr)
            rc = 1
        else:
            print(f"ok   block {name} ({t:.0f} s): " + ", ".join(f"{k} {v} s" for k, v in res["seconds"].items()))
    return rc


if __name__ == "__main__":
    sys.exit(main())
