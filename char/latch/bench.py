"""Timing benches of the latches and clock gates on their extracted (C) netlists.

    .venv/bin/python char/latch/bench.py dlxtp_1 dlclkp_1 [--lib urow333] [--corners tt ss] [--out FILE]

Needs `make sim` (or the ext step) of that library first: reads build/<lib>/ext/<lib>__<cell>.spice.
One ngspice session per cell and corner; setup and hold are found by bisection inside
that session (ngspice control loop, BISECT halvings of the start interval).

Conditions: 50 ps 0-100 % input ramps (= 30 ps 20-80 %, the Liberty figures are read at
0.03 ns), 10 fF load (dlclkp_4: 40 fF), delays 50 %-50 %.  Times are 50 % to 50 %.
RESET_B (dlrtp_1): held high; t_rb_q_fall = RESET_B fall -> Q fall with Q = 1 held.

Latch (clock pin GATE, or GATE_N active low), closing edge of the clock at t_c:
  setup  D changes s before t_c; pass: Q holds the new D value 2.8 ns after t_c
         (>0.9 VDD / <0.1 VDD) and its D->Q delay is at most 10 % above the open latch's
         (t_d_q_rise/fall).  Setup = smallest passing s.
  hold   D changes h after t_c; pass: Q holds the old value 2.8 ns after t_c and never
         moves more than 10 % VDD from it after t_c.  Hold = smallest passing h
         (negative: D may change before the edge).
Clock gate (latch transparent while CLK low, closing edge = CLK rise at t_c, high 1 ns):
  setup  GATE changes s before t_c; pass (rise): GCLK > 0.9 VDD 0.1 ns before CLK falls
         and its CLK->GCLK delay at most 10 % above t_clk_gclk_rise; (fall): GCLK never
         above 0.1 VDD in the high phase.
  hold   GATE changes h after t_c; pass (fall, old 1): GCLK stays > 0.9 VDD from 0.35 ns
         after t_c until CLK falls; (rise, old 0): GCLK never above 0.1 VDD.
  glitch GATE toggles at t_c + o, o = 0 .. 1 ns (the whole high phase) in 50 ps steps
         (5 %); 0->1: GCLK must stay below 0.1 VDD; 1->0: GCLK must stay above 0.9 VDD from
         the time it first reached 0.9 VDD (from the delay run) until CLK falls.
These are the Liberty's criteria (src/urowlift/char_seq.py: the output right and its
delay degraded by at most DEGRADE = 10 %; a hold glitch of at most NEAR = 10 % VDD).

Kit figures: the kit's hs cell of the same name (sky130_fd_sc_hs__<cell>, extracted by
urowlift.kitref into build/kitref/hs/) on this same bench, same load, same criteria.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
from urowlift.sim import CORNERS, _bench_netlist, _lib_line, _map_ports, _meas, _run_ngspice, read_subckt  # noqa: E402

LIB = "urow272"
BISECT = 14          # halvings: 1.3 ns / 2^14 = 0.08 ps
SLEW = "50p"
LOADS = {"dlclkp_4": 40e-15}


def kind_of(cell: str) -> str:
    return "gate" if "clkp" in cell else "latch"


def _bisect(name: str, src: str, shape: str, t_of: str, lo: float, hi: float, test: list[str],
            tstop: float, pre: list[str] = ()) -> list[str]:
    """Control lines: bisection of the smallest passing value of `name` in [lo, hi].
    shape: pulse vector with $&td in it; t_of: expression of td in terms of mid.
    pre: const-plot lines after td is set (e.g. the latest allowed output crossing).
    test: lines that set `ok` (1 pass) from measures in the current plot."""
    return [
        "setplot const", f"let lo = {lo:g}", f"let hi = {hi:g}", "let k = 0",
        f"while k < {BISECT}",
        "  setplot const", "  let mid = (lo + hi) / 2", f"  let td = {t_of}",
        *["  " + t for t in pre],
        f"  alter @{src}[pulse] = [ {shape} ]",
        f"  tran 2p {tstop:g} 0 5p",
        *["  " + t for t in test[:-1]],
        "  setplot const",
        "  " + test[-1],
        "  if okv gt 0.5", "    let hi = mid", "  else", "    let lo = mid", "  end",
        "  destroy all", "  let k = k + 1", "end",
        f"let {name} = hi", f"print {name}",
    ]


def netlist(cell: str, lib: str) -> tuple[Path, str]:
    """(extracted C netlist, subckt name): ours from build/<lib>/ext/, the kit's hs cell
    extracted by urowlift.kitref."""
    if lib == "hs":
        from urowlift import kitref
        return kitref.extract_hs(cell)[0], kitref.HS_PREFIX + cell
    return ROOT / "build" / lib / "ext" / f"{lib}__{cell}.spice", f"{lib}__{cell}"


def deck(cell: str, corner: str, work: Path, lib: str | None = None) -> tuple[str, dict]:
    c = CORNERS[corner]
    vdd = c.vdd
    spice, full = netlist(cell, lib or LIB)
    sub = read_subckt(spice, full)
    bench, ports = _bench_netlist(sub, work)
    load = LOADS.get(cell, 10e-15)
    ins = [p for p in ports if p not in ("VGND", "VNB", "VPB", "VPWR", "VSUBS", "Q", "Q_N", "GCLK")]
    netmap, unknown = _map_ports(ports, {p: p.lower() for p in ins + ["Q", "Q_N", "GCLK"]})
    assert not unknown, unknown
    lines = [f"* latch bench {full} {corner}", _lib_line(c), f".include {bench.name}",
             f".temp {c.temp}", ".option rshunt=1e12", f"Vvdd vdd 0 {vdd}"]
    out = "gclk" if "GCLK" in ports else "q"
    for p in ("Q", "Q_N", "GCLK"):
        if p in ports:
            lines.append(f"Cl_{p} {p.lower()} 0 {load:g}")
    lines.append("Xdut " + " ".join(netmap[p] for p in ports) + f" {full}")
    ctl = [".control", "option numdgt=7"]
    hi90, lo10, half = 0.9 * vdd, 0.1 * vdd, 0.5 * vdd
    info = {"out": out, "load": load}
    if kind_of(cell) == "latch":
        ck = "GATE_N" if "GATE_N" in ports else "GATE"
        act, ina = (0, vdd) if ck == "GATE_N" else (vdd, 0)
        for p in ins:           # RESET_B (and any other) held inactive (a flat PULSE so
            if p not in (ck, "D"):  # that the reset run below can alter it)
                lines.append(f"V{p.lower()} {p.lower()} 0 PULSE({vdd} {vdd} 0 {SLEW} {SLEW} 20n 40n)")
        lines.append(f"Vck {ck.lower()} 0 PULSE({ina} {act} 0.5n {SLEW} {SLEW} 1n 2.5n)")
        lines.append(f"Vd d 0 PULSE(0 {vdd} 2n {SLEW} {SLEW} 2.5n 20n)")
        lines.append(".tran 2p 7n")
        # clock -> Q: Q rises when the clock opens at 3 ns, falls at 5.5 ns
        ctl += ["run",
                f"meas tran t_ck_q_rise trig v({ck.lower()}) val={half} td=2.9n cross=1 "
                f"targ v(q) val={half} td=2.9n rise=1",
                f"meas tran t_ck_q_fall trig v({ck.lower()}) val={half} td=5.4n cross=1 "
                f"targ v(q) val={half} td=5.4n fall=1",
                "destroy all"]
        # D -> Q with the latch open from 1 ns on
        ctl += [f"alter @vck[pulse] = [ {ina} {act} 1n {SLEW} {SLEW} 20n 40n ]",
                f"alter @vd[pulse] = [ 0 {vdd} 2n {SLEW} {SLEW} 2n 8n ]",
                "tran 2p 6n",
                f"meas tran t_d_q_rise trig v(d) val={half} td=1.9n rise=1 targ v(q) val={half} td=1.9n rise=1",
                f"meas tran t_d_q_fall trig v(d) val={half} td=3.9n fall=1 targ v(q) val={half} td=3.9n fall=1",
                "setplot const", "let ref_dqr = tran.t_d_q_rise", "let ref_dqf = tran.t_d_q_fall",
                "destroy all",
                # open 1..3 ns, closing edge starts at t_c = 3 ns
                f"alter @vck[pulse] = [ {ina} {act} 1n {SLEW} {SLEW} 1.95n 40n ]"]
        tstop = 5.9e-9
        # setup: new value held at 5.8 ns, and Q past 50 % no later than D's 50 % point
        # plus 1.1 x the open latch's D->Q delay (10 % push-out)
        ramp50 = float(SLEW.rstrip("p")) * 1e-12 / 2
        for edge, v1, v2, okexpr, ref in (
                ("rise", 0, vdd, f"(tran.vq gt {hi90}) and (tran.vdl gt {half})", "ref_dqr"),
                ("fall", vdd, 0, f"(tran.vq lt {lo10}) and (tran.vdl lt {half})", "ref_dqf")):
            ctl += _bisect(f"setup_{edge}", "vd", f"{v1} {v2} $&td {SLEW} {SLEW} 20n 40n",
                           "3e-9 - mid", -0.5e-9, 0.8e-9,
                           ["meas tran vq find v(q) at=5.8n", "meas tran vdl find v(q) at=$&tdl",
                            f"let okv = {okexpr}"], tstop,
                           pre=[f"let tdl = td + {ramp50:g} + 1.1 * {ref}"])
        # hold: old value held, and Q never moves more than 10 % VDD from it after the edge
        for edge, v1, v2, okexpr in (
                ("fall", vdd, 0, f"(tran.vq gt {hi90}) and (tran.vx gt {hi90})"),
                ("rise", 0, vdd, f"(tran.vq lt {lo10}) and (tran.vx lt {lo10})")):
            ext = "min" if v1 else "max"
            ctl += _bisect(f"hold_{edge}", "vd", f"{v1} {v2} $&td {SLEW} {SLEW} 20n 40n",
                           "3e-9 + mid", -0.8e-9, 0.5e-9,
                           ["meas tran vq find v(q) at=5.8n",
                            f"meas tran vx {ext} v(q) from=3.2n to=5.8n",
                            f"let okv = {okexpr}"], tstop)
        if "RESET_B" in ins:
            # RESET_B -> Q fall: Q = 1 loaded (open 1..2 ns, D high), RESET_B falls at 3 ns
            ctl += ["setplot const",
                    f"alter @vck[pulse] = [ {ina} {act} 1n {SLEW} {SLEW} 1n 40n ]",
                    f"alter @vd[pulse] = [ {vdd} {vdd} 0 {SLEW} {SLEW} 20n 40n ]",
                    f"alter @vreset_b[pulse] = [ {vdd} 0 3n {SLEW} {SLEW} 20n 40n ]",
                    "tran 2p 5n",
                    f"meas tran t_rb_q_fall trig v(reset_b) val={half} td=2.9n fall=1 "
                    f"targ v(q) val={half} td=2.9n fall=1",
                    "destroy all"]
    else:
        for p in ins:
            if p not in ("CLK", "GATE"):
                lines.append(f"V{p.lower()} {p.lower()} 0 0")      # SCE low
        # CLK high 3..4 ns (50 % points), GATE high from the start
        lines.append(f"Vclk clk 0 PULSE(0 {vdd} 3n {SLEW} {SLEW} 0.95n 20n)")
        lines.append(f"Vg gate 0 PULSE(0 {vdd} 0.5n {SLEW} {SLEW} 20n 40n)")
        lines.append(".tran 2p 5n")
        ctl += ["run",
                f"meas tran t_clk_gclk_rise trig v(clk) val={half} td=2.9n rise=1 targ v(gclk) val={half} td=2.9n rise=1",
                f"meas tran t_clk_gclk_fall trig v(clk) val={half} td=3.9n fall=1 targ v(gclk) val={half} td=3.9n fall=1",
                f"meas tran t90 when v(gclk)={hi90} rise=1",
                "setplot const", "let t90c = tran.t90", "set t90s = \"$&t90c\"",
                "let ref_cg = tran.t_clk_gclk_rise", "destroy all"]
        tstop = 4.6e-9
        # a full GCLK pulse, and its CLK->GCLK delay pushed out by at most 10 %
        clk50 = 3e-9 + float(SLEW.rstrip("p")) * 1e-12 / 2
        ctl += _bisect("setup_rise", "vg", f"0 {vdd} $&td {SLEW} {SLEW} 20n 40n", "3e-9 - mid",
                       -0.5e-9, 0.8e-9,
                       ["meas tran vq find v(gclk) at=3.9n", "meas tran vdl find v(gclk) at=$&tdl",
                        f"let okv = (tran.vq gt {hi90}) and (tran.vdl gt {half})"], tstop,
                       pre=[f"let tdl = {clk50:g} + 1.1 * ref_cg"])
        ctl += _bisect("setup_fall", "vg", f"{vdd} 0 $&td {SLEW} {SLEW} 20n 40n", "3e-9 - mid",
                       -0.5e-9, 0.8e-9,
                       ["meas tran vx max v(gclk) from=2.9n to=4.5n", f"let okv = tran.vx lt {lo10}"], tstop)
        ctl += _bisect("hold_fall", "vg", f"{vdd} 0 $&td {SLEW} {SLEW} 20n 40n", "3e-9 + mid",
                       -0.8e-9, 0.5e-9,
                       ["meas tran vx min v(gclk) from=3.35n to=3.95n", f"let okv = tran.vx gt {hi90}"], tstop)
        ctl += _bisect("hold_rise", "vg", f"0 {vdd} $&td {SLEW} {SLEW} 20n 40n", "3e-9 + mid",
                       -0.8e-9, 0.5e-9,
                       ["meas tran vx max v(gclk) from=2.9n to=4.5n", f"let okv = tran.vx lt {lo10}"], tstop)
        # glitch sweep over the whole high phase, 21 offsets 50 ps apart
        ctl += ["setplot const", "let k = 0", "let gl_up = 0", "let gl_dn = 2", "let nbad = 0",
                "while k < 21",
                "  setplot const", "  let td = 3e-9 + k * 50e-12",
                f"  alter @vg[pulse] = [ 0 {vdd} $&td {SLEW} {SLEW} 20n 40n ]",
                "  tran 2p 4.6n 0 5p",
                "  meas tran vx max v(gclk) from=2.9n to=4.5n",
                "  setplot const",
                "  if tran.vx gt gl_up", "    let gl_up = tran.vx", "  end",
                f"  if tran.vx gt {lo10}", "    let nbad = nbad + 1", "  end",
                "  destroy all",
                f"  alter @vg[pulse] = [ {vdd} 0 $&td {SLEW} {SLEW} 20n 40n ]",
                "  tran 2p 4.6n 0 5p",
                "  meas tran vy min v(gclk) from=$t90s to=4.0n",
                "  setplot const",
                "  if tran.vy lt gl_dn", "    let gl_dn = tran.vy", "  end",
                f"  if tran.vy lt {hi90}", "    let nbad = nbad + 1", "  end",
                "  destroy all", "  let k = k + 1", "end",
                "print gl_up gl_dn nbad t90c"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", info


def run(cell: str, corner: str, lib: str | None = None) -> dict[str, float]:
    lib = lib or LIB
    work = ROOT / "build" / ("kitref" if lib == "hs" else lib) / "char" / f"{cell}.{corner}"
    work.mkdir(parents=True, exist_ok=True)
    text, info = deck(cell, corner, work, lib)
    log = _run_ngspice(text, work, "bench")
    res: dict[str, float] = {}
    names = ["t_ck_q_rise", "t_ck_q_fall", "t_d_q_rise", "t_d_q_fall", "t_rb_q_fall", "t_clk_gclk_rise",
             "t_clk_gclk_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall",
             "gl_up", "gl_dn", "nbad"]
    for n in names:
        v = _meas(log, n)
        if v is not None:
            res[n] = v if n in ("gl_up", "gl_dn", "nbad") else v * 1e12
    return res


def main(argv=None) -> int:
    global LIB
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--out", type=Path)
    ap.add_argument("--lib", default="urow272", choices=["urow272", "urow333"])
    a = ap.parse_args(argv)
    LIB = a.lib
    rows = []
    bad = 0
    for cell in a.cells:
        load = LOADS.get(cell, 10e-15)
        kf = run(cell, "tt", "hs")      # the kit's hs cell on this bench
        for corner in a.corners:
            r = run(cell, corner)
            vdd = CORNERS[corner].vdd
            for k, v in r.items():
                if k in ("gl_up", "gl_dn", "nbad"):
                    continue
                kv = f"{kf[k]:.1f}" if k in kf and corner == "tt" else "-"
                rows.append(f"| {cell} | {LIB} | {corner} | {load*1e15:g} fF | {k} | {v:.1f} | {kv} |")
            if "nbad" in r:
                ok = r["nbad"] == 0
                bad += not ok
                rows.append(f"| {cell} | {LIB} | {corner} | {load*1e15:g} fF | glitch (21 offsets x 2) | "
                            f"max GCLK when enabling {r['gl_up']/vdd*100:.1f} % VDD, min GCLK when "
                            f"disabling {r['gl_dn']/vdd*100:.1f} % VDD, failures {int(r['nbad'])}"
                            f" | {'PASS' if ok else 'FAIL'} |")
    head = ["| cell | lib | corner | load | figure | ours (ps) | kit hs tt, same bench (ps) |",
            "|---|---|---|---|---|---|---|"]
    text = "\n".join(head + rows) + "\n"
    sys.stdout.write(text)
    if a.out:
        a.out.write_text(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
