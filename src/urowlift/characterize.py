"""urowlift characterize: Liberty (NLDM) for both libraries at every corner
of char/corners.yaml (urowlift.corners).

One ngspice session per corner: the model library loads once, every logic cell of
both libraries is instantiated side by side (each with its own supply, input
source and load; a multi-input cell once per arc, its other inputs held at the
arc's sensitising state), and a .control script runs one transient per (slew,
load) point of the 7 x 7 grid for all of them at once, then the leakage states;
the clocked cells follow in circuits of their own (char_seq).  Corners run in
parallel.  The Liberty writer is deterministic, so the committed files equal a
regenerated run byte for byte.

    python -m urowlift.characterize                 # all corners -> lib/<lib>/<lib>__<corner>.lib
    python -m urowlift.characterize --corner tt_025C_1v80

Conventions (as the kit's libraries): delays 50 %-50 %, transitions 20 %-80 %
(slew_derate 1), internal energy = energy from VPWR over the edge, less
C_load * VDD^2 on a rising output (the load's charge, which the tool counts as
switching power), units ns, pF, pJ (mW x ns), nW.  Multi-input cells as the kit's
hs library writes them (urowlift.logic): function as a sum of products, one
timing arc per sensitising state (when/sdf_cond where a pin has several),
internal power per pin and sense, leakage per input state.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT
from .magfile import write_atomic
from .signoff import cell as signoff_cell, cells_of, fixed_bbox
from .sim import (Corner, _bench_netlist, _run_ngspice, model_outputs, read_model,
                  read_subckt)
from . import char_seq, corners as _corners, liberty_seq, logic, models
from .chargrid import (EDGE_WINDOW, FAST, LOADS_X1, SLEWS, T_RISE, CellInfo, Steps, indent as _indent, pg_pins as _pg_pins,
                       table as _table)

LIBS = ("urow272", "urow333")
# the corners: char/corners.yaml (urowlift.corners), the one list other code reads too
CORNERS, PROCESS = _corners.CORNERS, _corners.PROCESS
MERGE_SYMMETRIC = True

def classify(lib: str, name: str, work: Path, ext: Path | None = None, model_path: Path | None = None,
             area: float | None = None) -> CellInfo:
    """The cell's kind, pins and functions from its Verilog model.  ext, model_path, area:
    a netlist, model and area from elsewhere (a test case) instead of the cell's build."""
    c = signoff_cell(lib, name)
    sub = read_subckt(ext or c.out("ext", ".spice"), c.full)
    if area is None:
        x0, y0, x1, y1, s = fixed_bbox(c.mag)
        k = 0.005 * (2 // s)
        area = round((x1 - x0) * k * (y1 - y0) * k, 6)
    info = CellInfo(lib, name, "skip", sub.ports, area=area, ext=ext)
    m = re.search(r"_(\d+)$", name)
    info.drive = int(m.group(1)) if m else 1
    model = read_model(model_path or c.src / f"{name}.v", c.full)
    info.inputs, info.outputs = list(model.inputs), list(model.outputs)
    if char_seq.family(name):
        info.kind = char_seq.family(name)      # latch | gate | domino | flop: char_seq measures them
        return info
    if not info.outputs and not info.inputs:
        info.kind = "phys"
        return info
    work.mkdir(parents=True, exist_ok=True)
    vecs = list(range(1 << len(info.inputs)))
    outs = model_outputs(model, vecs, work)
    if not info.inputs:
        info.kind = "tie"
        info.functions = {o: str(outs[0][o]) for o in info.outputs}
        return info
    if len(info.inputs) == 1 and len(info.outputs) == 1:
        a, y = info.inputs[0], info.outputs[0]
        if [o[y] for o in outs] == [0, 1]:
            info.functions = {y: f"({a})"}
        elif [o[y] for o in outs] == [1, 0]:
            info.functions = {y: f"(!{a})"}
        else:
            info.note = "constant output"
            return info
        info.kind = "comb1"
        return info
    # any other combinational cell: the function and the arcs from the truth table
    table = {v: {y: int(o[y]) if str(o[y]) in "01" else -1 for y in info.outputs}
             for v, o in zip(vecs, outs)}
    if any(x < 0 for o in table.values() for x in o.values()):
        info.note = "the model gives x or z for some input state"
        return info
    info.functions = {y: logic.function(table, info.inputs, y) for y in info.outputs}
    info.arcs = logic.arcs(table, info.inputs, info.outputs)
    if not info.arcs or any(not any(a.out == y for a in info.arcs) for y in info.outputs):
        info.note = "an output follows no input"
        return info
    info.kind = "comb"
    return info


# ---------------------------------------------------------------- deck

def merge_parallel(text: str, symmetric: bool = True) -> str:
    """The netlist with each set of identical parallel transistors (fingers) as one
    instance with m = their number: the same circuit (m multiplies a device's currents
    and charges exactly as k copies add them) at a fraction of the device evaluations
    (dfd: 54 -> 22).  Identical: the same gate, bulk, model and parameters and the same
    drain/source pair; with symmetric, a pair listed the other way round counts too when
    its geometry is symmetric (ad = as, pd = ps).  tests/test_char_accuracy.py checks
    that a merged cell simulates like the extracted one."""
    out, first, count = [], {}, {}
    lines = text.splitlines()
    for raw in lines:
        tok = raw.split()
        if not tok or tok[0][0].upper() != "X" or "sky130_fd_pr__" not in raw or raw.startswith("+"):
            out.append(raw)
            continue
        plain = [t for t in tok[1:] if "=" not in t]
        par = tuple(t for t in tok[1:] if "=" in t)
        if len(plain) != 5 or any(t.lower().startswith("m=") for t in par):
            out.append(raw)
            continue
        d, g, sn, b, model = plain
        pp = dict(t.split("=", 1) for t in par)
        if symmetric and pp.get("ad") == pp.get("as") and pp.get("pd") == pp.get("ps"):
            d, sn = sorted((d, sn))
        key = (d, g, sn, b, model, par)
        if key in first:
            count[key] += 1
            continue
        first[key], count[key] = len(out), 1
        out.append(raw)
    for key, i in first.items():
        if count[key] > 1:
            out[i] += f" m={count[key]}"
    return "\n".join(out) + "\n"



def _pwl(slew_2080_ns: float, vdd: float) -> str:
    full = slew_2080_ns * 1e-9 / 0.6     # a linear ramp: 20-80 % is 0.6 of it
    t2 = T_RISE + EDGE_WINDOW
    return (f"0 0 {T_RISE:.6g} 0 {T_RISE + full:.6g} {vdd} {t2:.6g} {vdd} {t2 + full:.6g} 0")


def arc_id(ci: CellInfo, k: int) -> str:
    """The instance (and result key) of a multi-input cell's k-th arc."""
    return f"{ci.full}_a{k}"


def _delay_measures(i: str, y: str, inv: bool, v: float, tend: float, si: int, li: int) -> list[str]:
    """Delays, transitions, VPWR and input charge of one swept instance over both edges."""
    e1, e2 = ("fall", "rise") if inv else ("rise", "fall")
    t2 = T_RISE + EDGE_WINDOW
    return [
        f"meas tran d1 trig v(in_{i}) val={v / 2} rise=1 targ v({y}) val={v / 2} {e1}=1",
        f"meas tran d2 trig v(in_{i}) val={v / 2} fall=1 targ v({y}) val={v / 2} {e2}=1",
        f"meas tran s1 trig v({y}) val={v * (0.8 if inv else 0.2)} {e1}=1 "
        f"targ v({y}) val={v * (0.2 if inv else 0.8)} {e1}=1",
        f"meas tran s2 trig v({y}) val={v * (0.2 if inv else 0.8)} {e2}=1 "
        f"targ v({y}) val={v * (0.8 if inv else 0.2)} {e2}=1",
        f"meas tran q1 integ i(vdd_{i}) from={T_RISE * 0.9:.6g} to={t2 * 0.999:.6g}",
        f"meas tran q2 integ i(vdd_{i}) from={t2 * 0.999:.6g} to={tend * 0.999:.6g}",
        f"meas tran qa1 integ i(vin_{i}) from={T_RISE * 0.9:.6g} to={t2 * 0.999:.6g}",
        f"meas tran qa2 integ i(vin_{i}) from={t2 * 0.999:.6g} to={tend * 0.999:.6g}",
        f"meas tran il avg i(vdd_{i}) from={T_RISE * 0.2:.6g} to={T_RISE * 0.8:.6g}",
        f"echo \"R {i} {si} {li} $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&qa1 $&qa2 $&il\""]


def _logic_circuit(cells: list[CellInfo], benches: dict, corner: Corner, steps: Steps,
                   plan: "char_seq.Plan", points: set | None) -> tuple[list[str], list[str]]:
    """The netlist of some logic cells (each arc of a multi-input cell an instance of its
    own) and the control lines of their delay grid and leakage states."""
    lines: list[str] = []
    v = corner.vdd
    timed = []          # (instance, drive, output node, inverting): one swept input each
    for ci in cells:
        sub_name, ports, _ = benches[ci.full]
        if ci.kind == "comb":
            # one instance per arc: the swept input, the side inputs held at the arc's state
            for k, arc in enumerate(ci.arcs):
                i = arc_id(ci, k)
                net = {"VPWR": f"vdd_{i}", "VPB": f"vdd_{i}", "VGND": "0", "VNB": "0", "VSUBS": "0",
                       arc.pin: f"in_{i}"}
                net.update({p: f"s_{i}_{p}" for p, _ in arc.side})
                net.update({p: f"out_{i}_{p}" for p in ci.outputs})
                lines.append(f"Vdd_{i} vdd_{i} 0 {v}")
                lines.append(f"X_{i} {' '.join(net.get(p, f'nc_{i}_{p}') for p in ports)} {sub_name}")
                lines.append(f"Vin_{i} in_{i} 0 pwl({_pwl(SLEWS[0], v)})")
                lines += [f"Vs_{i}_{p} s_{i}_{p} 0 {v * lv:g}" for p, lv in arc.side]
                lines += [f"Cl_{i}_{p} out_{i}_{p} 0 {LOADS_X1[0] * ci.drive}p" for p in ci.outputs]
                timed.append((i, ci.drive, f"out_{i}_{arc.out}", arc.inverting, ci.outputs))
            continue
        i = ci.full
        net = {"VPWR": f"vdd_{i}", "VPB": f"vdd_{i}", "VGND": "0", "VNB": "0", "VSUBS": "0"}
        for p in ci.inputs:
            net[p] = f"in_{i}"
        for p in ci.outputs:
            net[p] = f"out_{i}_{p}"
        lines.append(f"Vdd_{i} vdd_{i} 0 {corner.vdd}")
        lines.append(f"X_{i} {' '.join(net.get(p, f'nc_{i}_{p}') for p in ports)} {sub_name}")
        if ci.kind == "comb1":
            lines.append(f"Vin_{i} in_{i} 0 pwl({_pwl(SLEWS[0], corner.vdd)})")
            lines.append(f"Cl_{i} out_{i}_{ci.outputs[0]} 0 {LOADS_X1[0] * ci.drive}p")
            timed.append((i, ci.drive, f"out_{i}_{ci.outputs[0]}",
                          ci.functions[ci.outputs[0]].startswith("(!"), None))
        elif ci.kind == "tie":
            for p in ci.outputs:
                lines.append(f"Cl_{i}_{p} out_{i}_{p} 0 1f")
    # the second edge (at T_RISE + EDGE_WINDOW) gets twice the window: a four-high pfet
    # stack (nor4_1) rising into the grid's largest load at ss crosses 80 % some 9 ns
    # after its input falls
    tend = T_RISE + 3 * EDGE_WINDOW
    ctl = []
    saves = [x for i, _, y, _, _ in timed for x in (f"v(in_{i})", f"v({y})", f"i(vdd_{i})", f"i(vin_{i})")]
    saves += [f"i(vdd_{ci.full})" for ci in cells if ci.kind not in ("comb1", "comb")]
    ctl += ["save " + " ".join(saves[k:k + 16]) for k in range(0, len(saves), 16)]
    for si, slew in enumerate(SLEWS):
        for li, load in enumerate(LOADS_X1):
            if not timed or (plan.sample and (si, li) not in (points or ())):
                continue
            for i, drive, _, _, outs in timed:
                ctl.append(f"alter @vin_{i}[pwl] = [ {_pwl(slew, v)} ]")
                if outs is None:
                    ctl.append(f"alter cl_{i} = {load * drive:.6g}p")
                else:
                    ctl += [f"alter cl_{i}_{p} = {load * drive:.6g}p" for p in outs]
            ctl += [steps.delay_option(li), steps.tran(tend)]
            for i, _, y, inv, _ in timed:
                ctl += _delay_measures(i, y, inv, v, tend, si, li)
            ctl.append(f"echo \"P {si} {li}\"")
            ctl.append("destroy all")
    # leakage: every input state, DC operating point (a comb cell: its first arc's instance)
    nstates = max([2] + [1 << len(ci.inputs) for ci in cells if ci.kind == "comb"])
    for state in (range(nstates) if cells else ()):
        for ci in cells:
            if ci.kind == "comb1" and state < 2:
                lvl = corner.vdd * state
                ctl.append(f"alter @vin_{ci.full}[pwl] = [ 0 {lvl} 1 {lvl} ]")
            elif ci.kind == "comb" and state < 1 << len(ci.inputs):
                i, arc = arc_id(ci, 0), ci.arcs[0]
                lvl = {p: v * ((state >> b) & 1) for b, p in enumerate(ci.inputs)}
                ctl.append(f"alter @vin_{i}[pwl] = [ 0 {lvl[arc.pin]:g} 1 {lvl[arc.pin]:g} ]")
                ctl += [f"alter vs_{i}_{p} = {lvl[p]:g}" for p, _ in arc.side]
        ctl.append("op")
        for ci in cells:
            if ci.kind == "comb":
                if state < 1 << len(ci.inputs):
                    ctl += [f"let lk = i(vdd_{arc_id(ci, 0)})", f"echo \"L {ci.full} {state} $&lk\""]
            elif state < 2:
                ctl.append(f"let lk = i(vdd_{ci.full})")
                ctl.append(f"echo \"L {ci.full} {state} $&lk\"")
        ctl.append("destroy all")
    return lines, ctl


def build_deck(cells: list[CellInfo], corner: Corner, work: Path, steps: Steps = FAST,
               points: set | None = None, cpoints: set | None = None) -> tuple[str, char_seq.Plan]:
    """The session's deck: the logic cells' circuit with the control script that also
    loads the clocked cells' circuits (char_seq) one after the other."""
    benches = {}
    for ci in cells:
        if ci.kind == "skip":
            continue
        c = signoff_cell(ci.lib, ci.name)
        sub = read_subckt(ci.ext or c.out("ext", ".spice"), c.full)
        bench, ports = _bench_netlist(sub, work)
        bench.write_text(merge_parallel(bench.read_text(), MERGE_SYMMETRIC))
        benches[ci.full] = (sub.name, ports, bench.name)
    head = [models.lib_line(corner.name, work, [work / b[2] for b in benches.values()]),
            f".temp {corner.temp}", ".option rshunt=1e12", steps.option_line()]
    lines = [f"* urowlift characterize {corner.name}", *head,
             # the deck's own circuit is a placeholder: every cell's circuit is loaded
             # from its file by the control script, run and freed (remcirc)
             "Vplaceholder urowlift_placeholder 0 0", "Rplaceholder urowlift_placeholder 0 1"]
    plan = char_seq.Plan(cells, corner.vdd, steps, points, cpoints)
    cells = [ci for ci in cells if ci.kind in ("comb1", "comb", "tie", "phys")]
    ctl = [".control", "set noaskquit", "option numdgt=8"]
    # One circuit per logic cell (the tie and physical cells together in one): a
    # transient evaluates every device of its circuit at every time point any part of
    # it needs, and one circuit of every cell's arcs (some 1500 instances in a full
    # library) took minutes per grid point where the cells alone take seconds.
    groups = [[ci] for ci in cells if ci.kind in ("comb1", "comb")]
    other = [ci for ci in cells if ci.kind in ("tie", "phys")]
    if other:
        groups.append(other)
    for g in groups:
        name = "logic_" + g[0].full if len(g) == 1 else "logic_tie_phys"
        body, gctl = _logic_circuit(g, benches, corner, steps, plan, points)
        (work / f"{name}.cir").write_text("\n".join(
            [f"* urowlift characterize: {name}", *head,
             *[f".include {benches[ci.full][2]}" for ci in g], *body, ".end"]) + "\n")
        ctl += [f"source {name}.cir", *gctl, "remcirc"]
    ctl += plan.circuit_files(head, lambda ci: benches[ci.full][:2],
                              lambda ci: f".include {benches[ci.full][2]}", work)
    ctl += ["echo \"P done\""]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", plan


def run_corner(corner_name: str, cells: list[CellInfo], steps: Steps = FAST,
               work: Path | None = None, points: set | None = None, cpoints: set | None = None,
               reuse_log: bool = False) -> dict:
    """One corner's session; steps, work, points, cpoints: see build_deck and char_seq.Plan
    (the accuracy check runs a sample with fine steps)."""
    corner = CORNERS[corner_name]
    work = work or ROOT / "build" / "char" / corner_name
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    deck, plan = build_deck(cells, corner, work, steps, points, cpoints)
    t_last = [t0]
    marks: list[tuple[float, str]] = []      # (time, progress line): wall time per circuit

    def progress(what: str):
        marks.append((time.monotonic(), what))
        # delay points come every few seconds: report about once a minute
        if not what[0].isdigit() or time.monotonic() - t_last[0] > 60 or what == "0 0":
            t_last[0] = time.monotonic()
            print(f"{corner_name}: {time.monotonic() - t0:.0f} s, at {what}", file=sys.stderr, flush=True)
    done = work / "char.log"
    if reuse_log and done.exists() and "\nP done" in done.read_text():
        log = done.read_text()           # the finished session of an earlier run (--reuse-logs)
    else:
        log = _run_ngspice(deck, work, "char", progress)
        _write_profile(work / "profile.txt", t0, marks)
    res: dict = {"arcs": {}, "leak": {}, "seconds": time.monotonic() - t0,
                 "seq": plan.parse(log)}
    for line in log.splitlines():
        t = line.split()
        if t[:1] == ["R"] and len(t) == 13:
            vals = [float(x) for x in t[4:]]
            res["arcs"].setdefault(t[1], {})[(int(t[2]), int(t[3]))] = vals
        elif t[:1] == ["L"] and len(t) == 4:
            res["leak"].setdefault(t[1], {})[int(t[2])] = float(t[3])
    for ci in cells:
        keys = [ci.full] if ci.kind == "comb1" else \
            [arc_id(ci, k) for k in range(len(ci.arcs))] if ci.kind == "comb" else []
        for key in keys:
            if not plan.sample and len(res["arcs"].get(key, {})) != len(SLEWS) * len(LOADS_X1):
                raise RuntimeError(f"{corner_name}: {key} has {len(res['arcs'].get(key, {}))} "
                                   f"of {len(SLEWS) * len(LOADS_X1)} points; see {work / 'char.log'}")
    res["notes"] = plan.check(res["seq"], f"{corner_name} ({work / 'char.log'})")
    return res


def _write_profile(path: Path, t0: float, marks: list[tuple[float, str]]) -> None:
    """Wall seconds per stage of the session (logic grid points summed, then each
    clocked cell's circuit), slowest first: where the time goes."""
    spent: dict[str, float] = {}
    prev_t, prev = t0, "start (deck, model load)"
    for t, what in marks:
        key = "logic grid" if prev[0].isdigit() else prev
        spent[key] = spent.get(key, 0.0) + t - prev_t
        prev_t, prev = t, what
    rows = sorted(spent.items(), key=lambda kv: -kv[1])
    path.write_text("".join(f"{v:9.1f} s  {k}\n" for k, v in rows))


# ---------------------------------------------------------------- Liberty







def liberty(lib: str, corner_name: str, cells: list[CellInfo], res: dict) -> str:
    c = CORNERS[corner_name]
    v = c.vdd
    head = [f"library (\"{lib}__{corner_name}\") {{",
            "  /* urowlift characterize: extracted netlists with C, ngspice; regenerate with make lib */",
            "  technology (cmos);", "  delay_model : table_lookup;",
            "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
            "  leakage_power_unit : \"1nW\";", "  pulling_resistance_unit : \"1kohm\";",
            "  capacitive_load_unit (1, pf);",
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            f"  nom_process : {PROCESS[corner_name]};", f"  nom_temperature : {c.temp:g};",
            f"  nom_voltage : {v:g};",
            f"  operating_conditions (\"{corner_name}\") {{",
            f"    process : {PROCESS[corner_name]};", f"    temperature : {c.temp:g};",
            f"    voltage : {v:g};", "  }",
            f"  default_operating_conditions : \"{corner_name}\";",
            "  default_max_transition : 1.5;", "  default_fanout_load : 1;",
            "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
            "  default_inout_pin_cap : 0;", "  default_cell_leakage_power : 0;",
            "  default_leakage_power_density : 0;",
            f"  voltage_map (VPWR, {v:g});", f"  voltage_map (VPB, {v:g});",
            "  voltage_map (VGND, 0);", "  voltage_map (VNB, 0);",
            "  lu_table_template (\"delay_7x7\") {",
            "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
            "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");", "    index_2 (\"1, 2, 3, 4, 5, 6, 7\");", "  }",
            "  power_lut_template (\"energy_7x7\") {",
            "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
            "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");", "    index_2 (\"1, 2, 3, 4, 5, 6, 7\");", "  }"]
    head += liberty_seq.header()
    plan = char_seq.Plan(cells, v)
    body = []
    for ci in cells:
        if ci.kind == "skip" or ci.lib != lib:
            continue
        if ci.kind in ("latch", "gate", "domino", "flop"):
            cl = [f"cell (\"{ci.full}\") {{", f"  area : {ci.area:.6f};"]
            cl += liberty_seq.cell_groups(ci, plan, res["seq"], v) + ["}"]
            body += _indent(cl, 2)
            continue
        leak = res["leak"].get(ci.full, {})
        states = sorted(leak)
        lk = {s: abs(leak[s]) * v * 1e9 for s in states}   # nW
        cl = [f"cell (\"{ci.full}\") {{", f"  area : {ci.area:.6f};"]
        if ci.kind == "phys":
            tag = {"tap": "is_tap_cell : true;", "fill": "is_filler_cell : true;",
                   "decap": "is_decap_cell : true;"}
            for k, t in tag.items():
                if ci.name.startswith(k):
                    cl.append(f"  {t}")
            cl.append("  dont_touch : true;")
        if lk:
            cl.append(f"  cell_leakage_power : {sum(lk.values()) / len(lk):.6f};")
        if ci.kind == "comb":
            for s in logic.leak_order(ci.inputs):
                cl += ["  leakage_power () {", f"    value : {lk[s]:.6f};",
                       f"    when : \"{logic.leak_text(s, ci.inputs)}\";", "  }"]
        if ci.kind == "comb1":
            a = ci.inputs[0]
            for s in states:
                cl += ["  leakage_power () {", f"    value : {lk[s]:.6f};",
                       f"    when : \"{'' if s else '!'}{a}\";", "  }"]
        cl += _pg_pins()
        if ci.kind == "tie":
            for o in ci.outputs:
                cl += [f"  pin (\"{o}\") {{", "    direction : output;",
                       f"    function : \"{ci.functions[o]}\";",
                       "    related_power_pin : \"VPWR\";", "    related_ground_pin : \"VGND\";", "  }"]
        if ci.kind == "comb1":
            cl += _comb_pins(ci, res["arcs"][ci.full], v)
        if ci.kind == "comb":
            cl += _multi_pins(ci, res["arcs"], v)
        cl.append("}")
        body += _indent(cl, 2)
    return "\n".join(head + body + ["}"]) + "\n"




class _ArcTables:
    """One swept instance's grid (res["arcs"][key]: (slew, load) -> d1 d2 s1 s2 q1 q2 qa1 qa2
    il; edge 1 = input rise) as Liberty tables: ns, pJ, pF."""

    def __init__(self, arcs: dict, inv: bool, drive: int, vdd: float):
        self.arcs, self.inv, self.vdd = arcs, inv, vdd
        self.loads = [l * drive for l in LOADS_X1]
        n = len(SLEWS)
        self.cin_r = sum(abs(arcs[(si, 0)][6]) for si in range(n)) / n / vdd * 1e12
        self.cin_f = sum(abs(arcs[(si, 0)][7]) for si in range(n)) / n / vdd * 1e12

    def grid(self, k, f=lambda x, li: x):
        return [[f(self.arcs[(si, li)][k], li) for li in range(len(self.loads))] for si in range(len(SLEWS))]

    def delays(self) -> dict[str, list]:
        ns = 1e9
        d_rise, d_fall = (1, 0) if self.inv else (0, 1)   # output rise comes from edge 2 when inverting
        return {"cell_rise": self.grid(d_rise, lambda x, li: x * ns),
                "cell_fall": self.grid(d_fall, lambda x, li: x * ns),
                "rise_transition": self.grid(2 + d_rise, lambda x, li: x * ns),
                "fall_transition": self.grid(2 + d_fall, lambda x, li: x * ns)}

    def energy(self) -> dict[str, list]:
        vdd = self.vdd
        cv2 = [l * 1e-12 * vdd * vdd for l in self.loads]

        def energy(k, rising):
            def f(q, li):
                # energy from VPWR over the edge, leakage removed, less the load's C V^2 if it rose (pJ)
                il = self.arcs[(0, li)][8]
                e = -(q - il * EDGE_WINDOW) * vdd
                return (e - (cv2[li] if rising else 0.0)) * 1e12
            return self.grid(k, f)
        rise_e, fall_e = (5, 4) if self.inv else (4, 5)      # power tables by output edge
        return {"rise_power": energy(rise_e, True), "fall_power": energy(fall_e, False)}


def _delay_tables(t: _ArcTables) -> list[str]:
    tbl = []
    for k, g in t.delays().items():
        tbl += _table(k, "delay_7x7", SLEWS, t.loads, g)
    return tbl


def _power_tables(energies: dict[str, list], loads) -> list[str]:
    return [x for k, g in energies.items() for x in _table(k, "energy_7x7", SLEWS, loads, g)]


def _comb_pins(ci: CellInfo, arcs: dict, vdd: float) -> list[str]:
    a, y = ci.inputs[0], ci.outputs[0]
    inv = ci.functions[y].startswith("(!")
    t = _ArcTables(arcs, inv, ci.drive, vdd)
    cin = (t.cin_r + t.cin_f) / 2
    lines = [f"  pin (\"{a}\") {{", "    direction : input;", f"    capacitance : {cin:.6f};",
             f"    rise_capacitance : {t.cin_r:.6f};", f"    fall_capacitance : {t.cin_f:.6f};",
             "    max_transition : 1.5;",
             "    related_power_pin : \"VPWR\";", "    related_ground_pin : \"VGND\";", "  }",
             f"  pin (\"{y}\") {{", "    direction : output;", f"    function : \"{ci.functions[y]}\";",
             f"    max_capacitance : {t.loads[-1]:.6f};",
             "    related_power_pin : \"VPWR\";", "    related_ground_pin : \"VGND\";",
             "    timing () {", f"      related_pin : \"{a}\";",
             f"      timing_sense : {'negative_unate' if inv else 'positive_unate'};",
             "      timing_type : combinational;"]
    lines += _indent(_delay_tables(t), 6) + ["    }", "    internal_power () {", f"      related_pin : \"{a}\";"]
    lines += _indent(_power_tables(t.energy(), t.loads), 6) + ["    }", "  }"]
    return lines


def _multi_pins(ci: CellInfo, res_arcs: dict, vdd: float) -> list[str]:
    """A multi-input cell's pins, as the kit's hs library writes them: one timing group
    per arc (input, output, sensitising state of the other inputs), with when/sdf_cond
    when the pair has several; one internal_power group per input and sense (when: the
    states of that sense; energies averaged over them); each input's capacitance
    averaged over its arcs."""
    tabs = [_ArcTables(res_arcs[arc_id(ci, k)], a.inverting, ci.drive, vdd) for k, a in enumerate(ci.arcs)]
    lines = []
    for p in ci.inputs:
        mine = [t for t, a in zip(tabs, ci.arcs) if a.pin == p]
        cr = sum(t.cin_r for t in mine) / len(mine)
        cf = sum(t.cin_f for t in mine) / len(mine)
        lines += [f"  pin (\"{p}\") {{", "    direction : input;", f"    capacitance : {(cr + cf) / 2:.6f};",
                  f"    rise_capacitance : {cr:.6f};", f"    fall_capacitance : {cf:.6f};",
                  "    max_transition : 1.5;",
                  "    related_power_pin : \"VPWR\";", "    related_ground_pin : \"VGND\";", "  }"]
    for y in ci.outputs:
        loads = [l * ci.drive for l in LOADS_X1]
        lines += [f"  pin (\"{y}\") {{", "    direction : output;", f"    function : \"{ci.functions[y]}\";",
                  f"    max_capacitance : {loads[-1]:.6f};",
                  "    related_power_pin : \"VPWR\";", "    related_ground_pin : \"VGND\";"]
        mine = [(t, a) for t, a in zip(tabs, ci.arcs) if a.out == y]
        for t, a in mine:
            several = sum(1 for _, b in mine if b.pin == a.pin) > 1
            cond = logic.state_text(a.side)
            lines += ["    timing () {", f"      related_pin : \"{a.pin}\";"]
            lines += [f"      when : \"{cond}\";", f"      sdf_cond : \"{cond}\";"] if several else []
            lines += [f"      timing_sense : {a.sense};", "      timing_type : combinational;"]
            lines += _indent(_delay_tables(t), 6) + ["    }"]
        groups: dict = {}
        for t, a in mine:
            groups.setdefault((a.pin, a.sense), []).append((t, a))
        for (p, _), members in groups.items():
            when = logic.union_text([a.side for _, a in members]) if members[0][1].side else ""
            es = [t.energy() for t, _ in members]
            avg = {k: [[sum(e[k][si][li] for e in es) / len(es) for li in range(len(loads))]
                       for si in range(len(SLEWS))] for k in es[0]}
            lines += ["    internal_power () {", f"      related_pin : \"{p}\";"]
            lines += [f"      when : \"{when}\";"] if when else []
            lines += _indent(_power_tables(avg, loads), 6) + ["    }"]
        lines.append("  }")
    return lines


# ---------------------------------------------------------------- Verilog

NOMINAL = (2, 3)   # (slew, load) index of the specify delays: 0.053 ns, 0.0088 pF x drive


def verilog_functional(lib: str, cells: list[CellInfo]) -> str:
    """Every cell's own functional model (cells/<lib>/... or the retargeter's)."""
    parts = [f"// {lib}: functional models, collected by urowlift characterize\n"]
    for name in cells_of(lib):
        c = signoff_cell(lib, name)
        text = (c.src / f"{name}.v").read_text()
        parts.append(re.sub(r"^`timescale.*\n", "", text, flags=re.M))
    return "`timescale 1ns/1ps\n" + "\n".join(parts)


def verilog_timing(lib: str, cells: list[CellInfo], res: dict, tt_lib: str) -> str:
    """Timing models: the function with a specify block whose path delays are
    the tt Liberty tables at a nominal point (input 0.053 ns, 0.0088 pF per drive);
    the clocked cells' checks come from the same Liberty (tt_lib, its text)."""
    from . import liberty as libread
    tt = libread.parse(tt_lib)
    out = [f"// {lib}: timing models (specify) from the tt_025C_1v80 Liberty, urowlift characterize",
           "`timescale 1ns/1ps"]
    pw = ["`ifdef USE_POWER_PINS", "  inout VGND, VNB, VPB, VPWR;", "`else",
          "  supply0 VGND, VNB;", "  supply1 VPB, VPWR;", "`endif"]
    for ci in cells:
        if ci.lib != lib or ci.kind == "skip":
            continue
        if ci.kind in ("latch", "gate", "domino", "flop"):
            out += liberty_seq.verilog_model(ci, tt.one("cell", ci.full))
            continue
        pp = "VGND, VNB, VPB, VPWR"
        ins, outs = ", ".join(ci.inputs), ", ".join(ci.outputs)
        if ci.inputs and ci.outputs:
            ports = f"{ins}, `ifdef USE_POWER_PINS {pp}, `endif {outs}"
        elif ci.outputs:
            ports = f"{outs} `ifdef USE_POWER_PINS , {pp} `endif"
        else:
            ports = f"`ifdef USE_POWER_PINS {pp} `endif"
        body = [f"module {ci.full} ({ports});"]
        body += [f"  input {p};" for p in ci.inputs] + [f"  output {p};" for p in ci.outputs] + pw
        if ci.kind == "tie":
            body += [f"  assign {o} = 1'b{ci.functions[o]};" for o in ci.outputs]
        elif ci.kind == "comb1":
            a, y = ci.inputs[0], ci.outputs[0]
            inv = ci.functions[y].startswith("(!")
            arcs = res["arcs"][ci.full][NOMINAL]
            d1, d2 = arcs[0] * 1e9, arcs[1] * 1e9
            rise, fall = (d2, d1) if inv else (d1, d2)
            body += [f"  assign {y} = {'~' if inv else ''}{a};", "  specify",
                     f"    ({a} => {y}) = ({rise:.4f}, {fall:.4f});", "  endspecify"]
        elif ci.kind == "comb":
            # state-dependent path delays (if (...)) where an input has several arcs
            body += [f"  assign {y} = {logic.verilog_expr(ci.functions[y])};" for y in ci.outputs]
            body.append("  specify")
            for k, arc in enumerate(ci.arcs):
                d = res["arcs"][arc_id(ci, k)][NOMINAL]
                rise, fall = (d[1], d[0]) if arc.inverting else (d[0], d[1])
                several = sum(1 for b in ci.arcs if (b.pin, b.out) == (arc.pin, arc.out)) > 1
                cond = f"if {logic.state_text(arc.side).replace('!', '~').replace('&', ' & ')} " \
                    if several else ""
                pol = "-" if arc.inverting else "+"
                body.append(f"    {cond}({arc.pin} {pol}=> {arc.out}) = ({rise * 1e9:.4f}, {fall * 1e9:.4f});")
            body.append("  endspecify")
        body.append("endmodule")
        out += body + [""]
    return "\n".join(out)


# ---------------------------------------------------------------- driver

def count_arcs(cells: list[CellInfo]) -> tuple[int, int]:
    """(delay arc points, constraint points) one corner measures: a delay arc point is
    one output edge at one (transition, load); a constraint point one bisected figure
    at one (clock, data) transition pair."""
    plan = char_seq.Plan(cells, 1.8)
    narcs = sum(1 if c.kind == "comb1" else len(c.arcs) if c.kind == "comb" else 0
                for c in cells) * len(SLEWS) * len(LOADS_X1) * 2
    ncons = 0
    for n in range(len(plan.slots)):
        r = plan.delay_role(n, 1e-10)
        if r is not None:
            narcs += sum(len(e.outs) for e in r.edges) * len(SLEWS) * len(r.loads)
        c = plan.cons_role(n, 1e-10, 1e-10)
        if c is not None:
            ncons += len(char_seq.CSLEWS) ** (1 if c.what.startswith("mpw") else 2)
    return narcs, ncons


# Each corner's cells run as PARTS sessions in parallel (cells by name, round robin: a
# cell's twin in the other library stays in its session and seeds its searches).
# Every cell has circuits of its own, so no figure should depend on the split; it is
# fixed all the same (not the core count): the committed Liberty was made with it.
PARTS = 8


def parts_of(cells: list[CellInfo], parts: int = PARTS) -> list[list[CellInfo]]:
    names = sorted({ci.name for ci in cells})
    part = {n: i % parts for i, n in enumerate(names)}
    return [[ci for ci in cells if part[ci.name] == k] for k in range(parts)]


def _corner_job(args):
    corner_name, k, cells, reuse = args
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = run_corner(corner_name, cells, work=ROOT / "build" / "char" / corner_name / f"part{k}",
                     reuse_log=reuse)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res["cpu"] = r1.ru_utime - r0.ru_utime + r1.ru_stime - r0.ru_stime    # ngspice's CPU seconds
    return corner_name, k, res


def merge_parts(cells: list[CellInfo], vdd: float, parts: list[tuple[list[CellInfo], dict]]) -> dict:
    """One corner's results from its parts' sessions: the clocked cells' figures are
    kept by slot, and a part's slot numbers are renumbered as the whole corner's Plan
    (the one the Liberty writer makes) numbers them."""
    whole = char_seq.Plan(cells, vdd)
    index = {(s[0].full, s[1], s[2]): n for n, s in enumerate(whole.slots)}
    out: dict = {"arcs": {}, "leak": {}, "notes": [], "seconds": 0.0, "cpu": 0.0,
                 "seq": {"delay": {}, "leak": {}, "cons": {}, "ung": {}, "share": {}}}
    for part_cells, res in parts:
        plan = char_seq.Plan(part_cells, vdd)
        out["arcs"].update(res["arcs"])
        out["leak"].update(res["leak"])
        for kind, d in res["seq"].items():
            for n, v in d.items():
                s = plan.slots[n]
                out["seq"].setdefault(kind, {})[index[(s[0].full, s[1], s[2])]] = v
        out["notes"] += res["notes"]
        out["seconds"] = max(out["seconds"], res["seconds"])
        out["cpu"] += res["cpu"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift characterize", description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--out", type=Path, default=ROOT / "lib")
    ap.add_argument("--reuse-logs", action="store_true",
                    help="parse a corner's finished session log (build/char/<corner>/char.log) "
                         "instead of running it again (same cells, same code)")
    a = ap.parse_args(argv)
    corners = a.corner or list(CORNERS)
    t0 = time.monotonic()
    cells = [classify(lib, n, ROOT / "build" / "char" / "models" / f"{lib}__{n}")
             for lib in LIBS for n in cells_of(lib)]
    for ci in cells:
        if ci.kind == "skip":
            print(f"skip {ci.full}: {ci.note}", file=sys.stderr)
    split = parts_of(cells)
    jobs = [(c, k, part, a.reuse_logs) for c in corners for k, part in enumerate(split) if part]
    # the slow corners' parts first: the pool then ends with the short ones
    jobs.sort(key=lambda j: (CORNERS[j[0]].name != "ss", j[0], j[1]))
    with ProcessPoolExecutor(min(len(jobs), len(os.sched_getaffinity(0)))) as ex:
        done = list(ex.map(_corner_job, jobs))
    results = {c: merge_parts(cells, CORNERS[c].vdd, [(split[k], r) for cc, k, r in done if cc == c])
               for c in corners}
    narcs, ncons = count_arcs(cells)
    for corner_name, res in results.items():
        for lib in LIBS:
            p = a.out / lib / f"{lib}__{corner_name}.lib"
            text = liberty(lib, corner_name, cells, res)
            write_atomic(p, text)
            if corner_name == _corners.TYPICAL:
                write_atomic(a.out / lib / f"{lib}.v", verilog_functional(lib, cells))
                write_atomic(a.out / lib / f"{lib}_timing.v", verilog_timing(lib, cells, res, text))
        for note in res["notes"]:
            print(f"{corner_name}: note: {note}", file=sys.stderr)
        print(f"{corner_name}: {res['seconds']:.1f} s wall, {res['cpu']:.1f} s CPU, {narcs} delay arc "
              f"points and {ncons} constraint points ({(narcs + ncons) / max(res['cpu'], 1e-9):.1f} per CPU s)")
    cpu = sum(r["cpu"] for r in results.values())
    print(f"characterize: {time.monotonic() - t0:.1f} s wall, {cpu:.1f} s ngspice CPU in all "
          f"({cpu / 2:.0f} s on 2 cores if perfectly packed; the longest corner "
          f"{max(r['cpu'] for r in results.values()):.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
