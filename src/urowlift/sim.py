"""Simulation check: run a cell's extracted (C) netlist in ngspice against its Verilog model.

Logic cells: every input combination (Gray-code walk, then binary walk) is applied in one
transient; the expected outputs come from the Verilog model run in iverilog, never from a
hand-typed table. Special cells: conb (tie outputs under a resistive load), decap
(AC capacitance between the rails), diode (forward conduction to VGND, no reverse leak), tap (rail/well nets joined, static check), fill (n/a).

    python -m urowlift.sim --lib urow272 --cell inv_1 --corner tt \
        --ext build/urow272/ext/urow272__inv_1.spice --model cells/urow272/inv_1/inv_1.v \
        --out build/urow272/sim/urow272__inv_1.tt.txt
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from urowlift import ROOT


@dataclass(frozen=True)
class Corner:
    name: str      # section of sky130.lib.spice
    vdd: float
    temp: float


# ss at 1.60 V / 100 C: the kit signs its slow corner off at that point (ss_100C_1v60
# Liberty), and a functional check at the low supply is the stricter one.
CORNERS = {
    "tt": Corner("tt", 1.80, 25.0),
    "ss": Corner("ss", 1.60, 100.0),
}

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
PERIOD = 2e-9          # per vector; the slowest lvt gate at ss with 10 fF settles in < 0.5 ns
SLEW = 50e-12          # 0-100 % input ramp
C_LOAD = 10e-15        # on every output
SAMPLE_BEFORE = 50e-12  # sample this long before the end of each period
HI_FRAC, LO_FRAC = 0.9, 0.1
# conb: each output loaded by 100 kOhm to the opposite rail (18 uA at 1.8 V).
# A tie output drives only gate inputs (pA of leakage); 18 uA is some 10^6
# times a real fanout's draw and still exposes a tie whose node is held only
# by a diode or leakage (a cross-held pair flips into its wrong state, and a
# floating output reads at the wrong rail).
TIE_LOAD = 100e3
TIE_HI_FRAC, TIE_LO_FRAC = 0.95, 0.05
AC_FREQ = 1e6
# Decap bound: half the oxide capacitance of all gate area. Cox from the thicker of the two
# 1.8 V oxides in the models (pfet_01v8 toxe 4.23 nm -> 8.16 fF/um^2). A device biased into
# inversion gives about Cox*W*L plus overlaps; a gate left floating or tied to its own
# diffusion gives only overlap and junction capacitance, far below half.
EPS_OX = 3.9 * 8.854e-12
COX_F_PER_UM2 = EPS_OX / 4.23e-9 * 1e-12
DECAP_FRACTION = 0.5
MOS_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
              "sky130_fd_pr__pfet_01v8_lvt")


class SimError(Exception):
    """Input that cannot be checked at all (missing file, unparsable netlist or model)."""


@dataclass
class Result:
    cell: str
    corner: str
    kind: str
    passed: bool | None          # None: not applicable
    failures: list[str] = field(default_factory=list)
    info: list[str] = field(default_factory=list)
    measures: dict[str, float] = field(default_factory=dict)
    runtime_s: float = 0.0

    def report(self) -> str:
        status = {True: "PASS", False: "FAIL", None: "N/A"}[self.passed]
        lines = [f"sim {self.cell} corner={self.corner} kind={self.kind}: {status}"]
        c = CORNERS.get(self.corner)
        if c:
            lines.append(f"conditions: VDD={c.vdd:.2f} V T={c.temp:g} C "
                         f"models=sky130.lib.spice {c.name}")
        lines += self.info
        for k, v in self.measures.items():
            lines.append(f"measure {k} = {v:.6g}")
        lines += [f"FAIL {f}" for f in self.failures]
        lines.append(f"runtime {self.runtime_s:.2f} s")
        if _argv_hint:
            lines.append("regenerate: python -m urowlift.sim " + " ".join(_argv_hint))
        return "\n".join(lines) + "\n"


_argv_hint: list[str] = []


# ---------------------------------------------------------------- netlist
@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[str]      # element lines, continuations joined
    text: str            # whole file


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_subckt(path: Path, cell: str) -> Subckt:
    if not path.is_file():
        raise SimError(f"{path}: extracted netlist not found")
    text = path.read_text()
    ports = None
    body: list[str] = []
    for line in _logical_lines(text):
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            continue
        if ports is not None and low == ".ends":
            return Subckt(cell, ports, body, text)
        if ports is not None:
            body.append(line)
    raise SimError(f"{path}: no complete .subckt {cell}")


def _nodes_of(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """(element name, nodes, model/value, params) for X/C/R/V lines."""
    tok = line.split()
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    plain = [t for t in tok[1:] if "=" not in t]
    kind = tok[0][0].upper()
    if kind == "X":
        return tok[0], plain[:-1], plain[-1], params
    return tok[0], plain[:2], plain[2] if len(plain) > 2 else "", params


def _num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise SimError(f"cannot read number {s!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale.get(m.group(2).lower(), 1)


def mos_devices(sub: Subckt) -> list[dict]:
    devs = []
    for line in sub.body:
        if not line[0].upper() == "X":
            continue
        name, nodes, model, params = _nodes_of(line)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise SimError(f"{name}: MOS instance needs d g s b: {line}")
            devs.append({"name": name, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                         "b": nodes[3], "model": model,
                         "w": _num(params.get("w", "0")), "l": _num(params.get("l", "0")),
                         "m": _num(params.get("mult", params.get("m", "1")))})
    return devs


def floating_gates(sub: Subckt) -> list[str]:
    """Nodes that drive a gate but have no DC path: touched only by gates and capacitors.
    A cut wire in the layout shows up exactly like this."""
    dc: set[str] = set(sub.ports)
    gates: set[str] = set()
    for line in sub.body:
        k = line[0].upper()
        _, nodes, model, _ = _nodes_of(line)
        if k == "C":
            continue
        if k == "X" and model in MOS_MODELS:
            dc.update((nodes[0], nodes[2], nodes[3]))
            gates.add(nodes[1])
        else:
            dc.update(nodes)
    return sorted(gates - dc)


def _bench_netlist(sub: Subckt, work: Path) -> tuple[Path, list[str]]:
    """Copy the netlist into the work dir. Magic's C netlist refers to the global substrate
    as VSUBS without making it a port; made a port here so the bench can ground it."""
    ports = list(sub.ports)
    text = sub.text
    uses_vsubs = any("VSUBS" in _nodes_of(l)[1] for l in sub.body)
    if uses_vsubs and "VSUBS" not in ports:
        pat = re.compile(rf"^(\.subckt\s+{re.escape(sub.name)}\b[^\n]*)", re.M | re.I)
        text, n = pat.subn(r"\1 VSUBS", text, count=1)
        if n != 1:
            raise SimError("cannot add VSUBS to the .subckt line")
        ports.append("VSUBS")
    dst = work / f"{sub.name}.dut.spice"
    dst.write_text(text)
    return dst, ports


# ---------------------------------------------------------------- Verilog model
@dataclass
class Model:
    module: str
    order: list[str]
    inputs: list[str]
    outputs: list[str]
    power: list[str]
    path: Path


_KEYWORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed", "supply0",
             "supply1", "tri", "wand", "wor"}


def read_model(path: Path, module: str) -> Model:
    if not path.is_file():
        raise SimError(f"{path}: Verilog model not found")
    # Preprocess with power pins on: they then appear if the model has them at all.
    pp = subprocess.run(["iverilog", "-E", "-DUSE_POWER_PINS", "-o", "-", str(path)],
                        capture_output=True, text=True)
    if pp.returncode:
        raise SimError(f"{path}: iverilog -E failed: {pp.stderr.strip()}")
    src = re.sub(r"//[^\n]*|/\*.*?\*/", " ", pp.stdout, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", src, re.S)
    if not m:
        raise SimError(f"{path}: no module {module}")
    toks = re.findall(r"[A-Za-z_][\w$]*|\[[^\]]*\]|#|[(),;]", m.group(1))
    if toks and toks[0] == "#":
        raise SimError(f"{path}: parameterised modules are not supported")
    order: list[str] = []
    direction: dict[str, str] = {}
    depth, cur, in_header, header_done = 0, None, False, False
    for t in toks:
        if t == "(":
            depth += 1
            if not header_done and depth == 1:
                in_header = True
            continue
        if t == ")":
            depth -= 1
            if in_header and depth == 0:
                in_header, header_done, cur = False, True, None
            continue
        if t == ";":
            cur = None
            continue
        if t in ("input", "output", "inout"):
            cur = t
            continue
        if t.startswith("["):
            if cur:
                raise SimError(f"{path}: bus ports are not supported")
            continue
        if t in _KEYWORDS or t == ",":
            continue
        if in_header:
            order.append(t)
        if cur and (in_header or depth == 0):
            direction[t] = cur
    missing = [p for p in order if p not in direction]
    if missing:
        raise SimError(f"{path}: no direction for ports {missing}")
    power = [p for p in order if p in POWER]
    inputs = [p for p in order if p not in POWER and direction[p] == "input"]
    outputs = [p for p in order if p not in POWER and direction[p] == "output"]
    odd = [p for p in order if p not in POWER and direction[p] == "inout"]
    if odd:
        raise SimError(f"{path}: inout logic ports {odd} are not supported")
    return Model(module, order, inputs, outputs, power, path)


def vector_sequence(n: int) -> list[int]:
    """Gray-code walk (every input toggles, one at a time) then a binary walk (several
    inputs at once). Bit i of a vector is input i."""
    if n == 0:
        return [0]
    size = 1 << n
    return [k ^ (k >> 1) for k in range(size)] + list(range(size))


def model_outputs(model: Model, vectors: list[int], work: Path) -> list[dict[str, int]]:
    """Run the Verilog model on every vector; returns expected output bits per vector."""
    conns = []
    decl = ["  supply1 vdd_s;", "  supply0 vss_s;"]
    for p in model.order:
        if p in POWER:
            conns.append(f".{p}({'vdd_s' if POWER[p] == 'vdd' else 'vss_s'})")
        elif p in model.inputs:
            decl.append(f"  reg i_{p};")
            conns.append(f".{p}(i_{p})")
        else:
            decl.append(f"  wire o_{p};")
            conns.append(f".{p}(o_{p})")
    body = []
    for v in vectors:
        sets = " ".join(f"i_{p} = 1'b{(v >> i) & 1};" for i, p in enumerate(model.inputs))
        fmt = " ".join("%b" for _ in model.outputs)
        args = ", ".join(f"o_{p}" for p in model.outputs)
        body.append(f"    {sets} #1; $display(\"VEC {fmt}\", {args});")
    tb = ["`timescale 1ns/1ps", "module urowlift_sim_tb;", *decl,
          f"  {model.module} dut ({', '.join(conns)});",
          "  initial begin", *body, "    $finish;", "  end", "endmodule"]
    tbf = work / "tb.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = work / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(exe),
                        str(tbf), str(model.path)], capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"iverilog failed on {model.path}: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("VEC")]
    if r.returncode or len(rows) != len(vectors):
        raise SimError(f"vvp failed on {model.path}: {r.stdout[-500:]} {r.stderr[-500:]}")
    out = []
    for v, row in zip(vectors, rows):
        if any(b not in ("0", "1") for b in row):
            raise SimError(f"model gives {row} (not 0/1) for input vector {v:b}")
        out.append({p: int(b) for p, b in zip(model.outputs, row)})
    return out


# ---------------------------------------------------------------- ngspice
def _lib_line(corner: Corner, sub: "Subckt | None" = None) -> str:
    """The models line of a deck.  With the cell's netlist given and only the devices
    urowlift.models cuts (the lvt nfet and the pfet), the cut-down model file of the
    corner (written once under build/models/): the kit's full library takes some 6 s
    to parse per run, the cut file a fraction of that, with the same figures
    (tests/test_liberty.py)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SimError(f"{lib} not found")
    if sub is not None:
        from . import models
        used = set(re.findall(r"\b(sky130_fd_pr__\w+)", sub.text))
        if used and used <= set(models.DEVICES):
            return f".include {_cut_models(corner.name)}"
    return f".lib {lib} {corner.name}"


def _cut_models(section: str) -> Path:
    from . import models
    dst = ROOT / "build" / "models" / f"models_{section}.spice"
    if not dst.is_file():
        dst.parent.mkdir(parents=True, exist_ok=True)
        # parallel make jobs may race here: each writes its own file, then renames
        tmp = dst.with_suffix(f".{os.getpid()}.tmp")
        models.write(section, tmp)
        os.replace(tmp, dst)
    return dst


# Notes the kit's models print for themselves, not failures of a run: the diode models
# have IKR = 0 (no high-injection knee), which ngspice reports at every load.
MODEL_NOTES = (re.compile(r"^Warning: \S+: IKR too small - model effect disabled!$"),)


def _run_ngspice(deck: str, work: Path, name: str, progress=None) -> str:
    # hsa: the kit's models assume HSPICE-compatible nf/W handling; nomodcheck: faster load;
    # num_threads=1: make runs one session per core, and ngspice's OpenMP threads
    # (sized to the machine) fight over the cores and change the summation order
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (work / f"{name}.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if progress is None:
        r = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=work, env=env,
                           capture_output=True, text=True, timeout=1800)
        log = r.stdout + r.stderr
    else:
        # a long session: hand the caller every line that starts with "P " as it comes
        line_buffered = ["stdbuf", "-oL"] if shutil.which("stdbuf") else []
        with subprocess.Popen([*line_buffered, "ngspice", "-b", f"{name}.spice"], cwd=work, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as pr:
            lines = []
            for line in pr.stdout:
                lines.append(line)
                if line.startswith("P "):
                    progress(line[2:].strip())
            r = subprocess.CompletedProcess(pr.args, pr.wait())
        log = "".join(lines)
    (work / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|singular|too small|aborted", l, re.I)
           and "no error" not in l.lower()
           and "measure" not in l.lower()    # a failed measure is reported by the caller
           and not any(p.match(l.strip()) for p in MODEL_NOTES)]
    if r.returncode or bad:
        raise SimError(f"ngspice failed ({work / (name + '.log')}): "
                       + "; ".join(bad[:5] or log.splitlines()[-5:]))
    return log


def _meas(log: str, name: str) -> float | None:
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    return float(m.group(1)) if m else None


def _dut_line(sub_name: str, ports: list[str], netmap: dict[str, str]) -> str:
    return f"Xdut {' '.join(netmap[p] for p in ports)} {sub_name}"


def _map_ports(ports: list[str], extra: dict[str, str]) -> tuple[dict[str, str], list[str]]:
    netmap, unknown = {}, []
    for p in ports:
        if p in POWER:
            netmap[p] = POWER[p]
        elif p == "VSUBS":
            netmap[p] = "0"
        elif p in extra:
            netmap[p] = extra[p]
        else:
            unknown.append(p)
    return netmap, unknown


def check_logic(sub: Subckt, model: Model, corner: Corner, work: Path, res: Result) -> None:
    vdd = corner.vdd
    if not model.outputs:
        raise SimError(f"{model.path}: model has no outputs")
    # Port agreement: every model port must be a netlist port (power pins may be merged away
    # only on tap-like cells) and the common ports must be in the same order.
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
    if res.failures and any("missing" in f for f in res.failures):
        return

    vectors = vector_sequence(len(model.inputs))
    expect = model_outputs(model, vectors, work)
    res.info.append(f"inputs {model.inputs} outputs {model.outputs}: {len(vectors)} vectors "
                    f"(Gray walk then binary walk), period {PERIOD*1e9:g} ns, slew "
                    f"{SLEW*1e12:g} ps, load {C_LOAD*1e15:g} fF, sample {SAMPLE_BEFORE*1e12:g} "
                    f"ps before period end, pass >{HI_FRAC}*VDD / <{LO_FRAC}*VDD")
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {**{p: f"in_{p}" for p in model.inputs},
                                         **{p: f"out_{p}" for p in model.outputs}})
    if unknown:
        res.failures.append(f"netlist ports {unknown} are neither model ports nor rails")
        return
    tstop = len(vectors) * PERIOD
    lines = [f"* urowlift.sim {sub.name} {corner.name}", _lib_line(corner, sub),
             f".include {bench.name}", f".temp {corner.temp}",
             # 1 Tohm from every node to ground: a floating node converges (and then fails
             # the function check) instead of aborting the run; 1.8 pA is negligible.
             ".option rshunt=1e12", f"Vvdd vdd 0 {vdd}"]
    for i, p in enumerate(model.inputs):
        pts = [(0.0, (vectors[0] >> i) & 1)]
        for k in range(1, len(vectors)):
            a, b = (vectors[k - 1] >> i) & 1, (vectors[k] >> i) & 1
            if a != b:
                t0 = k * PERIOD
                pts += [(t0, a), (t0 + SLEW, b)]
        pwl = " ".join(f"{t:.4e} {v * vdd:g}" for t, v in pts)
        lines.append(f"Vin_{p} in_{p} 0 PWL({pwl})")
    for p in model.outputs:
        lines.append(f"Cl_{p} out_{p} 0 {C_LOAD:g}")
    lines.append(_dut_line(sub.name, ports, netmap))
    lines.append(f".tran 5p {tstop:.4e} 0 20p")

    # Delay of the first output: first single-input step where it rises / falls.
    out0 = model.outputs[0]
    meas, delay_desc = [], {}
    for k in range(1, len(vectors)):
        if bin(vectors[k - 1] ^ vectors[k]).count("1") != 1:
            continue
        a, b = expect[k - 1][out0], expect[k][out0]
        edge = "rise" if b > a else "fall" if b < a else None
        key = "tplh" if edge == "rise" else "tphl"
        if not edge or key in delay_desc:
            continue
        i = (vectors[k - 1] ^ vectors[k]).bit_length() - 1
        inp = model.inputs[i]
        iedge = "rise" if (vectors[k] >> i) & 1 else "fall"
        td = k * PERIOD - PERIOD / 4
        meas.append(f"meas tran {key} trig v(in_{inp}) val={vdd/2:g} td={td:.4e} {iedge}=1 "
                    f"targ v(out_{out0}) val={vdd/2:g} td={td:.4e} {edge}=1")
        delay_desc[key] = f"{inp} {iedge} -> {out0} {edge} at vector {k}"
    outs = " ".join(f"v(out_{p})" for p in model.outputs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              *meas, f"wrdata waves.txt {outs}", ".endc", ".end"]
    log = _run_ngspice("\n".join(lines) + "\n", work, "tran")

    t, cols = _read_wrdata(work / "waves.txt", len(model.outputs))
    for k, v in enumerate(vectors):
        ts = (k + 1) * PERIOD - SAMPLE_BEFORE
        for j, p in enumerate(model.outputs):
            val = _interp(t, cols[j], ts)
            exp = expect[k][p]
            ok = val > HI_FRAC * vdd if exp else val < LO_FRAC * vdd
            if not ok:
                bits = "".join(str((v >> i) & 1) for i in range(len(model.inputs)))
                ins = " ".join(f"{n}={b}" for n, b in zip(model.inputs, bits))
                res.failures.append(f"vector {k} ({ins}): {p} = {val:.3f} V, expected "
                                    f"{exp} at t={ts*1e9:.3f} ns")
    for key, desc in delay_desc.items():
        d = _meas(log, key)
        if d is None:
            res.failures.append(f"{key} ({desc}) could not be measured")
        else:
            res.measures[f"{key}_ps"] = d * 1e12
            if not 0 < d < PERIOD / 2:
                # The crossing found lies outside its own vector: the edge never came.
                res.failures.append(f"{key} ({desc}) = {d*1e12:.1f} ps, outside 0..{PERIOD/2*1e12:g} ps")
            res.info.append(f"{key}: {desc}, 50%-50%")


def _read_wrdata(path: Path, ncols: int) -> tuple[list[float], list[list[float]]]:
    t: list[float] = []
    cols: list[list[float]] = [[] for _ in range(ncols)]
    for line in path.read_text().splitlines():
        f = line.split()
        try:
            vals = [float(x) for x in f]
        except ValueError:
            continue        # header
        t.append(vals[0])
        for j in range(ncols):
            cols[j].append(vals[1 + j])
    if not t:
        raise SimError(f"{path}: no waveform data")
    return t, cols


def _interp(t: list[float], y: list[float], x: float) -> float:
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else y[i]


def check_conb(sub: Subckt, corner: Corner, work: Path, res: Result) -> None:
    vdd = corner.vdd
    for p in ("HI", "LO"):
        if p not in sub.ports:
            res.failures.append(f"port {p} missing from .subckt ports {sub.ports}")
    if res.failures:
        return
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {"HI": "hi", "LO": "lo"})
    if unknown:
        res.failures.append(f"unexpected ports {unknown}")
        return
    res.info.append(f"load: HI {TIE_LOAD/1e3:g} kOhm to VGND, LO {TIE_LOAD/1e3:g} kOhm to "
                    f"VPWR; pass HI >= {TIE_HI_FRAC}*VDD, LO <= {TIE_LO_FRAC}*VDD (DC op)")
    deck = [f"* urowlift.sim {sub.name} {corner.name}", _lib_line(corner, sub),
            f".include {bench.name}", f".temp {corner.temp}", ".option rshunt=1e12",
            f"Vvdd vdd 0 {vdd}", f"Rhi hi 0 {TIE_LOAD:g}", f"Rlo lo vdd {TIE_LOAD:g}",
            _dut_line(sub.name, ports, netmap), ".control", "option numdgt=7", "op",
            "print v(hi) v(lo)", ".endc", ".end"]
    log = _run_ngspice("\n".join(deck) + "\n", work, "op")
    hi, lo = _meas(log, r"v\(hi\)"), _meas(log, r"v\(lo\)")
    if hi is None or lo is None:
        raise SimError(f"no operating point in {work / 'op.log'}")
    res.measures.update({"V_HI": hi, "V_LO": lo})
    if hi < TIE_HI_FRAC * vdd:
        res.failures.append(f"HI = {hi:.4f} V < {TIE_HI_FRAC * vdd:.4f} V")
    if lo > TIE_LO_FRAC * vdd:
        res.failures.append(f"LO = {lo:.4f} V > {TIE_LO_FRAC * vdd:.4f} V")
    # Output resistance implied by the loaded drop: handy to compare tie cells.
    if 0 < hi < vdd:
        res.measures["R_HI_ohm"] = TIE_LOAD * (vdd - hi) / hi
    if 0 < lo < vdd:
        res.measures["R_LO_ohm"] = TIE_LOAD * lo / (vdd - lo)


def check_decap(sub: Subckt, corner: Corner, work: Path, res: Result,
                width_um: float | None = None) -> None:
    devs = mos_devices(sub)
    area = sum(d["w"] * d["l"] * d["m"] for d in devs)
    if area <= 0:
        res.failures.append("no MOS gate area in the netlist")
        return
    bound = DECAP_FRACTION * COX_F_PER_UM2 * area
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {})
    if unknown:
        res.failures.append(f"unexpected ports {unknown}")
        return
    if "VPWR" not in ports or "VGND" not in ports:
        res.failures.append(f"VPWR/VGND not both ports: {ports}")
        return
    deck = [f"* urowlift.sim {sub.name} {corner.name}", _lib_line(corner, sub),
            f".include {bench.name}", f".temp {corner.temp}", ".option rshunt=1e12",
            f"Vvdd vdd 0 DC {corner.vdd} AC 1", _dut_line(sub.name, ports, netmap),
            ".control", "option numdgt=7", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
            f"let cdecap = abs(imag(i(Vvdd)))/(2*pi*{AC_FREQ:g})", "print cdecap",
            ".endc", ".end"]
    log = _run_ngspice("\n".join(deck) + "\n", work, "ac")
    c = _meas(log, "cdecap")
    if c is None:
        raise SimError(f"no AC result in {work / 'ac.log'}")
    res.measures.update({"C_fF": c * 1e15, "gate_area_um2": area,
                         "Cox_area_fF": COX_F_PER_UM2 * area * 1e15, "bound_fF": bound * 1e15})
    if width_um:
        res.measures["C_fF_per_um"] = c * 1e15 / width_um
    res.info.append(f"AC {AC_FREQ/1e6:g} MHz, 1 V AC on VPWR (=VPB) at DC VDD, VGND=VNB=0; "
                    f"C = |Im I|/(2 pi f); bound = {DECAP_FRACTION} * Cox "
                    f"({COX_F_PER_UM2*1e15:.2f} fF/um^2) * gate area")
    if c < bound:
        res.failures.append(f"C(VPWR,VGND) = {c*1e15:.3f} fF < bound {bound*1e15:.3f} fF")


# Antenna diode: DIODE is a cathode over the p-well.  Pulled below VGND it must conduct
# (that is what drains the charge a long wire collects while it is etched), and from
# VGND up to VDD it must only leak.  Forward: DIODE at -DIODE_FWD_V must draw more than
# DIODE_FWD_MIN; reverse: at VDD less than DIODE_REV_MAX.  A cell with no diode, a diode to
# the n-well (VPB) or one turned round fails one of the two.
DIODE_FWD_V = 0.8
DIODE_FWD_MIN = 1e-6
DIODE_REV_MAX = 1e-9


def _diode_units(text: str) -> str:
    """Magic writes a diode's area in um^2 x 1e12 and its perimeter in um x 1e6 (the tech
    file's a=area*1E12 p=pj*1E6, the form LVS compares); the kit's diode models take um^2
    and um.  Rewrite the diode instances of a bench copy (never the netlist LVS reads)."""
    def fix(m: re.Match) -> str:
        key, val = m.group(1), _num(m.group(2))
        scale = 1e12 if key == "area" else 1e6
        return f"{key}={val / scale:.6g}" if val > 1e3 else m.group(0)
    out = []
    for line in text.splitlines():
        if line[:1].upper() == "X" and "sky130_fd_pr__diode_" in line:
            line = re.sub(r"\b(area|perim)=([-+0-9.eE]+)", fix, line)
        out.append(line)
    return "\n".join(out) + "\n"


def check_diode(sub: Subckt, corner: Corner, work: Path, res: Result) -> None:
    if "DIODE" not in sub.ports:
        res.failures.append(f"port DIODE missing from .subckt ports {sub.ports}")
        return
    bench, ports = _bench_netlist(sub, work)
    bench.write_text(_diode_units(bench.read_text()))
    netmap, unknown = _map_ports(ports, {"DIODE": "d"})
    if unknown:
        res.failures.append(f"unexpected ports {unknown}")
        return
    deck = [f"* urowlift.sim {sub.name} {corner.name}", _lib_line(corner),
            f".include {bench.name}", f".temp {corner.temp}", ".option rshunt=1e12",
            f"Vvdd vdd 0 {corner.vdd}", "Vd d 0 0", _dut_line(sub.name, ports, netmap),
            ".control", "option numdgt=7",
            f"op", "let i0 = -i(Vd)", "print i0",
            f"alter Vd = {-DIODE_FWD_V:g}", "op", "let ifwd = -i(Vd)", "print ifwd",
            f"alter Vd = {corner.vdd:g}", "op", "let irev = -i(Vd)", "print irev",
            ".endc", ".end"]
    log = _run_ngspice("\n".join(deck) + "\n", work, "dc")
    ifwd, irev = _meas(log, "ifwd"), _meas(log, "irev")
    if ifwd is None or irev is None:
        raise SimError(f"no DC result in {work / 'dc.log'}")
    res.measures.update({"I_fwd_uA": ifwd * 1e6, "I_rev_nA": irev * 1e9})
    res.info.append(f"DC, VGND=VNB=0, VPWR=VPB=VDD; DIODE at -{DIODE_FWD_V:g} V must draw "
                    f"> {DIODE_FWD_MIN*1e6:g} uA (forward), at VDD < {DIODE_REV_MAX*1e9:g} nA "
                    f"(reverse)")
    if abs(ifwd) < DIODE_FWD_MIN:
        res.failures.append(f"forward current at DIODE = -{DIODE_FWD_V:g} V is "
                            f"{abs(ifwd)*1e6:.4g} uA < {DIODE_FWD_MIN*1e6:g} uA: no diode to VGND")
    if abs(irev) > DIODE_REV_MAX:
        res.failures.append(f"current at DIODE = VDD is {abs(irev)*1e9:.4g} nA > "
                            f"{DIODE_REV_MAX*1e9:g} nA: DIODE leaks or conducts to a rail")


def check_tap(sub: Subckt, ext_path: Path, res: Result) -> None:
    """A tap joins VPWR to the n-well (VPB) and VGND to the p-well (VNB). Magic merges ports
    that land on one net: its .ext file records `equiv "VPB" "VPWR"` and ext2spice writes
    only one of the names on the .subckt line (which one is not fixed). So: each rail pair
    must appear as exactly one port, or as two ports joined by an R/V element in the body;
    if the .ext file lies next to the netlist, its port/equiv lines are checked as well."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x

    def union(a: str, b: str) -> None:
        parent[find(a)] = find(b)

    for line in sub.body:
        if line[0].upper() in "RVL":
            _, nodes, _, _ = _nodes_of(line)
            union(nodes[0], nodes[1])
    groups = (("VPWR", "VPB"), ("VGND", "VNB"))
    present = [[n for n in g if n in sub.ports] for g in groups]
    for g, pres in zip(groups, present):
        if not pres:
            res.failures.append(f"none of {g} is a port of {sub.ports}")
        elif len(pres) == 2 and find(g[0]) != find(g[1]):
            res.failures.append(f"{g[0]} and {g[1]} are separate nets (well not tied)")
    if all(present) and find(present[0][0]) == find(present[1][0]):
        res.failures.append("VPWR and VGND are one net (short)")
    res.info.append(f".subckt ports {sub.ports}")
    ext = ext_path.with_suffix(".ext")
    if ext.is_file():
        eparent: dict[str, str] = {}

        def efind(x: str) -> str:
            while eparent.setdefault(x, x) != x:
                x = eparent[x]
            return x
        txt = ext.read_text()
        eports = re.findall(r'^port\s+"([^"]+)"', txt, re.M)
        for a, b in re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', txt, re.M):
            eparent[efind(a)] = efind(b)
        res.info.append(f"{ext.name}: ports {eports}")
        for a, b in groups:
            if a not in eports or b not in eports:
                res.failures.append(f"{ext.name}: {a} and {b} must both be ports")
            elif efind(a) != efind(b):
                res.failures.append(f"{ext.name}: {a} and {b} not one net")
        if efind("VPWR") == efind("VGND"):
            res.failures.append(f"{ext.name}: VPWR and VGND are one net (short)")


# ---------------------------------------------------------------- entry points
# Clocked families have their own protocols, each in its own module:
# sim_domino.check_domino (precharge/evaluate) and sim_seq.check_seq
# (latches and clock gates), both called as check(sub, model, corner, work, res).
# checked in order: the delay buffers (dlygate*) are plain logic, not latches (dl*)
FAMILY_PREFIX = {"dly": "logic", "domor8": "domino", "doma": "domino", "dl": "seq", "sdl": "seq",
                 "df": "seq", "edf": "seq", "sdf": "seq"}


def cell_kind(cell: str) -> str:
    base = cell.split("__")[-1]
    for k in ("conb", "decap", "tap", "fill", "diode"):
        if base.startswith(k):
            return k
    for prefix, kind in FAMILY_PREFIX.items():
        if base.startswith(prefix):
            return kind
    return "logic"


def simulate(cell: str, corner: str, ext: Path, model: Path | None, work: Path,
             kind: str | None = None, width_um: float | None = None) -> Result:
    t0 = time.monotonic()
    kind = kind or cell_kind(cell)
    res = Result(cell, corner, kind, None)
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner}; known {sorted(CORNERS)}")
    if kind == "fill":
        res.info.append("fill cell: no devices, nothing to simulate (DRC only)")
        return res
    work.mkdir(parents=True, exist_ok=True)
    sub = read_subckt(Path(ext), cell)
    c = CORNERS[corner]
    if kind == "logic":
        if model is None:
            raise SimError("logic cell needs --model")
        check_logic(sub, read_model(Path(model), cell), c, work, res)
    elif kind == "conb":
        check_conb(sub, c, work, res)
    elif kind == "decap":
        check_decap(sub, c, work, res, width_um)
    elif kind == "tap":
        check_tap(sub, Path(ext), res)
    elif kind == "diode":
        check_diode(sub, c, work, res)
    elif kind == "domino":
        from .sim_domino import check_domino
        check_domino(sub, read_model(Path(model), cell), c, work, res)
    elif kind == "seq":
        from .sim_seq import check_seq
        check_seq(sub, read_model(Path(model), cell), c, work, res)
    else:
        raise SimError(f"unknown kind {kind}")
    res.passed = not res.failures
    res.runtime_s = time.monotonic() - t0
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.sim", description=__doc__.split("\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", required=True, help="inv_1 or urow272__inv_1")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--ext", required=True, type=Path, help="extracted C netlist")
    ap.add_argument("--model", type=Path, help="Verilog model (logic cells)")
    ap.add_argument("--kind", choices=["logic", "conb", "decap", "tap", "fill", "diode", "domino", "seq"])
    ap.add_argument("--width", type=float, help="cell width in um (decap figure per um)")
    ap.add_argument("--out", type=Path, help="report file")
    ap.add_argument("--work", type=Path, help="scratch dir (default build/<lib>/sim/work/..)")
    a = ap.parse_args(argv)
    _argv_hint[:] = sys.argv[1:] if argv is None else list(argv)
    cell = a.cell if "__" in a.cell else f"{a.lib}__{a.cell}"
    work = a.work or (ROOT / "build" / a.lib / "sim" / "work" / f"{cell}.{a.corner}")
    try:
        res = simulate(cell, a.corner, a.ext, a.model, work, a.kind, a.width)
        text = res.report()
        rc = 1 if res.passed is False else 0
    except Exception as e:
        # run as __main__, the family modules raise urowlift.sim's SimError
        if type(e).__name__ != "SimError":
            raise
        text = f"sim {cell} corner={a.corner}: ERROR {e}\n"
        rc = 2
    sys.stdout.write(text)
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    return rc


if __name__ == "__main__":
    sys.exit(main())
