"""Simulation check for the domino family (domor8*): precharge/evaluate protocol.

Each vector takes one clock cycle. CLK falls (precharge) and the data inputs return to 0
with it, as the outputs of a preceding domino stage do; the vector is applied SETUP before
CLK rises, so it is stable when evaluation starts; CLK high (evaluate) for PHASE. X is
sampled just before the vector is applied (precharge: all inputs low, dyn precharged) and
SAMPLE_BEFORE the end of evaluate. A footless cell (no clocked foot) must not see a high
input for long while CLK is low: precharge pfet and pull-down fight; SETUP is therefore
short. Expected values come from the cell's Verilog model run in iverilog with the same
clocked sequence, never from a hand-typed table. All 2^n input vectors, in binary order.

Two extra cycles at the end measure timing (reported, not judged here; the iso-delay bench
is char/domino/): CLK rise -> X rise with A0 already high, and A0 rise -> X rise with A0
rising during evaluate (the way a domino stage is driven by the one before it).  "A0" is
the first data input; in an AND-OR cell its term partner is high in both cycles.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from .sim import (POWER, Corner, Model, Result, SimError, Subckt, _bench_netlist, _interp,
                  _lib_line, _map_ports, _meas, _read_wrdata, _run_ngspice, floating_gates)

CLOCK = "CLK"
PHASE = 1.5e-9          # each of precharge and evaluate; ss (1.6 V, 100 C) settles in < 0.6 ns
SETUP = 0.2e-9          # the vector is applied this long before CLK rises
SLEW = 50e-12
C_LOAD = 5e-15          # the dissertation's output load
SAMPLE_BEFORE = 50e-12
HI_FRAC, LO_FRAC = 0.9, 0.1
DATA_LATE = 0.3e-9      # timing cycle: A0 rises this long after CLK


TMAX = 100e-12          # largest time step of the functional cycles
TIMING_STEP = 10e-12    # largest time step in the timing cycles


def _dense(pwl: list[tuple[float, float]], windows) -> list[tuple[float, float]]:
    """pwl with extra points on its own line every TIMING_STEP inside each window."""
    def at(t):
        for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pwl[-1][1]
    extra = []
    for w0, w1 in windows:
        k = 1
        while w0 + k * TIMING_STEP < w1:
            extra.append((w0 + k * TIMING_STEP, at(w0 + k * TIMING_STEP)))
            k += 1
    out = []
    for t, v in sorted(pwl + extra):
        if out and t - out[-1][0] < 1e-13:
            continue
        out.append((t, v))
    return out


def model_cycles(model: Model, vectors: list[int], work: Path) -> list[tuple[int, int]]:
    """(X at end of precharge, X at end of evaluate) per vector, from the Verilog model."""
    if CLOCK not in model.inputs or len(model.outputs) != 1:
        raise SimError(f"{model.path}: domino model needs input {CLOCK} and one output")
    data = [p for p in model.inputs if p != CLOCK]
    out = model.outputs[0]
    decl = ["  supply1 vdd_s;", "  supply0 vss_s;", f"  wire o_{out};"]
    conns = []
    for p in model.order:
        if p in POWER:
            conns.append(f".{p}({'vdd_s' if POWER[p] == 'vdd' else 'vss_s'})")
        elif p in model.inputs:
            decl.append(f"  reg i_{p};")
            conns.append(f".{p}(i_{p})")
        else:
            conns.append(f".{p}(o_{p})")
    body = [f"    i_{CLOCK} = 1'b1; " + " ".join(f"i_{p} = 1'b0;" for p in data) + " #1;"]
    for v in vectors:
        sets = " ".join(f"i_{p} = 1'b{(v >> i) & 1};" for i, p in enumerate(data))
        zero = " ".join(f"i_{p} = 1'b0;" for p in data)
        body.append(f"    i_{CLOCK} = 1'b0; {zero} #1; $display(\"PRE %b\", o_{out});"
                    f" {sets} #1; i_{CLOCK} = 1'b1; #2; $display(\"EVA %b\", o_{out});")
    tb = ["`timescale 1ns/1ps", "module urowlift_domino_tb;", *decl,
          f"  {model.module} dut ({', '.join(conns)});", "  initial begin", *body,
          "    $finish;", "  end", "endmodule"]
    tbf = work / "tb_domino.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = work / "tb_domino.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(exe), str(tbf),
                        str(model.path)], capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"iverilog failed on {model.path}: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    pre = [l.split()[1] for l in r.stdout.splitlines() if l.startswith("PRE")]
    eva = [l.split()[1] for l in r.stdout.splitlines() if l.startswith("EVA")]
    if r.returncode or len(pre) != len(vectors) or len(eva) != len(vectors):
        raise SimError(f"vvp failed on {model.path}: {r.stdout[-500:]} {r.stderr[-500:]}")
    if any(b not in ("0", "1") for b in pre + eva):
        raise SimError(f"model gives non-0/1 outputs: {pre[:4]} {eva[:4]}")
    return [(int(a), int(b)) for a, b in zip(pre, eva)]


def check_domino(sub: Subckt, model: Model, corner: Corner, work: Path, res: Result) -> None:
    # Run as "python -m urowlift.sim", that module's SimError is __main__.SimError, not the
    # urowlift.sim.SimError raised here, and main() would not catch it: report it as a
    # failure instead (the step still fails, with a readable message).
    try:
        _check(sub, model, corner, work, res)
    except SimError as e:
        res.failures.append(f"ERROR {e}")


def _check(sub: Subckt, model: Model, corner: Corner, work: Path, res: Result) -> None:
    vdd = corner.vdd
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
    data = [p for p in model.inputs if p != CLOCK]
    out = model.outputs[0] if len(model.outputs) == 1 else None
    vectors = list(range(1 << len(data)))
    expect = model_cycles(model, vectors, work)
    # the timing cycles apply the smallest vector with the first input high that makes X
    # rise (OR: the first input alone; AND-OR: its term); in cycle 2 the first input comes last
    first = min((v for v in vectors if v & 1 and expect[v][1]),
                key=lambda v: (bin(v).count("1"), v), default=None)
    if first is None:
        res.failures.append(f"the model never sets {out} with {data[0]} high")
        return
    cyc = 2 * PHASE
    res.info.append(
        f"domino protocol: inputs {data} clock {CLOCK} output {out}: {len(vectors)} cycles "
        f"(binary order), precharge {PHASE*1e9:g} ns (CLK low, inputs return to 0 with CLK) then "
        f"evaluate {PHASE*1e9:g} ns (CLK high), vector applied {SETUP*1e9:g} ns before CLK rises, slew "
        f"{SLEW*1e12:g} ps, load {C_LOAD*1e15:g} fF; X sampled {SAMPLE_BEFORE*1e12:g} ps "
        f"before the vector is applied and before the end of evaluate, pass >{HI_FRAC}*VDD / <{LO_FRAC}*VDD; expected "
        f"values from the Verilog model (iverilog, same clocked sequence)")
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {**{p: f"in_{p}" for p in model.inputs},
                                         **{p: f"out_{p}" for p in model.outputs}})
    if unknown:
        res.failures.append(f"netlist ports {unknown} are neither model ports nor rails")
        return
    # cycle k: CLK falls at k*cyc (it starts high: cycle 0 begins with a falling edge) and
    # the inputs fall with it; the vector rises at k*cyc + PHASE - SETUP; CLK rises at
    # k*cyc + PHASE.
    n = len(vectors)
    clk = []
    for k in range(n + 2):
        t0 = k * cyc
        clk += [(t0, 1), (t0 + SLEW, 0), (t0 + PHASE, 0), (t0 + PHASE + SLEW, 1)]
    tstop = (n + 2) * cyc
    tcyc1 = n * cyc           # timing cycle 1: A0 applied before CLK rises
    tcyc2 = (n + 1) * cyc     # timing cycle 2: A0 rises DATA_LATE after CLK rises
    # The run's largest step is TMAX: the 2^n functional cycles are judged by levels.
    # In the two timing cycles' evaluate phases, points on CLK's own waveform every
    # TIMING_STEP bound the step there as a 10 ps largest step over the whole run did
    # (each PWL point is a breakpoint the simulator must land on).
    clk = _dense(clk, [(tcyc1 + PHASE - SETUP - SLEW, tcyc1 + cyc), (tcyc2 + PHASE, tstop)])
    lines = [f"* urowlift.sim_domino {sub.name} {corner.name}", _lib_line(corner, sub),
             f".include {bench.name}", f".temp {corner.temp}", ".option rshunt=1e12",
             f"Vvdd vdd 0 {vdd}"]
    lines.append(f"Vin_{CLOCK} in_{CLOCK} 0 PWL(" +
                 " ".join(f"{t:.7e} {v * vdd:g}" for t, v in clk) + ")")
    for i, p in enumerate(data):
        pts = [(0.0, 0)]
        prev = 0
        seq = []
        for k, v in enumerate(vectors):
            seq += [(k * cyc + SLEW, 0), (k * cyc + PHASE - SETUP, (v >> i) & 1)]
        b = (first >> i) & 1
        seq += [(tcyc1 + SLEW, 0), (tcyc1 + PHASE - SETUP, b), (tcyc2 + SLEW, 0),
                (tcyc2 + PHASE + DATA_LATE if i == 0 else tcyc2 + PHASE - SETUP, b)]
        for t, b in seq:
            if b != prev:
                pts += [(t, prev), (t + SLEW, b)]
                prev = b
        lines.append(f"Vin_{p} in_{p} 0 PWL(" +
                     " ".join(f"{t:.7e} {v * vdd:g}" for t, v in pts) + ")")
    lines.append(f"Cl_{out} out_{out} 0 {C_LOAD:g}")
    lines.append(" ".join(["Xdut"] + [netmap[p] for p in ports] + [sub.name]))
    lines.append(f".tran 5p {tstop:.7e} 0 {TMAX:g}")
    h = vdd / 2
    meas = [f"meas tran t_clk_x trig v(in_{CLOCK}) val={h:g} td={tcyc1 + PHASE/2:.4e} rise=1 "
            f"targ v(out_{out}) val={h:g} td={tcyc1 + PHASE - SETUP/2:.4e} rise=1",
            f"meas tran t_a_x trig v(in_{data[0]}) val={h:g} td={tcyc2 + PHASE:.4e} rise=1 "
            f"targ v(out_{out}) val={h:g} td={tcyc2 + PHASE:.4e} rise=1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              *meas, f"wrdata waves.txt v(out_{out})", ".endc", ".end"]
    log = _run_ngspice("\n".join(lines) + "\n", work, "domino")
    t, cols = _read_wrdata(work / "waves.txt", 1)
    for k, v in enumerate(vectors):
        bits = "".join(str((v >> i) & 1) for i in range(len(data)))
        for phase, ts, exp in (("precharge", k * cyc + PHASE - SETUP - SAMPLE_BEFORE, expect[k][0]),
                               ("evaluate", (k + 1) * cyc - SAMPLE_BEFORE, expect[k][1])):
            val = _interp(t, cols[0], ts)
            ok = val > HI_FRAC * vdd if exp else val < LO_FRAC * vdd
            if not ok:
                ins = " ".join(f"{nm}={b}" for nm, b in zip(data, bits))
                res.failures.append(f"cycle {k} ({ins}) {phase}: {out} = {val:.3f} V, "
                                    f"expected {exp} at t={ts*1e9:.3f} ns")
    for key, desc in (("t_clk_x", f"{CLOCK} rise -> {out} rise, {data[0]} high before"),
                      ("t_a_x", f"{data[0]} rise -> {out} rise, {DATA_LATE*1e9:g} ns into "
                                "evaluate")):
        d = _meas(log, key)
        if d is None or not 0 < d < PHASE - DATA_LATE:
            res.failures.append(f"{key} ({desc}) not measured within the phase: {d}")
        else:
            res.measures[f"{key}_ps"] = d * 1e12
            res.info.append(f"{key}: {desc}, 50%-50%")
