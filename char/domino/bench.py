"""Domino OR8 benches on a cell's extracted (C) netlist.

    python char/domino/bench.py delay  CELL   A0 rise -> X rise, tt 25 C 1.8 V, 5 fF; checks
                                              the iso-delay target within 3 % (exit 1 if not)
    python char/domino/bench.py ung    CELL   unity noise gain on A0 during evaluate
    python char/domino/bench.py share  CELL   charge sharing, seven inputs low
    python char/domino/bench.py power  CELL   average power, 110 C, 1.8 V, 50 MHz, 5 fF
    python char/domino/bench.py idle   CELL   the same with every input low (standby)
    python char/domino/bench.py all    CELL
    options: --lib urow333 (the retargeted row), --cload FF and --max PS (delay bench: a
    speed target, e.g. the mission's 60 ps at 10 fF on urow333, instead of the iso-delay window)

CELL is e.g. domor8_cd_1; the netlist is build/urow272/ext/urow272__CELL.spice (make lvs) or
--ext PATH. Results go to build/urow272/char/CELL.<bench>.txt. The conditions are fixed
here and stated in every report; they are never tuned toward anybody's published figures.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from urowlift import ROOT
from urowlift.sim import (CORNERS, Corner, SimError, _bench_netlist, _lib_line, _map_ports, _meas,
                          _run_ngspice, read_subckt)

# the slow bench also runs at the characteriser's ff point (urowlift.characterize.CORNERS)
CORNERS = {**CORNERS, "ff": Corner("ff", 1.95, -40.0)}

TARGET_PS = 135.0       # iso-delay target for every variant (A0 rise -> X rise, tt, 25 C, 5 fF); docs/domino.md says why
TOL = 0.03
MAX_PS = None           # --max: judge the delay against a speed target instead (fast drives)
C_LOAD = 5e-15          # the dissertation's load; --cload changes it (delay bench only)
SLEW = 50e-12
INPUTS = [f"A{i}" for i in range(8)]
# the bench drives the cell's first data input as "A0" (in_A0); an AND-OR cell's partner of
# that input (SIDE) is tied high, so that the driven input decides X (_configure)
PORT_NET: dict[str, str] = {}
SIDE: list[str] = []
DRV = "A0"              # the driven input as the reports name it


def _configure(cell: str, ext: Path) -> None:
    global INPUTS, SIDE, PORT_NET
    sub = read_subckt(ext, f"{LIB}__{cell}")
    data = [p for p in sub.ports if p not in ("CLK", "X", "VGND", "VNB", "VPB", "VPWR")]
    global DRV
    DRV = data[0] if data == [f"A{i}" for i in range(8)] else f"{data[0]} ({data[1]} high)"
    if data == [f"A{i}" for i in range(8)]:
        INPUTS, SIDE, PORT_NET = data, [], {}
    else:
        # AND-OR (X = A1.A2 + ...): drive A1, A2 high, the other terms low
        INPUTS = ["A0"] + data[2:]
        SIDE = [data[1]]
        PORT_NET = {data[0]: "in_A0", data[1]: "vdd"}
# UNG: trapezoid noise pulse on A0 during evaluate (others low): 50 ps edges, NOISE_W at top
NOISE_W = 200e-12
UNG_STEPS = [round(0.05 * k, 3) for k in range(1, 37)]     # 0.05 .. 1.80 V
LIB = "urow272"         # --lib: the benches also run on the retargeted row
POWER_T = 110.0
POWER_F = 50e6


def _deck(cell: str, ext: Path, work: Path, corner: str, temp: float | None,
          sources: list[str], tran: str, control: list[str], probe_dyn: bool = False) -> str:
    sub = read_subckt(ext, f"{LIB}__{cell}")
    c = CORNERS[corner]
    if temp is not None:
        c = replace(c, temp=temp)
    bench, ports = _bench_netlist(sub, work)
    netmap, unknown = _map_ports(ports, {**{p: f"in_{p}" for p in INPUTS + ["CLK"]},
                                         **PORT_NET, "X": "x"})
    if unknown:
        raise SimError(f"unknown ports {unknown}")
    lines = [f"* domino bench {cell}", _lib_line(c), f".include {bench.name}",
             f".temp {c.temp}", ".option rshunt=1e12", f"Vvdd vdd 0 {c.vdd}",
             f"Cl x 0 {C_LOAD:g}", *sources,
             "Xdut " + " ".join(netmap[p] for p in ports) + f" {sub.name}", tran,
             ".control", "option numdgt=7", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pwl(pts: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.7e} {v:g}" for t, v in pts) + ")"


def _clk(vdd: float, period: float, ncyc: int) -> list[tuple[float, float]]:
    """CLK low (precharge) for the first half of each period, high (evaluate) for the rest."""
    pts = [(0.0, 0.0)]
    for k in range(ncyc):
        t0 = k * period
        pts += [(t0 + period / 2, 0.0), (t0 + period / 2 + SLEW, vdd),
                (t0 + period, vdd), (t0 + period + SLEW, 0.0)]
    return pts


def delay(cell: str, ext: Path, work: Path) -> tuple[float, str]:
    _configure(cell, ext)
    vdd = CORNERS["tt"].vdd
    # precharge 1 ns, CLK rises at 1 ns, A0 rises 0.3 ns into evaluate
    src = [f"Vin_CLK in_CLK 0 {_pwl([(0, 0), (1e-9, 0), (1e-9 + SLEW, vdd)])}",
           f"Vin_A0 in_A0 0 {_pwl([(0, 0), (1.3e-9, 0), (1.3e-9 + SLEW, vdd)])}"]
    src += [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    deck = _deck(cell, ext, work, "tt", None, src, ".tran 1p 2.5e-9",
                 ["run", f"meas tran tpd trig v(in_A0) val={vdd/2} rise=1 "
                         f"targ v(x) val={vdd/2} rise=1"])
    d = _meas(_run_ngspice(deck, work, "delay"), "tpd")
    if d is None:
        raise SimError("delay not measured")
    ps = d * 1e12
    if MAX_PS is not None:
        # a speed target (the mission's: at most MAX_PS), not the iso-delay window
        ok = ps <= MAX_PS
        goal = f"target_ps <= {MAX_PS:g}"
    else:
        ok = abs(ps - TARGET_PS) <= TOL * TARGET_PS
        goal = f"target_ps = {TARGET_PS:g} +- {TOL*100:g} %"
    txt = (f"delay {cell} ({LIB}): {DRV} rise -> X rise (50%-50%), rising 0.3 ns into evaluate, "
           f"others low; tt 25 C 1.8 V, {C_LOAD*1e15:g} fF, {SLEW*1e12:g} ps slews, "
           f"extracted C netlist\n"
           f"tpd_ps = {ps:.1f}\n{goal}\n"
           f"{'PASS' if ok else 'FAIL'}\n")
    return ps, txt


# slow-input evaluate: the characteriser's promised range (urowlift.chargrid): input
# transitions up to SLEWS[-1] ns (20-80 %), loads up to LOADS_X1[-1] pF x drive
SLOW_SLEWS = (0.282, 0.651, 1.5)
SLOW_LOADS = (0.5e-15, 8.8e-15, 151.2e-15)


def slow(cell: str, ext: Path, work: Path, corner: str = "ss") -> tuple[float, str]:
    """The characteriser's A_k -> X arc at the slow end of its range: CLK rises (evaluate),
    then A0 rises with a 20-80 % transition of SLOW_SLEWS ns into SLOW_LOADS; X must reach
    90 % VDD within 8 ns (the characteriser's edge window).  Also the DC level of dyn with
    A0 high and X held low (the keeper fighting the pull-down): the evaluate works for any
    input slew only if that level is below the output inverter's switching point."""
    _configure(cell, ext)
    c = CORNERS[corner]
    vdd = c.vdd
    t1, win = 1e-9, 8e-9
    pts = [(sl, cl) for sl in SLOW_SLEWS for cl in SLOW_LOADS]
    src = [f"Vin_CLK in_CLK 0 {_pwl([(0, 0), (0.4e-9, 0), (0.46e-9, vdd)])}",
           f"Vin_A0 in_A0 0 {_pwl([(0, 0), (t1, 0), (t1 + 1e-10, vdd)])}"]
    src += [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    tstop = t1 + SLOW_SLEWS[-1] * 1e-9 / 0.6 + win
    ctl = []
    for k, (sl, cl) in enumerate(pts):
        full = sl * 1e-9 / 0.6
        ctl += [f"alter @Vin_A0[pwl] = [ 0 0 {t1:.4e} 0 {t1 + full:.4e} {vdd:g} ]",
                f"alter Cl = {cl:g}", "run",
                f"meas tran tpd{k} trig v(in_A0) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1",
                f"meas tran t90{k} when v(x)={0.9 * vdd} rise=1",
                f"meas tran xmax{k} max v(x) from={t1:.4e} to={tstop:.4e}",
                f"echo SLOW {k} $&tpd{k} $&t90{k} $&xmax{k}", "destroy all"]
    deck = _deck(cell, ext, work, corner, None, src, f".tran 2p {tstop:.4e}", ctl)
    log = _run_ngspice(deck, work, f"slow_{corner}")
    got = {}
    for line in log.splitlines():
        t = line.split()
        if t[:1] == ["SLOW"] and len(t) == 5:
            got[int(t[1])] = [None if x.startswith("$") or "undef" in x else float(x)
                              for x in t[2:]]
    rows, ok, worst = [], True, 0.0
    for k, (sl, cl) in enumerate(pts):
        tpd, t90, xm = got.get(k, [None, None, None])
        good = tpd is not None and t90 is not None and t90 < t1 + sl * 1e-9 / 0.6 + win
        ok &= good
        if tpd is not None:
            worst = max(worst, tpd * 1e12)
        rows.append(f"  slew {sl:.3f} ns  load {cl*1e15:6.1f} fF  "
                    + (f"tpd {tpd*1e12:8.1f} ps" if tpd is not None else "tpd    none   ")
                    + f"  X max {xm if xm is not None else float('nan'):.3f} V"
                    + ("" if good else "  DOES NOT EVALUATE"))
    # DC: A0 high, X forced low through a stiff source, dyn where keeper = pull-down
    src = [f"Vin_CLK in_CLK 0 {vdd}", f"Vin_A0 in_A0 0 {vdd}"]
    src += [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    deck = _deck(cell, ext, work, corner, None, src + ["Vxlow x 0 0"], "",
                 ["op", "print v(xdut.dyn)"])
    log = _run_ngspice(deck, work, f"slowdc_{corner}")
    dc = [l.strip() for l in log.splitlines() if l.strip().startswith("v(xdut.dyn)")]
    txt = (f"slow {cell} ({LIB}, {corner}, {vdd:g} V {c.temp:g} C): CLK high, then {DRV} rises "
           f"(20-80 % transition) into the load, A1..A7 low; X must reach 90 % VDD within "
           f"{win*1e9:g} ns of the end of the ramp\n"
           + "\n".join(rows) + "\n"
           + f"DC, A0 high, X held at 0 V: {'; '.join(dc)}\n"
           + f"{'PASS' if ok else 'FAIL'}\n")
    return worst, txt


def ung(cell: str, ext: Path, work: Path) -> tuple[float | None, str]:
    """Unity noise gain: amplitude of a NOISE_W pulse on A0 (others low, during evaluate)
    at which the peak of X equals the pulse amplitude."""
    _configure(cell, ext)
    vdd = CORNERS["tt"].vdd
    t1 = 1.2e-9     # pulse starts 0.2 ns into evaluate
    pulse = f"PULSE(0 0.1 {t1:.4e} 50p 50p {NOISE_W:.4e} 1)"
    src = [f"Vin_CLK in_CLK 0 {_pwl([(0, 0), (1e-9, 0), (1e-9 + SLEW, vdd)])}",
           f"Vin_A0 in_A0 0 {pulse}"] + [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    ctl = ["set amps = ( " + " ".join(str(a) for a in UNG_STEPS) + " )",
           "foreach a $amps",
           f"  alter @Vin_A0[pulse] = [ 0 $a {t1:.4e} 50p 50p {NOISE_W:.4e} 1 ]",
           "  run", "  meas tran vpk max v(x) from=1e-9 to=3e-9",
           "  echo UNG $a $&vpk", "  destroy all", "end"]
    deck = _deck(cell, ext, work, "tt", None, src, ".tran 1p 3e-9", ctl)
    log = _run_ngspice(deck, work, "ung")
    pts = []
    for line in log.splitlines():
        if line.startswith("UNG "):
            _, a, v = line.split()
            pts.append((float(a), float(v)))
    u = None
    for (a0, v0), (a1, v1) in zip(pts, pts[1:]):
        if v0 < a0 and v1 >= a1:
            # interpolate where vout - vin crosses 0
            f0, f1 = v0 - a0, v1 - a1
            u = a0 + (a1 - a0) * (-f0) / (f1 - f0)
            break
    txt = (f"ung {cell}: trapezoid pulse on {DRV}, 50 ps edges, {NOISE_W*1e12:g} ps at top, "
           f"starting 0.2 ns into evaluate, A1..A7 low; amplitude swept "
           f"{UNG_STEPS[0]}..{UNG_STEPS[-1]} V; output noise = peak of X in evaluate; "
           f"tt 25 C 1.8 V, {C_LOAD*1e15:g} fF\n"
           + "".join(f"  vin {a:.2f} V  vout_peak {v:.4f} V\n" for a, v in pts)
           + (f"UNG_V = {u:.3f}\n" if u is not None else "UNG_V = none (no crossing)\n"))
    return u, txt


def share(cell: str, ext: Path, work: Path) -> tuple[float, str]:
    """Charge sharing, seven inputs (A1..A7) low. Cycle 1 evaluates with A0 = 1, which
    discharges dyn and every internal node below the PDN. Cycle 2 precharges with all
    inputs low (internal nodes that are not reset stay low), then in evaluate A0 makes a
    50 ps-wide pulse to VDD/2 (0.9 V): too small to switch, enough to open A0's nfet and
    join dyn to the low node under it. Reported: the droop of dyn and the peak of X."""
    _configure(cell, ext)
    vdd = CORNERS["tt"].vdd
    per = 2e-9
    clk = _clk(vdd, per, 2)
    a0 = [(0, 0), (0.8e-9, 0), (0.8e-9 + SLEW, vdd), (2e-9, vdd), (2e-9 + SLEW, 0),
          (3.2e-9, 0), (3.2e-9 + 25e-12, vdd / 2), (3.25e-9 + 25e-12, vdd / 2),
          (3.25e-9 + 50e-12, 0)]
    src = [f"Vin_CLK in_CLK 0 {_pwl(clk)}", f"Vin_A0 in_A0 0 {_pwl(a0)}"]
    src += [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    ctl = ["run", "meas tran vdyn0 find v(xdut.dyn) at=2.95e-9",
           "meas tran vdynmin min v(xdut.dyn) from=3e-9 to=4e-9",
           "meas tran vxpk max v(x) from=3e-9 to=4e-9"]
    deck = _deck(cell, ext, work, "tt", None, src, ".tran 1p 4e-9", ctl)
    log = _run_ngspice(deck, work, "share")
    v0, vmin, vx = (_meas(log, k) for k in ("vdyn0", "vdynmin", "vxpk"))
    if None in (v0, vmin, vx):
        raise SimError("charge-sharing measures missing (is the dynamic node named dyn?)")
    droop = v0 - vmin
    glitch = vx > 0.1 * vdd
    txt = (f"share {cell}: {DRV}; the other inputs low; cycle 1 evaluates it = 1 (dyn and internal nodes "
           f"discharged); cycle 2 precharges with all inputs low, then A0 pulses to VDD/2 "
           f"for 50 ps (25 ps edges) 0.2 ns into evaluate\n"
           f"tt 25 C 1.8 V, {C_LOAD*1e15:g} fF\n"
           f"dyn_before_V = {v0:.4f}\ndyn_min_V = {vmin:.4f}\ndroop_mV = {droop*1e3:.1f}\n"
           f"X_peak_V = {vx:.4f}\nX_glitch (>10% VDD) = {'yes' if glitch else 'no'}\n")
    return droop, txt


def power(cell: str, ext: Path, work: Path, idle: bool = False) -> tuple[float, str]:
    _configure(cell, ext)
    vdd = CORNERS["tt"].vdd
    per = 1 / POWER_F
    ncyc = 4
    clk = _clk(vdd, per, ncyc)
    a0 = [(0.0, 0.0)]
    for k in range(ncyc if not idle else 0):
        t0 = k * per
        # A0 low in precharge, high in evaluate (applied 0.2 ns before CLK rises)
        a0 += [(t0 + per / 2 - 0.2e-9, 0), (t0 + per / 2 - 0.2e-9 + SLEW, vdd),
               (t0 + per + SLEW, vdd), (t0 + per + 2 * SLEW, 0)]
    src = [f"Vin_CLK in_CLK 0 {_pwl(clk)}", f"Vin_A0 in_A0 0 {_pwl(a0)}"]
    src += [f"Vin_{p} in_{p} 0 0" for p in INPUTS[1:]]
    # average over the last 3 cycles (the first settles the start-up state)
    ctl = ["run", f"meas tran iavg avg i(Vvdd) from={per:.4e} to={(ncyc - 0.5)*per:.4e}"]
    deck = _deck(cell, ext, work, "tt", POWER_T, src, f".tran 5p {(ncyc - 0.5)*per:.4e} 0 10p",
                 ctl)
    log = _run_ngspice(deck, work, "idle" if idle else "power")
    i = _meas(log, "iavg")
    if i is None:
        raise SimError("power not measured")
    p = -i * vdd
    what = ("all inputs low (standby: the clock runs, nothing evaluates)" if idle else
            "A0 low in precharge and high in evaluate, A1..A7 low")
    txt = (f"{'idle' if idle else 'power'} {cell}: average VPWR power over 2.5 cycles (from the "
           f"end of cycle 1), {POWER_F/1e6:g} MHz clock (50 % duty), {what}; tt models, "
           f"{POWER_T:g} C, 1.8 V, {C_LOAD*1e15:g} fF; input and clock drivers not counted\n"
           f"P_uW = {p*1e6:.3f}\n")
    return p, txt


def idle(cell: str, ext: Path, work: Path) -> tuple[float, str]:
    """The power bench with every input low: the clock's share (precharge, clock inverter)
    plus leakage, without the evaluation's discharge."""
    return power(cell, ext, work, idle=True)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=["delay", "slow", "ung", "share", "power", "idle", "all"])
    ap.add_argument("cell")
    ap.add_argument("--lib", default="urow272")
    ap.add_argument("--corner", default="ss", help="slow bench: the corner (default ss)")
    ap.add_argument("--ext", type=Path)
    ap.add_argument("--out", type=Path, default=None, help="default build/LIB/char")
    ap.add_argument("--cload", type=float, default=None, help="load in fF (default 5)")
    ap.add_argument("--max", type=float, default=None,
                    help="delay bench: pass if tpd <= MAX ps (speed target, e.g. 60 for the "
                         "mission's domino target on urow333 at 10 fF)")
    a = ap.parse_args(argv)
    global LIB, C_LOAD, MAX_PS
    LIB = a.lib
    MAX_PS = a.max
    if a.cload is not None:
        if a.bench != "delay":
            ap.error("--cload applies to the delay bench only (the others use the 5 fF load)")
        C_LOAD = a.cload * 1e-15
    a.out = a.out or ROOT / f"build/{LIB}/char"
    ext = a.ext or ROOT / f"build/{LIB}/ext/{LIB}__{a.cell}.spice"
    rc = 0
    benches = ["delay", "ung", "share", "power", "idle"] if a.bench == "all" else [a.bench]
    for b in benches:
        work = a.out / "work" / f"{a.cell}.{b}"
        work.mkdir(parents=True, exist_ok=True)
        try:
            val, txt = {"delay": delay, "ung": ung, "share": share, "power": power,
                        "idle": idle, "slow": lambda c, e, w: slow(c, e, w, a.corner)}[b](
                a.cell, ext, work)
        except SimError as e:
            txt, rc = f"{b} {a.cell}: ERROR {e}\n", 2
        if b in ("delay", "slow") and "FAIL" in txt:
            rc = max(rc, 1)
        tag = f"{b}_{a.corner}" if b == "slow" else b
        (a.out / f"{a.cell}.{tag}.txt").write_text(txt)
        sys.stdout.write(txt)
    return rc


if __name__ == "__main__":
    sys.exit(main())
