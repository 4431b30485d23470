"""Before and after the retarget: each cell's main arc on both rows, from the
extracted netlists (with C), at tt 25 C 1.80 V, 50 ps input slew (10-90 %),
10 fF load.  One ngspice session per cell and row.

    python -m urowlift.compare_rows --out docs/before_after.md      (make before-after)

Delay is the slower of the output's rise and fall (50 %-50 %) on the cell's
main arc (latches transparent, clock gates enabled, domino gates in evaluate
after a precharge: A0 rise to X rise only); energy is the charge drawn from
VDD over one input rise and fall, less leakage, times VDD.
For a cell that got slower the table gives the measured cause: the extracted
capacitance on the output and the internal nets, and the drawn device widths.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT
from .signoff import cells_of
from .sim import CORNERS, _bench_netlist, _lib_line, _meas, _run_ngspice, read_subckt

LIBS = ("urow272", "urow333")
SLEW_10_90 = 50e-12
LOAD = 10e-15
VDD = 1.8
OUT_PINS = ("Y", "X")


def net_caps(spice: Path, cell: str) -> dict[str, float]:
    """Total extracted capacitance (fF) on each net of the cell."""
    caps: dict[str, float] = {}
    for line in read_subckt(spice, cell).body:
        t = line.split()
        if t and t[0][:1] in "Cc" and len(t) >= 4:
            v = float(re.sub(r"[fF]$", "", t[3])) if t[3].lower().endswith("f") else float(t[3]) * 1e15
            for n in t[1:3]:
                caps[n] = caps.get(n, 0.0) + v
    return caps


def device_widths(spice: Path, cell: str) -> tuple[float, float]:
    wn = wp = 0.0
    for line in read_subckt(spice, cell).body:
        m = re.search(r"\bw=([\d.]+)", line)
        if m and "nfet" in line:
            wn += float(m.group(1))
        elif m and "pfet" in line:
            wp += float(m.group(1))
    return wn, wp


# The main arc of each family: (input, output, pins held, output inverts,
# both edges).  Latches are measured transparent, clock gates enabled, the
# domino gate in evaluate after a precharge (only its A-rise-to-X-rise edge).
ARCS = [
    (("inv_",), None, None, {}, True, True),
    (("buf_", "clkbuf_", "dlygate"), None, None, {}, False, True),
    (("dlxtn_",), "D", "Q", {"GATE_N": 0}, False, True),
    (("dlxtp_", "dlxbp_", "dlrtp_"), "D", "Q", {"GATE": 1, "RESET_B": 1}, False, True),
    (("dlclkp_", "sdlclkp_"), "CLK", "GCLK", {"GATE": 1, "SCE": 0}, False, True),
    (("domor8_",), "A0", "X", {"CLK": "evaluate"}, False, False),
    (("doma",), "A1", "X", {"CLK": "evaluate", "A2": 1}, False, False),   # AND-OR: A1 with A2 high
]


def arc_of(name: str, ins: list[str], outs: list[str]):
    for prefixes, a, y, hold, inv, both in ARCS:
        if name.startswith(prefixes):
            a = a or (ins[0] if len(ins) == 1 else None)
            y = y or (outs[0] if len(outs) == 1 else None)
            if a in ins and y in outs:
                return a, y, hold, inv, both
    return None


def measure(lib: str, name: str) -> dict:
    cell = f"{lib}__{name}"
    ext = ROOT / "build" / lib / "ext" / f"{cell}.spice"
    sub = read_subckt(ext, cell)
    sig = [p for p in sub.ports if p not in ("VGND", "VNB", "VPB", "VPWR")]
    outs = [p for p in sig if p in OUT_PINS + ("Q", "Q_N", "GCLK", "HI", "LO")]
    ins = [p for p in sig if p not in outs]
    arc = arc_of(name, ins, outs)
    if arc is None:
        return {"cell": name, "lib": lib, "skip": "no logic arc"}
    a, yp, hold, inv, both = arc
    work = ROOT / "build" / "compare" / f"{cell}"
    work.mkdir(parents=True, exist_ok=True)
    bench, ports = _bench_netlist(sub, work)
    ramp = SLEW_10_90 / 0.8
    t1, t2, tend = 1e-9, 3e-9, 5e-9
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "VSUBS": "0", a: "a", yp: "y"}
    srcs = []
    for p in ins:
        if p == a:
            continue
        net[p] = f"h_{p}"
        if hold.get(p) == "evaluate":      # precharge, then evaluate from 0.5 ns
            srcs.append(f"V{p} h_{p} 0 pwl(0 0 0.5n 0 {0.5e-9 + ramp:.4g} {VDD})")
        else:
            srcs.append(f"V{p} h_{p} 0 {VDD if hold.get(p, 0) else 0}")
    meas = [f".meas tran t_in_r when v(a)={VDD / 2} rise=1",
            f".meas tran t_out_1 when v(y)={VDD / 2} {'fall' if inv else 'rise'}=1"]
    if both:
        meas += [f".meas tran t_in_f when v(a)={VDD / 2} fall=1",
                 f".meas tran t_out_2 when v(y)={VDD / 2} {'rise' if inv else 'fall'}=1"]
    deck = "\n".join([
        f"* {cell}: main arc {a} -> {yp} and switching energy", _lib_line(CORNERS["tt"]),
        f".include {bench.name}", ".temp 25",
        f"Vdd vdd 0 {VDD}",
        f"Va a 0 pwl(0 0 {t1} 0 {t1 + ramp} {VDD} {t2} {VDD} {t2 + ramp} 0)", *srcs,
        f"Xdut {' '.join(net.get(p, p + '_nc') for p in ports)} {sub.name}",
        f"Cl y 0 {LOAD}",
        f".tran 1p {tend}", *meas,
        f".meas tran q_all integ i(vdd) from={t1 - 0.1e-9} to={tend - 0.1e-9}",
        f".meas tran i_leak avg i(vdd) from=0.8n to={t1 - 0.05e-9}",
        ".end"])
    log = _run_ngspice(deck + "\n", work, "arc")
    keys = ["t_in_r", "t_out_1", "q_all", "i_leak"] + (["t_in_f", "t_out_2"] if both else [])
    m = {k: _meas(log, k) for k in keys}
    if any(v is None for v in m.values()):
        raise RuntimeError(f"{cell}: a measurement failed, see {work / 'arc.log'}")
    d1 = m["t_out_1"] - m["t_in_r"]
    d2 = m["t_out_2"] - m["t_in_f"] if both else d1
    window = (tend - 0.1e-9) - (t1 - 0.1e-9)
    energy = -(m["q_all"] - m["i_leak"] * window) * VDD
    caps = net_caps(ext, cell)
    wn, wp = device_widths(ext, cell)
    return {"cell": name, "lib": lib, "arc": f"{a}->{yp}", "delay_ps": max(d1, d2) * 1e12,
            "d1": d1 * 1e12, "d2": d2 * 1e12,
            "energy_fJ": energy * 1e15, "c_out_fF": caps.get(yp, 0.0),
            "c_int_fF": sum(v for n, v in caps.items() if n not in sub.ports),
            "c_in_fF": caps.get(a, 0.0), "wn": wn, "wp": wp}


def table(results: dict) -> str:
    rows = ["| cell | arc | delay 2.72 (ps) | delay 3.33 (ps) | change | energy 2.72 (fJ) | energy 3.33 (fJ) "
            "| C out 2.72/3.33 (fF) | C internal 2.72/3.33 (fF) | W n/p 2.72 | W n/p 3.33 | slower because |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in sorted({k[1] for k in results}):
        a, b = results[("urow272", name)], results[("urow333", name)]
        if "skip" in a or "skip" in b:
            rows.append(f"| {name} | {a.get('skip', b.get('skip'))} | | | | | | | | | | |")
            continue
        ch = (b["delay_ps"] / a["delay_ps"] - 1) * 100
        cause = ""
        if ch > 0:
            parts = []
            if b["c_out_fF"] > a["c_out_fF"]:
                parts.append(f"output net C +{b['c_out_fF'] - a['c_out_fF']:.2f} fF (longer routing, wider diffusion)")
            if b["c_int_fF"] > a["c_int_fF"]:
                parts.append(f"internal C +{b['c_int_fF'] - a['c_int_fF']:.2f} fF")
            cause = "; ".join(parts) or "see the nets' capacitance"
        rows.append(f"| {name} | {a['arc']} | {a['delay_ps']:.1f} | {b['delay_ps']:.1f} | {ch:+.1f} % | "
                    f"{a['energy_fJ']:.1f} | {b['energy_fJ']:.1f} | {a['c_out_fF']:.2f} / {b['c_out_fF']:.2f} | "
                    f"{a['c_int_fF']:.2f} / {b['c_int_fF']:.2f} | {a['wn']:g} / {a['wp']:g} | "
                    f"{b['wn']:g} / {b['wp']:g} | {cause} |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift compare_rows", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path)
    ap.add_argument("-j", type=int, default=None)
    a = ap.parse_args(argv)
    jobs = [(lib, n) for lib in LIBS for n in cells_of(lib)]
    with ProcessPoolExecutor(a.j) as ex:
        res = dict(zip(jobs, ex.map(measure, *zip(*jobs))))
    text = table(res)
    if a.out:
        head = __doc__.split("\n\n", 2)[2]
        a.out.write_text("# Before and after the retarget (urow272 -> urow333)\n\n"
                         "Measured by `make before-after` (`python -m urowlift.compare_rows --out "
                         "docs/before_after.md`) after `make signoff`.\n" + head + "\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
