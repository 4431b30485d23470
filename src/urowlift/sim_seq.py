"""Extracted-netlist check of latches, clock gates and flip-flops (dl*, sdl*, df*, edf*,
sdf*) with clocked vectors.

Protocol.  The cell's clock pin (GATE, GATE_N or CLK) and its other inputs ("data": D,
RESET_B, GATE of a clock gate, SCE) never change at the same moment: every step of
STEP seconds changes either the clock or the data, never both, so the zero-delay Verilog
model has one unambiguous answer.  For each starting clock level c and each data vector v:

    clock := c;  data := v;  clock := not c;  data walks all 2^n vectors (Gray order from v)

(a flip-flop starts with c = 0 and loads the complement of v first, so that every
vector's rising edge moves the output; its data walks with CLK high after the rising
edge and with CLK low after the falling edge, so asynchronous RESET_B / SET_B act
against either clock level), so every data value is loaded through the open latch and then held (or passed) while the
data walks with the clock at either level; for a clock gate the enable toggles with CLK
high and with CLK low.  The same timed stimulus runs in iverilog on the cell's Verilog
model; its outputs sampled SAMPLE_BEFORE the end of every step are the expected values
(samples where the model still says x, before the latch was first opened, are skipped
and counted).  The extracted netlist must be above HI_FRAC*VDD / below LO_FRAC*VDD at the
same instants.  Delays (50 %-50 %, first output): data-to-output and clock-to-output, each
edge, from the first step of its kind that moves the output.
"""
from __future__ import annotations

from pathlib import Path

from .sim import (C_LOAD, HI_FRAC, LO_FRAC, SLEW, Corner, Model, Result, SimError, Subckt,
                  _bench_netlist, _dut_line, _interp, _lib_line, _map_ports, _meas,
                  _read_wrdata, _run_ngspice, floating_gates)

STEP = 2e-9             # one event per step; the slowest path (ss) settles in < 1 ns
SAMPLE_BEFORE = 50e-12
CLOCKS = ("GATE_N", "CLK", "GATE")   # a clock gate's GATE is data: CLK is looked for first
MAX_X_STEPS = 3         # the model may say x only until the latch is first opened
LOADS = {"dlclkp_4": 40e-15}  # the x4 clock gate is characterised at 40 fF (short name: both rows)


FLOPS = ("df", "edf", "sdf")  # edge-triggered: the first clock step is a rising edge
ASYNC = ("RESET_B", "SET_B")  # a flip-flop's asynchronous (active-low) pins


def is_flop(module: str) -> bool:
    return module.split("__")[-1].startswith(FLOPS)


def clock_pin(model: Model) -> str:
    for c in CLOCKS:
        if c in model.inputs:
            return c
    raise SimError(f"{model.path}: no clock input among {CLOCKS} in {model.inputs}")


def stimulus(model: Model) -> list[dict[str, int]]:
    """Input values per step (see the module docstring)."""
    clk = clock_pin(model)
    data = [p for p in model.inputs if p != clk]
    n = len(data)
    gray = [k ^ (k >> 1) for k in range(1 << n)]
    steps: list[dict[str, int]] = []
    cur = {p: 0 for p in model.inputs}

    def put(**kw):
        cur.update(kw)
        steps.append(dict(cur))

    # a flip-flop starts with CLK low so that its first clock step is a rising edge
    # (the model says x until then); its data is then loaded at every rising edge
    # and walked with CLK high, then walked with CLK low after each falling edge
    for c in ((0, 1) if is_flop(model.module) else (1, 0)):
        for v in range(1 << n):
            if c == 0 and is_flop(model.module):
                # load the complement first: each vector's rising edge moves the output
                # (asynchronous pins inactive, so that the clock loads it)
                put(**{clk: 0})
                put(**{p: 1 if p in ASYNC else 1 - ((v >> i) & 1) for i, p in enumerate(data)})
                put(**{clk: 1})
            put(**{clk: c})
            put(**{p: (v >> i) & 1 for i, p in enumerate(data)})
            put(**{clk: 1 - c})
            # Gray walk from v itself: the held value meets every single-input change
            # (from 0 the walk would reset dlrtp_1 first and never hold a 1 against D=0)
            for g in gray:
                put(**{p: ((g ^ v) >> i) & 1 for i, p in enumerate(data)})
    # drop steps that change nothing: each step is one event
    out = [steps[0]]
    for s in steps[1:]:
        if s != out[-1]:
            out.append(s)
    return out


def model_samples(model: Model, steps: list[dict[str, int]], work: Path) -> list[dict[str, str]]:
    """Run the model on the timed stimulus; outputs ('0', '1' or 'x') at each sample time."""
    import subprocess
    from .sim import POWER
    conns, decl = [], ["  supply1 vdd_s;", "  supply0 vss_s;"]
    for p in model.order:
        if p in POWER:
            conns.append(f".{p}({'vdd_s' if POWER[p] == 'vdd' else 'vss_s'})")
        elif p in model.inputs:
            decl.append(f"  reg i_{p};")
            conns.append(f".{p}(i_{p})")
        else:
            decl.append(f"  wire o_{p};")
            conns.append(f".{p}(o_{p})")
    step_ps = round(STEP * 1e12)
    samp_ps = round(SAMPLE_BEFORE * 1e12)
    fmt = " ".join("%b" for _ in model.outputs)
    args = ", ".join(f"o_{p}" for p in model.outputs)
    body = []
    for s in steps:
        body.append("    " + " ".join(f"i_{p} = 1'b{s[p]};" for p in model.inputs))
        body.append(f"    #{step_ps - samp_ps}; $display(\"VEC {fmt}\", {args}); #{samp_ps};")
    tb = ["`timescale 1ps/1ps", "module urowlift_seq_tb;", *decl,
          f"  {model.module} dut ({', '.join(conns)});",
          "  initial begin", *body, "    $finish;", "  end", "endmodule"]
    tbf = work / "tb_seq.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = work / "tb_seq.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(exe), str(tbf),
                        str(model.path)], capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"iverilog failed on {model.path}: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("VEC")]
    if r.returncode or len(rows) != len(steps):
        raise SimError(f"vvp failed on {model.path}: {r.stdout[-500:]} {r.stderr[-500:]}")
    out = []
    for row in rows:
        out.append({p: b.lower() if b.lower() in "01" else "x" for p, b in zip(model.outputs, row)})
    return out


def check_seq(sub: Subckt, model: Model, corner: Corner, work: Path, res: Result) -> None:
    vdd = corner.vdd
    if not model.outputs:
        raise SimError(f"{model.path}: model has no outputs")
    for p in model.inputs + model.outputs:
        if p not in sub.ports:
            res.failures.append(f"model port {p} missing from the netlist's .subckt ports "
                                f"{sub.ports}")
    common_m = [p for p in model.order if p in sub.ports]
    common_s = [p for p in sub.ports if p in model.order]
    if common_m != common_s:
        res.failures.append(f"port order differs: model {common_m} netlist {common_s}")
    for n in floating_gates(sub):
        res.failures.append(f"node {n} drives a gate but has no DC connection")
    if any("missing" in f for f in res.failures):
        return
    clk = clock_pin(model)
    steps = stimulus(model)
    expect = model_samples(model, steps, work)
    load = LOADS.get(sub.name.split("__", 1)[-1], C_LOAD)
    res.info.append(f"clock {clk}, data {[p for p in model.inputs if p != clk]}, outputs "
                    f"{model.outputs}: {len(steps)} steps of {STEP*1e9:g} ns, one event per "
                    f"step (clock or data), slew {SLEW*1e12:g} ps, load {load*1e15:g} fF, "
                    f"sample {SAMPLE_BEFORE*1e12:g} ps before step end, pass "
                    f">{HI_FRAC}*VDD / <{LO_FRAC}*VDD; expected values from the model in iverilog")
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {**{p: f"in_{p}" for p in model.inputs},
                                         **{p: f"out_{p}" for p in model.outputs}})
    if unknown:
        res.failures.append(f"netlist ports {unknown} are neither model ports nor rails")
        return
    lines = [f"* urowlift.sim_seq {sub.name} {corner.name}", _lib_line(corner, sub),
             f".include {bench.name}", f".temp {corner.temp}", ".option rshunt=1e12",
             f"Vvdd vdd 0 {vdd}"]
    for p in model.inputs:
        pts = [(0.0, steps[0][p])]
        for k in range(1, len(steps)):
            a, b = steps[k - 1][p], steps[k][p]
            if a != b:
                pts += [(k * STEP, a), (k * STEP + SLEW, b)]
        lines.append(f"Vin_{p} in_{p} 0 PWL({' '.join(f'{t:.4e} {v * vdd:g}' for t, v in pts)})")
    for p in model.outputs:
        lines.append(f"Cl_{p} out_{p} 0 {load:g}")
    lines.append(_dut_line(sub.name, ports, netmap))
    # tmax 19 ps, not 20: with 20 ps ngspice-45 ended sdlclkp_1's 100 ns run with
    # "timestep too small" exactly at tstop (a step that does not divide the 2 ns grid)
    lines.append(f".tran 5p {len(steps) * STEP:.4e} 0 19p")

    # delays of the first output: data->out and clock->out, each output edge
    out0 = model.outputs[0]
    meas, desc = [], {}
    for k in range(1, len(steps)):
        a, b = expect[k - 1][out0], expect[k][out0]
        if a not in "01" or b not in "01" or a == b:
            continue
        changed = [p for p in model.inputs if steps[k][p] != steps[k - 1][p]]
        src = "clk" if changed == [clk] else "d"
        edge = "rise" if b == "1" else "fall"
        key = f"t_{src}_{edge}"
        if key in desc or len(changed) != 1:
            continue
        inp = changed[0]
        iedge = "rise" if steps[k][inp] else "fall"
        td = k * STEP - STEP / 4
        meas.append(f"meas tran {key} trig v(in_{inp}) val={vdd/2:g} td={td:.4e} {iedge}=1 "
                    f"targ v(out_{out0}) val={vdd/2:g} td={td:.4e} {edge}=1")
        desc[key] = f"{inp} {iedge} -> {out0} {edge} at step {k}"
    outs = " ".join(f"v(out_{p})" for p in model.outputs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              *meas, f"wrdata waves.txt {outs}", ".endc", ".end"]
    log = _run_ngspice("\n".join(lines) + "\n", work, "seq")

    t, cols = _read_wrdata(work / "waves.txt", len(model.outputs))
    checked = skipped = 0
    known = {p: False for p in model.outputs}
    for k, s in enumerate(steps):
        ts = (k + 1) * STEP - SAMPLE_BEFORE
        for j, p in enumerate(model.outputs):
            exp = expect[k][p]
            if exp == "x":
                # only before the first load; an x later means the model lost its state
                if known[p] or k >= MAX_X_STEPS:
                    res.failures.append(f"step {k}: model gives x for {p}")
                skipped += 1
                continue
            known[p] = True
            checked += 1
            val = _interp(t, cols[j], ts)
            ok = val > HI_FRAC * vdd if exp == "1" else val < LO_FRAC * vdd
            if not ok:
                ins = " ".join(f"{n}={s[n]}" for n in model.inputs)
                res.failures.append(f"step {k} ({ins}): {p} = {val:.3f} V, expected {exp} "
                                    f"at t={ts*1e9:.3f} ns")
    res.info.append(f"samples checked {checked}, skipped (model x before first load) {skipped}")
    for key, d in desc.items():
        v = _meas(log, key)
        if v is None:
            res.failures.append(f"{key} ({d}) could not be measured")
            continue
        res.measures[f"{key}_ps"] = v * 1e12
        if not 0 < v < STEP / 2:
            res.failures.append(f"{key} ({d}) = {v*1e12:.1f} ps, outside 0..{STEP/2*1e12:g} ps")
        res.info.append(f"{key}: {d}, 50%-50%")
