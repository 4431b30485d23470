"""Clocked cells in the per-corner characterisation session: latches
(dlxtp, dlxtn, dlxbp, dlrtp), clock gates (dlclkp, sdlclkp) and domino OR8.

Each clocked cell gets instances ("slots") with their own supply, input
sources and loads, in small circuits the session loads one after another
(Plan explains why).  Each slot has a role:

  delay roles (7 x 7 slew x load): one arc per slot, two measured edges per
      transient (D->Q, GATE->Q, RESET_B->Q, CLK->GCLK, CLK->X, A_k->X and
      A_k+4->X), delays 50 %-50 %, transitions 20 %-80 %, energy per edge,
      input charge;
  constraint roles (3 x 3 clock x data transition, CSLEWS): setup, hold,
      recovery, removal and minimum pulse width, each by a search inside
      ngspice (Plan._search_next: seeded, regula falsi / bisection, to 2 ps); the same circuits give the leakage (one DC operating point per
      state whose DC solution is unique: a closed latch is bistable) and, for
      domino, unity noise gain and charge sharing (char/domino/bench.py's
      conditions).

Pass criteria of the searches (DEGRADE = 10 %, NEAR = 10 % VDD), each
measured from 50 % points:
  capture  the output crosses 50 % toward the expected level no later than
           the reference delay plus DEGRADE (delays from the start of the
           triggering ramp; the reference: the same slot with the
           constrained edge far away), is within NEAR of the level
           from then (after two reference 50->90 % times) until the check
           time, and at the check time;
  peak     (domino evaluate pulse) crosses as in capture and reaches within
           NEAR of the level before the end;
  steady   the output stays within NEAR of its level over a window.

What each minimum pulse width guarantees (domino): CLK high (mpw_hi), an
evaluate long enough for X to rise within NEAR of VDD (peak) when A0 is high;
CLK low (mpw_lo), a precharge long enough that X, high before, is within NEAR
of 0 when CLK's closing edge crosses 50 % and stays there: the next evaluate
starts from a fully precharged gate.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .chargrid import EDGE_WINDOW, FAST, LOADS_X1, SLEWS, T_RISE, CellInfo, Steps

T1 = T_RISE
T2 = T_RISE + EDGE_WINDOW
TEND = T_RISE + 2 * EDGE_WINDOW
AUXR = 0.06e-9          # full ramp of the edges that only set a state up
E_PRE = 0.05e-9         # energy windows open this long before an edge starts
# constraint transients
CSLEWS = [0.01, 0.5, 1.5]      # ns 20-80 %: related (clock) and constrained pin
TC = 4.5e-9             # 50 % point of the clock edge the constraints refer to
TP = 2.5e-9             # 50 % point of the leading edge of a measured pulse
TEND_C = 11e-9
TCHK = TEND_C - 0.1e-9
SPAN = 2.5e-9           # setup/hold/recovery/removal bracket: -SPAN .. +SPAN
PW_SPAN = 1.5e-9        # pulse width bracket: ramp .. ramp + PW_SPAN
TOL = 2e-12             # a search stops when its pass/fail bracket is this narrow
SEED_STEP = 10e-12      # first step away from a seed (doubles until the boundary is bracketed)
TWIN_STEP = 3e-12       # ... from the other library's boundary of the same cell
FSAT = 0.06             # margins beyond FSAT x VDD at both ends: bisect, not interpolate
MAXIT = 30              # a search that needs more stops there (about 6 a point, 18 the most seen)
DEGRADE = 0.10
NEAR = 0.10
NOM_LOAD = 3            # LOADS_X1 index of the load in the constraint runs (8.8 fF x drive)
# margin loop (char/domino/bench.py's conditions)
UNG_LOAD = 5e-15
NOSWITCH = 9e30         # a delay or transition whose output edge never came
UNG_STEP = 0.05


def family(name: str) -> str | None:
    if name.startswith(("domor8", "doma")):
        return "domino"
    if name.startswith(FLOP_PREFIX):
        return "flop"
    if "clkp" in name:
        return "gate"
    if name.startswith("dl") and not name.startswith("dlygate"):
        return "latch"          # dlygate*: the hold-fixing delay buffers are plain logic
    return None


FLOP_PREFIX = ("df", "edf", "sdf")
ASYNC = {"RESET_B": 0, "SET_B": 1}     # an asynchronous pin (active low) -> the Q it forces


def dom_data(ci: CellInfo) -> list[str]:
    """A domino cell's data inputs; the first ("A0" of an OR8) is the one its benches drive."""
    return [p for p in ci.inputs if p != "CLK"]


def dom_side(ci: CellInfo, pin: str) -> dict[str, "Wave"]:
    """Inputs held high while pin decides X: none in an OR8; the term partner in an AND-OR
    (doma*: X = A1.A2 + B1.B2 + ..., inputs in pairs)."""
    data = dom_data(ci)
    if not ci.name.startswith("doma"):
        return {}
    i = data.index(pin)
    return {data[i ^ 1]: Wave(1)}


def ramp(slew_ns: float) -> float:
    """Full duration (s) of a linear ramp whose 20-80 % time is slew_ns."""
    return slew_ns * 1e-9 / 0.6


# ---------------------------------------------------------------- waveforms

@dataclass(frozen=True)
class Aff:
    """A time a + b * p, p the bisected parameter."""
    a: float
    b: float = 0.0

    def __add__(self, x):
        x = aff(x)
        return Aff(self.a + x.a, self.b + x.b)

    def at(self, p: float) -> float:
        return self.a + self.b * p

    def expr(self, var: str) -> str:
        return f"{self.a:.6g}" if not self.b else f"({self.a:.6g} + {self.b:g} * {var})"


def aff(t) -> Aff:
    return t if isinstance(t, Aff) else Aff(float(t))


@dataclass
class Wave:
    init: int
    events: list = field(default_factory=list)     # (50 % time, level, full ramp)

    def to(self, t50, level: int, r: float) -> "Wave":
        self.events.append((aff(t50), level, r))
        return self

    def start(self, t0: float, level: int, r: float) -> "Wave":
        """An edge whose ramp starts at t0."""
        return self.to(t0 + r / 2, level, r)

    def points(self) -> list[tuple[Aff, int]]:
        pts, v = [(Aff(0.0), self.init)], self.init
        for t, lvl, r in self.events:
            pts += [(t + (-r / 2), v), (t + r / 2, lvl)]
            v = lvl
        return pts


@dataclass
class Edge:
    """A measured input edge of a delay role: outs (pin, direction) switch after it."""
    trig: str
    tdir: str
    t0: float                    # ramp start
    outs: list[tuple[str, str]]
    e_from: float                # energy window
    e_to: float


@dataclass
class DelayRole:
    arc: str
    waves: dict[str, Wave]
    edges: list[Edge] = field(default_factory=list)
    caps: list[tuple[str, str, float, float]] = field(default_factory=list)   # pin, dir, window
    loads: tuple[int, ...] = tuple(range(len(LOADS_X1)))    # grid columns it needs
    group: str = ""              # roles of one group share a circuit (their edges coincide)


@dataclass
class Check:
    kind: str                    # capture | peak | steady
    out: str
    level: int
    trig50: Aff | None = None    # capture/peak: the delay is measured from here
    trig_ramp: float = 0.0
    t_from: Aff | None = None    # steady: window start
    t_chk: float = TCHK


@dataclass
class ConsRole:
    what: str                    # setup_rise, hold_fall, recovery, removal, mpw_hi, mpw_lo, ...
    pin: str                     # constrained pin (the pulsed pin for a pulse width)
    related: str
    waves: dict[str, Wave]
    check: Check
    lo: float
    hi: float
    ref: float


def _dir(level: int) -> str:
    return "rise" if level else "fall"


def _outs(ci: CellInfo, level: int) -> list[tuple[str, str]]:
    """Outputs and their direction when the cell's true output goes to level."""
    return [(o, _dir(level if o != "Q_N" else 1 - level)) for o in ci.outputs]


def _state(ci: CellInfo, **kw) -> dict[str, int]:
    s = dict(kw)
    if "Q" in s and "Q_N" in ci.outputs:
        s["Q_N"] = 1 - s["Q"]
    return s


def enable_pin(ci: CellInfo) -> tuple[str, int]:
    return ("GATE_N", 0) if "GATE_N" in ci.inputs else ("GATE", 1)


def idle_waves(ci: CellInfo) -> dict[str, Wave]:
    if ci.kind == "flop":
        return {p: Wave(int(p in ASYNC)) for p in ci.inputs}
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        return {p: Wave(1 - a if p == en else int(p == "RESET_B")) for p in ci.inputs}
    return {p: Wave(0) for p in ci.inputs}


def _with_idle(ci: CellInfo, waves: dict[str, Wave]) -> dict[str, Wave]:
    out = idle_waves(ci)
    if ci.kind == "latch" and "RESET_B" in ci.inputs:
        out["RESET_B"] = Wave(1)
    out.update(waves)
    return out


def leak_states(ci: CellInfo) -> list[dict[str, int]]:
    """Input states whose DC operating point is unique (a latch open or reset, a clock
    gate with CLK low, a domino gate precharged or evaluated high), with the outputs."""
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        out = [_state(ci, D=d, **{en: a}, **({"RESET_B": 1} if "RESET_B" in ci.inputs else {}), Q=d)
               for d in (0, 1)]
        if "RESET_B" in ci.inputs:
            out += [_state(ci, D=d, **{en: a}, RESET_B=0, Q=0) for d in (0, 1)]
        return out
    if ci.kind == "flop":
        # no state of a flip-flop has a unique DC solution (one of its latches is always
        # closed) unless an asynchronous pin forces it: the operating point settles in one
        # of the stored values; the states name the inputs only
        out = [{"CLK": c, "D": d, **{p: 1 for p in ci.inputs if p in ASYNC}}
               for c in (0, 1) for d in (0, 1)]
        for p, q in ASYNC.items():
            if p in ci.inputs:
                out.append({"CLK": 0, "D": 1 - q, **{r: int(r != p) for r in ci.inputs if r in ASYNC},
                            **_state(ci, Q=q)})
        return out
    if ci.kind == "gate":
        ens = [p for p in ci.inputs if p != "CLK"]
        return [dict(CLK=0, **{p: (v >> i) & 1 for i, p in enumerate(ens)}, GCLK=0)
                for v in range(1 << len(ens))]
    if ci.kind == "domino":
        low = {p: 0 for p in ci.inputs if p != "CLK"}
        a0 = dom_data(ci)[0]
        on = {a0: 1, **{p: 1 for p in dom_side(ci, a0)}}
        return [dict(low, CLK=0, X=0), dict(low, CLK=1, **on, X=1)]
    return []


# ---------------------------------------------------------------- delay roles

def delay_roles(ci: CellInfo, s: float) -> list[DelayRole]:
    """s: full ramp (s) of the swept edge."""
    W2 = TEND - E_PRE
    if ci.kind == "flop":
        return flop_delay_roles(ci, s)
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        na = 1 - a
        roles = []
        w = {en: Wave(a), "D": Wave(0).start(T1, 1, s).start(T2, 0, s)}
        roles.append(DelayRole("D", _with_idle(ci, w), [
            Edge("D", "rise", T1, _outs(ci, 1), T1 - E_PRE, T2 - E_PRE),
            Edge("D", "fall", T2, _outs(ci, 0), T2 - E_PRE, W2)],
            [("D", "rise", T1 - E_PRE, T2 - E_PRE), ("D", "fall", T2 - E_PRE, W2)]))
        # GATE->Q: close, change D, reopen (measured), one slot per output direction; a
        # circuit of their own, whose three edges do not cost the D slot time points
        # (the enable's closing-edge charge is taken before D changes)
        for lvl in (1, 0):
            w = {en: Wave(a).start(0.2e-9, na, AUXR).start(T1, a, s),
                 "D": Wave(1 - lvl).start(0.8e-9, lvl, AUXR)}
            caps = [(en, _dir(a), T1 - E_PRE, T2 - E_PRE), (en, _dir(na), 0.2e-9 - E_PRE, 0.8e-9 - E_PRE)]
            roles.append(DelayRole(en, _with_idle(ci, w), [
                Edge(en, _dir(a), T1, _outs(ci, lvl), T1 - E_PRE, T2 - E_PRE)],
                caps if lvl else [], group="g"))
        if "RESET_B" in ci.inputs:
            w = {en: Wave(a), "D": Wave(1), "RESET_B": Wave(0).start(T1, 1, s).start(T2, 0, s)}
            roles.append(DelayRole("RESET_B", _with_idle(ci, w), [
                Edge("RESET_B", "rise", T1, _outs(ci, 1), T1 - E_PRE, T2 - E_PRE),
                Edge("RESET_B", "fall", T2, _outs(ci, 0), T2 - E_PRE, W2)],
                [("RESET_B", "rise", T1 - E_PRE, T2 - E_PRE), ("RESET_B", "fall", T2 - E_PRE, W2)]))
        return roles
    if ci.kind == "gate":
        clk = Wave(0).start(T1, 1, s).start(T2, 0, s)
        roles = [DelayRole("CLK", _with_idle(ci, {"CLK": clk, "GATE": Wave(1)}), [
            Edge("CLK", "rise", T1, [("GCLK", "rise")], T1 - E_PRE, T2 - E_PRE),
            Edge("CLK", "fall", T2, [("GCLK", "fall")], T2 - E_PRE, W2)],
            [("CLK", "rise", T1 - E_PRE, T2 - E_PRE), ("CLK", "fall", T2 - E_PRE, W2)])]
        # CLK toggling with the gate closed: the energy a gated clock still costs
        clk = Wave(0).start(T1, 1, s).start(T2, 0, s)
        roles.append(DelayRole("CLK_off", _with_idle(ci, {"CLK": clk}), [
            Edge("CLK", "rise", T1, [], T1 - E_PRE, T2 - E_PRE),
            Edge("CLK", "fall", T2, [], T2 - E_PRE, W2)], loads=(0,)))
        # the enable pins' capacitance, CLK high (latch closed)
        for p in [q for q in ci.inputs if q != "CLK"]:
            w = {"CLK": Wave(1), p: Wave(0).start(T1, 1, s).start(T2, 0, s)}
            roles.append(DelayRole(f"cap_{p}", _with_idle(ci, w), [],
                                   [(p, "rise", T1 - E_PRE, T2 - E_PRE), (p, "fall", T2 - E_PRE, W2)],
                                   loads=(0,)))
        return roles
    if ci.kind == "domino":
        data = dom_data(ci)
        a0 = data[0]
        w = {"CLK": Wave(0).start(T1, 1, s).start(T2, 0, s),
             a0: Wave(0).start(T1 - AUXR, 1, AUXR).start(T2 - 1.5e-9, 0, AUXR), **dom_side(ci, a0)}
        roles = [DelayRole("CLK", _with_idle(ci, w), [
            Edge("CLK", "rise", T1, [("X", "rise")], T1 - AUXR - E_PRE, T2 - 1.55e-9),
            Edge("CLK", "fall", T2, [("X", "fall")], T2 - E_PRE, W2)],
            [("CLK", "rise", T1 - E_PRE, T2 - 1.55e-9), ("CLK", "fall", T2 - E_PRE, W2)], group="c")]
        # each input's arc in a slot of its own: CLK rises (evaluate), then A_k rises
        # (measured).  All eight slots switch at the same two times, so they share their
        # time points; no precharge in between (that would be two more edges for all).
        # (Starting in evaluate instead, CLK high in the operating point with the dynamic
        # node held high by .ic, saved 40 % of these time points but put domor8_dfd_1's
        # A -> X 10 % off: its diode foot is not where a CLK edge leaves it.)
        for a in data:
            w = {"CLK": Wave(0).start(0.4e-9, 1, AUXR), a: Wave(0).start(T1, 1, s), **dom_side(ci, a)}
            roles.append(DelayRole(a, _with_idle(ci, w), [
                Edge(a, "rise", T1, [("X", "rise")], T1 - E_PRE, T2 - E_PRE)],
                [(a, "rise", T1 - E_PRE, T2 - E_PRE)]))
        return roles
    return []


# ---------------------------------------------------------------- constraint roles

def cons_roles(ci: CellInfo, rc: float, rd: float) -> list[ConsRole]:
    """rc, rd: full ramps (s) of the related (clock) and the constrained pin."""
    P = Aff(0.0, 1.0)                # the bisected parameter itself
    roles = []
    if ci.kind == "flop":
        return flop_cons_roles(ci, rc, rd)
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        na = 1 - a
        close = {en: Wave(a).to(TC, na, rc)}
        for kind, sign in (("setup", -1), ("hold", +1)):
            for lvl in (1, 0):
                t = Aff(TC, sign)
                w = {**close, "D": Wave(1 - lvl).to(t, lvl, rd)}
                chk = (Check("capture", "Q", lvl, t, rd) if kind == "setup"
                       else Check("steady", "Q", 1 - lvl, t_from=Aff(0.7e-9)))
                roles.append(ConsRole(f"{kind}_{_dir(lvl)}", "D", en, _with_idle(ci, w), chk,
                                      -SPAN, SPAN, SPAN))
        for lvl in (1, 0):          # a pulse of the enable that must capture D
            w = {en: Wave(a).start(0.3e-9, na, AUXR).to(TP, a, rc).to(Aff(TP) + P, na, rc),
                 "D": Wave(1 - lvl).start(0.6e-9, lvl, AUXR)}
            roles.append(ConsRole(f"mpw_{lvl}", en, en, _with_idle(ci, w),
                                  Check("capture", "Q", lvl, Aff(TP), rc), rc, rc + PW_SPAN,
                                  rc + PW_SPAN))
        if "RESET_B" in ci.inputs:
            t = Aff(TC, -1)
            w = {**close, "D": Wave(1), "RESET_B": Wave(0).to(t, 1, rd)}
            roles.append(ConsRole("recovery", "RESET_B", en, _with_idle(ci, w),
                                  Check("capture", "Q", 1, t, rd), -SPAN, SPAN, SPAN))
            w = {**close, "D": Wave(1), "RESET_B": Wave(0).to(Aff(TC, 1), 1, rd)}
            roles.append(ConsRole("removal", "RESET_B", en, _with_idle(ci, w),
                                  Check("steady", "Q", 0, t_from=Aff(0.7e-9)), -SPAN, SPAN, SPAN))
            w = {en: Wave(a).start(0.3e-9, na, AUXR), "D": Wave(1),
                 "RESET_B": Wave(1).to(TP, 0, rc).to(Aff(TP) + P, 1, rc)}
            roles.append(ConsRole("mpw_rb", "RESET_B", "RESET_B", _with_idle(ci, w),
                                  Check("capture", "Q", 0, Aff(TP), rc), rc, rc + PW_SPAN,
                                  rc + PW_SPAN))
        return roles
    if ci.kind == "gate":
        clk = Wave(0).to(TC, 1, rc)      # and stays high: GCLK is checked to the end
        t_chk = TCHK
        for p in [q for q in ci.inputs if q != "CLK"]:
            for kind, sign in (("setup", -1), ("hold", +1)):
                for lvl in (1, 0):
                    w = {"CLK": clk, p: Wave(1 - lvl).to(Aff(TC, sign), lvl, rd)}
                    # the enable that must hold through the high phase: GCLK a full pulse
                    full = lvl if kind == "setup" else 1 - lvl
                    chk = (Check("capture", "GCLK", 1, Aff(TC), rc, t_chk=t_chk) if full
                           else Check("steady", "GCLK", 0, t_from=Aff(0.7e-9)))
                    roles.append(ConsRole(f"{kind}_{_dir(lvl)}", p, "CLK", _with_idle(ci, w), chk,
                                          -SPAN, SPAN, SPAN))
        w = {"CLK": Wave(0).start(0.4e-9, 1, AUXR).to(TP, 0, rc).to(Aff(TP) + P, 1, rc),
             "GATE": Wave(0).start(1.0e-9, 1, AUXR)}
        roles.append(ConsRole("mpw_lo", "CLK", "CLK", _with_idle(ci, w),
                              Check("capture", "GCLK", 1, Aff(TP) + P, rc), rc, rc + PW_SPAN,
                              rc + PW_SPAN))
        return roles
    if ci.kind == "domino":
        a0 = dom_data(ci)[0]
        side = dom_side(ci, a0)
        clk = Wave(0).to(TC, 1, rc)
        w = {"CLK": clk, a0: Wave(1).to(Aff(TC, -1), 0, rd), **side}
        roles.append(ConsRole("setup_fall", a0, "CLK", _with_idle(ci, w),
                              Check("steady", "X", 0, t_from=Aff(TC - rc / 2)), -SPAN, SPAN, SPAN))
        t_up = TC - rc / 2 - AUXR / 2      # A0 high when the clock ramp starts, not before:
        #                                     a footless cell would fight its precharge
        lo = t_up + AUXR / 2 + rd / 2 + 0.01e-9 - TC      # the fall may not start before the rise ends
        w = {"CLK": clk, a0: Wave(0).to(t_up, 1, AUXR).to(Aff(TC, 1), 0, rd), **side}
        roles.append(ConsRole("hold_fall", a0, "CLK", _with_idle(ci, w),
                              Check("capture", "X", 1, Aff(TC), rc), max(lo, -SPAN), SPAN, SPAN))
        w = {"CLK": Wave(0).to(TP, 1, rc).to(Aff(TP) + P, 0, rc),
             a0: Wave(0).to(TP - rc / 2 - AUXR / 2, 1, AUXR), **side}
        roles.append(ConsRole("mpw_hi", "CLK", "CLK", _with_idle(ci, w),
                              Check("peak", "X", 1, Aff(TP), rc), rc, rc + PW_SPAN, rc + PW_SPAN))
        w = {"CLK": Wave(1).to(TP, 0, rc).to(Aff(TP) + P, 1, rc),
             a0: Wave(1).start(0.3e-9, 0, AUXR), **side}
        # the CLK low width guarantees a full precharge: X, evaluated high before, is
        # within NEAR of 0 when the closing CLK edge crosses 50 % (the next evaluate
        # starts) and stays there (not merely low some time later, held by the keeper)
        roles.append(ConsRole("mpw_lo", "CLK", "CLK", _with_idle(ci, w),
                              Check("steady", "X", 0, t_from=Aff(TP) + P),
                              rc, rc + PW_SPAN, rc + PW_SPAN))
        return roles
    return []


# ---------------------------------------------------------------- flip-flops
# Rising-edge D flip-flops (df*): Q takes D at CLK's rising edge; RESET_B / SET_B
# (active low, asynchronous) force Q to 0 / 1.  Every run first loads a known Q with a
# CLK pulse (PRE), so that no role depends on the bistable start.  The pulse stays high
# until Q has crossed: the slave's feedback C4 takes Q, so a CLK fall before Q's 50 %
# point restores the old value (a 0.3 ns pulse lost it at ss into 58.6 and 151 fF).
# (rise, fall, D's loading edge, breakpoint) per kind of run; the delay runs' edges then
# come at T1F and T2F, the constraint runs keep TC with a +-SPAN_F bracket and pulse at TPF.
PRE = {"delay": (0.1e-9, 2.5e-9, 2.8e-9, 3.35e-9), "cons": (0.1e-9, 1.2e-9, 1.4e-9, 1.85e-9)}
T1F, T2F = 3.5e-9, 9.5e-9
SPAN_F = 1.2e-9         # setup/hold/recovery/removal (D's earliest ramp then starts after PRE)
TPF = 4.5e-9            # a measured pulse's leading edge (its ramp starts after PRE)


def _pre_clk(start: int = 0, kind: str = "cons") -> Wave:
    """CLK with the loading pulse: low-high-low (start 0), or high-low-high (start 1).
    The flat 'edge' at the breakpoint: without a time point there, one long step from
    the end of D's loading edge (supply current still flowing) to the measured edge put
    a ramp of supply current into the energy window (9 fC at one load)."""
    r, f, _, bp = PRE[kind]
    return Wave(start).start(r, 1 - start, AUXR).start(f, start, AUXR).start(bp, start, 0.01e-9)


def _pre_d(kind: str = "cons") -> float:
    return PRE[kind][2]


def flop_delay_roles(ci: CellInfo, s: float) -> list[DelayRole]:
    W2 = TEND - E_PRE
    roles = []
    # CLK -> Q, one slot per output direction: Q loaded with the complement, D changed
    # with CLK low, then the measured rising edge
    _, fall, d0, _ = PRE["delay"]
    for lvl in (1, 0):
        w = {"CLK": _pre_clk(0, "delay").start(T1F, 1, s), "D": Wave(1 - lvl).start(d0, lvl, AUXR)}
        caps = [("CLK", "rise", T1F - E_PRE, T2F - E_PRE),
                ("CLK", "fall", fall - E_PRE, d0 - E_PRE)]
        roles.append(DelayRole("CLK", _with_idle(ci, w), [
            Edge("CLK", "rise", T1F, _outs(ci, lvl), T1F - E_PRE, T2F - E_PRE)],
            caps if lvl else []))
    # asynchronous pins: the forced value from the other one, then released (no output edge)
    for p, q in ASYNC.items():
        if p not in ci.inputs:
            continue
        w = {"CLK": _pre_clk(0, "delay"), "D": Wave(1 - q), p: Wave(1).start(T1F, 0, s).start(T2F, 1, s)}
        roles.append(DelayRole(p, _with_idle(ci, w), [
            Edge(p, "fall", T1F, _outs(ci, q), T1F - E_PRE, T2F - E_PRE),
            Edge(p, "rise", T2F, [], T2F - E_PRE, W2)],
            [(p, "fall", T1F - E_PRE, T2F - E_PRE), (p, "rise", T2F - E_PRE, W2)]))
    # the data pins' capacitance and energy, CLK low (the master open)
    for p in [x for x in ci.inputs if x not in ASYNC and x != "CLK"]:
        w = {p: Wave(0).start(T1F, 1, s).start(T2F, 0, s)}
        roles.append(DelayRole(f"cap_{p}", _with_idle(ci, w), [
            Edge(p, "rise", T1F, [], T1F - E_PRE, T2F - E_PRE),
            Edge(p, "fall", T2F, [], T2F - E_PRE, W2)],
            [(p, "rise", T1F - E_PRE, T2F - E_PRE), (p, "fall", T2F - E_PRE, W2)], loads=(0,)))
    return roles


def flop_cons_roles(ci: CellInfo, rc: float, rd: float) -> list[ConsRole]:
    """Setup and hold of D on CLK's rising edge (capture: CLK -> Q no more than DEGRADE
    slower than with D far from the edge), minimum CLK pulse widths (high: the slave must
    pass the new value; low: the master must take it), recovery/removal and pulse width of
    RESET_B / SET_B."""
    P = Aff(0.0, 1.0)
    roles = []
    edge = _pre_clk().to(TC, 1, rc)
    for lvl in (1, 0):
        # setup: Q loaded 1-lvl, D moves to lvl s before the edge, Q must take lvl
        w = {"CLK": edge, "D": Wave(1 - lvl).to(Aff(TC, -1), lvl, rd)}
        roles.append(ConsRole(f"setup_{_dir(lvl)}", "D", "CLK", _with_idle(ci, w),
                              Check("capture", "Q", lvl, Aff(TC), rc), -SPAN_F, SPAN_F, SPAN_F))
    for lvl in (1, 0):
        # hold: D = 1-lvl through the edge (Q loaded lvl before), moving to lvl h after
        # it; Q must take 1-lvl
        w = {"CLK": edge, "D": Wave(lvl).start(_pre_d(), 1 - lvl, AUXR).to(Aff(TC, 1), lvl, rd)}
        roles.append(ConsRole(f"hold_{_dir(lvl)}", "D", "CLK", _with_idle(ci, w),
                              Check("capture", "Q", 1 - lvl, Aff(TC), rc), -SPAN_F, SPAN_F, SPAN_F))
    for lvl in (1, 0):
        # CLK high pulse (rising edge at TP): Q must take lvl and keep it
        w = {"CLK": _pre_clk().to(TPF, 1, rc).to(Aff(TPF) + P, 0, rc),
             "D": Wave(1 - lvl).start(_pre_d(), lvl, AUXR)}
        roles.append(ConsRole(f"mpw_hi{lvl}", "CLK", "CLK", _with_idle(ci, w),
                              Check("capture", "Q", lvl, Aff(TPF), rc), rc, rc + PW_SPAN, rc + PW_SPAN))
        # CLK low pulse (from high): the master must take lvl for the rising edge after it
        w = {"CLK": _pre_clk(1).to(TPF, 0, rc).to(Aff(TPF) + P, 1, rc),
             "D": Wave(1 - lvl).start(_pre_d(), lvl, AUXR)}
        roles.append(ConsRole(f"mpw_lo{lvl}", "CLK", "CLK", _with_idle(ci, w),
                              Check("capture", "Q", lvl, Aff(TPF) + P, rc), rc, rc + PW_SPAN,
                              rc + PW_SPAN))
    for p, q in ASYNC.items():
        if p not in ci.inputs:
            continue
        # recovery: released s before the edge, which must load D = 1-q
        w = {"CLK": Wave(0).to(TC, 1, rc), "D": Wave(1 - q), p: Wave(0).to(Aff(TC, -1), 1, rd)}
        roles.append(ConsRole(f"recovery_{p}", p, "CLK", _with_idle(ci, w),
                              Check("capture", "Q", 1 - q, Aff(TC), rc), -SPAN_F, SPAN_F, SPAN_F))
        # removal: released h after the edge, which then must not load D
        w = {"CLK": Wave(0).to(TC, 1, rc), "D": Wave(1 - q), p: Wave(0).to(Aff(TC, 1), 1, rd)}
        roles.append(ConsRole(f"removal_{p}", p, "CLK", _with_idle(ci, w),
                              Check("steady", "Q", q, t_from=Aff(0.7e-9)), -SPAN_F, SPAN_F, SPAN_F))
        # pulse width: Q loaded 1-q (D = 1-q), a pulse of p must force q for good
        w = {"CLK": _pre_clk(), "D": Wave(1 - q), p: Wave(1).to(TPF, 0, rc).to(Aff(TPF) + P, 1, rc)}
        roles.append(ConsRole(f"mpw_{p}", p, p, _with_idle(ci, w),
                              Check("capture", "Q", q, Aff(TPF), rc), rc, rc + PW_SPAN, rc + PW_SPAN))
    return roles


# ---------------------------------------------------------------- the session

def _n(x: str) -> str:
    return x.lower()


class Plan:
    """The slots of every clocked cell and the control lines that drive them.

    A transient evaluates every device of its circuit at every time point any part of
    the circuit needs, so each clocked cell's delay roles get a circuit of their own
    (their edges coincide) and each constraint role one more (a bisection moves its
    edge to a time no other role shares).  The circuits are small and load fast (the
    cut-down model file of urowlift.models); the session loads them one after the
    other, runs their loops and frees them."""

    def __init__(self, cells: list[CellInfo], vdd: float, steps: Steps = FAST,
                 points: set | None = None, cpoints: set | None = None):
        """points, cpoints: only these (slew, load) and (clock, data) index pairs, and no
        leakage or keeper margins (a sample, for the accuracy check); None: all."""
        self.vdd = vdd
        self.steps = steps
        self.points, self.cpoints = points, cpoints
        self.cons_done: dict[int, dict] = {}     # slot -> {(clock, data index): bracket low}
        self.cons_refs: dict[int, dict] = {}     # slot -> {trigger ramp (fs): point of its run}
        self.sample = points is not None or cpoints is not None
        self.cells = [c for c in cells if c.kind in ("latch", "gate", "domino", "flop")]
        self.slots: list[tuple[CellInfo, int, str, str]] = []   # (cell, role index, loop, circuit)
        for ci in self.cells:
            self.slots += [(ci, k, "delay", f"d{r.group or ('' if len(r.loads) == len(LOADS_X1) else '0')}_{ci.full}")
                           for k, r in enumerate(delay_roles(ci, 1e-10))]
        for ci in self.cells:
            for k in range(len(cons_roles(ci, 1e-10, 1e-10))):
                self.slots.append((ci, k, "cons", f"c{len(self.slots)}_{ci.full}"))

    def circuits(self) -> list[str]:
        return list(dict.fromkeys(c for *_, c in self.slots))

    def in_circuit(self, circ: str) -> list[int]:
        return [n for n, s in enumerate(self.slots) if s[3] == circ]

    def slots_of(self, ci: CellInfo) -> list[int]:
        return [n for n, s in enumerate(self.slots) if s[0] is ci]

    def delay_role(self, n: int, s: float) -> DelayRole | None:
        ci, k, loop, _ = self.slots[n]
        return delay_roles(ci, s)[k] if loop == "delay" else None

    def cons_role(self, n: int, rc: float, rd: float) -> ConsRole | None:
        ci, k, loop, _ = self.slots[n]
        return cons_roles(ci, rc, rd)[k] if loop == "cons" else None

    # -- netlists
    def netlist(self, ports_of, circ: str) -> list[str]:
        """ports_of(ci) -> (subckt name, port list) of the cell's bench copy."""
        out = []
        for n in self.in_circuit(circ):
            ci = self.slots[n][0]
            name, ports = ports_of(ci)
            net = {"VPWR": f"vdd{n}", "VPB": f"vdd{n}", "VGND": "0", "VNB": "0", "VSUBS": "0"}
            net.update({p: f"n{n}_{_n(p)}" for p in ci.inputs})
            net.update({p: f"o{n}_{_n(p)}" for p in ci.outputs})
            out.append(f"Vdd{n} vdd{n} 0 {self.vdd}")
            out.append(f"X{n} {' '.join(net.get(p, f'nc{n}_{p}') for p in ports)} {name}")
            for p, w in idle_waves(ci).items():
                out.append(f"V{n}_{_n(p)} n{n}_{_n(p)} 0 pwl({self._pwl(w)})")
            for p in ci.outputs:
                out.append(f"C{n}_{_n(p)} o{n}_{_n(p)} 0 {LOADS_X1[NOM_LOAD] * ci.drive}p")
        return out

    def circuit_files(self, head: list[str], ports_of, includes, work) -> list[str]:
        """Write one netlist per circuit (head: model/.temp/.option lines; includes(ci) ->
        the .include line of the cell) and return the control lines that load each in
        turn, run its loops (delay grid; or leakage, bisections, domino margins) and free it."""
        ctl = []
        for circ in self.circuits():
            slots = self.in_circuit(circ)
            ci, k, loop, _ = self.slots[slots[0]]
            text = [f"* urowlift characterize: {circ}", *head, includes(ci),
                    *self.netlist(ports_of, circ), ".end"]
            (work / f"{circ}.cir").write_text("\n".join(text) + "\n")
            ctl += [f"echo \"P {circ}\"", f"source {circ}.cir"]
            start = len(ctl)
            saves = self.saves(slots)
            ctl += ["save " + " ".join(saves[j:j + 16]) for j in range(0, len(saves), 16)]
            if loop == "delay":
                for si in range(len(SLEWS)):
                    for li in self.delay_role(slots[0], 1e-10).loads:
                        if self.sample and (si, li) not in (self.points or ()):
                            continue
                        ctl += self.delay_alters(si, li, slots)
                        ctl += [self.steps.delay_option(li), self.steps.tran(TEND)]
                        ctl += self.delay_measures(si, li, slots) + ["destroy all"]
            else:
                ctl.append(self.steps.cons_option())
                if not self.sample:
                    ctl += self.leak_control(slots)
                ctl += self.constraint_control(slots)
                if not self.sample:
                    ctl += self.margin_control(slots)
                ctl += self._forget(slots, ctl[start:])
            ctl.append("remcirc")
        return ctl

    def _forget(self, slots: list[int], lines: list[str]) -> list[str]:
        """Delete the vectors the circuit's loops left in the const plot, except the
        boundaries a later twin (see twin) still needs, and the boundaries of the twins
        that these slots were the last to need.  Every control line costs time in
        proportion to the vectors of the plot (0.35 ms a line with 3000 vectors): kept,
        they made the bisections of the last circuits several times slower."""
        names = {m.group(1) for x in lines for m in [re.match(r"let (\w+) =", x)] if m}
        later = {self.twin(n) for n in range(max(slots) + 1, len(self.slots))}
        keep = {f"pbp{n}" for n in slots if n in later}
        names |= {f"pbp{m}" for n in slots for m in [self.twin(n)] if m is not None and m not in later}
        names = sorted(names - keep)
        return ["setplot const"] + [f"unlet {' '.join(names[j:j + 20])}" for j in range(0, len(names), 20)]

    def saves(self, slots: list[int]) -> list[str]:
        """The vectors the loops read (saving only these keeps the session small)."""
        out = []
        for n in slots:
            ci = self.slots[n][0]
            out += [f"v(n{n}_{_n(p)})" for p in ci.inputs] + [f"i(v{n}_{_n(p)})" for p in ci.inputs]
            out += [f"v(o{n}_{_n(p)})" for p in ci.outputs] + [f"i(vdd{n})"]
            if ci.kind == "domino":
                out.append(f"v(x{n}.dyn)")
        return out

    def _pwl(self, w: Wave, var: str | None = None, p: float = 0.0) -> str:
        """PWL text; with var, times that depend on the parameter become $&var_j vectors
        (set by the lines _pwl_lets gives)."""
        toks = []
        for j, (t, lvl) in enumerate(w.points()):
            ts = f"$&{var}x{j}" if (var and t.b) else f"{t.at(p):.6g}"
            toks.append(f"{ts} {lvl * self.vdd:g}")
        return " ".join(toks)

    def _alter(self, n: int, waves: dict[str, Wave], var: str | None = None, p: float = 0.0,
               pvar: str = "") -> list[str]:
        lines = []
        for pin, w in waves.items():
            v = f"p{n}{_n(pin).replace('_', '')}"
            if var:
                lines += [f"let {v}x{j} = {t.expr(pvar)}" for j, (t, _) in enumerate(w.points()) if t.b]
            lines.append(f"alter @v{n}_{_n(pin)}[pwl] = [ {self._pwl(w, v if var else None, p)} ]")
        return lines

    def _load(self, n: int, load_pf: float) -> list[str]:
        ci = self.slots[n][0]
        return [f"alter c{n}_{_n(p)} = {load_pf * ci.drive:.6g}p" for p in ci.outputs]

    # -- delay loop
    def delay_alters(self, si: int, li: int, slots: list[int]) -> list[str]:
        s = ramp(SLEWS[si])
        ctl = []
        for n in slots:
            r = self.delay_role(n, s)
            if r is not None:
                ctl += self._alter(n, r.waves) + self._load(n, LOADS_X1[li])
        return ctl

    def delay_fields(self, r: DelayRole) -> list[tuple]:
        """Names of the values echoed per slot and grid point, in order."""
        f = []
        for j, e in enumerate(r.edges):
            for o, _ in e.outs:
                f += [("d", j, o), ("s", j, o)]
            f.append(("q", j))
        f += [("c", pin, d) for pin, d, _, _ in r.caps]
        return f

    def delay_measures(self, si: int, li: int, slots: list[int]) -> list[str]:
        s = ramp(SLEWS[si])
        v = self.vdd
        ctl = []
        for n in slots:
            r = self.delay_role(n, s)
            if r is None:
                continue
            names = []
            for j, e in enumerate(r.edges):
                td = f"td={e.t0 - 0.05e-9:.6g}"
                for o, od in e.outs:
                    y = f"v(o{n}_{_n(o)})"
                    lo, hi = (0.2, 0.8) if od == "rise" else (0.8, 0.2)
                    # NOSWITCH stays when the output never crosses (a meas that fails sets nothing)
                    ctl += [f"let d{j}{_n(o)}{n} = {NOSWITCH:g}", f"let s{j}{_n(o)}{n} = {NOSWITCH:g}",
                            f"meas tran d{j}{_n(o)}{n} trig v(n{n}_{_n(e.trig)}) val={v / 2} {td} "
                            f"{e.tdir}=1 targ {y} val={v / 2} {td} {od}=1",
                            f"meas tran s{j}{_n(o)}{n} trig {y} val={v * lo:.6g} {td} {od}=1 "
                            f"targ {y} val={v * hi:.6g} {td} {od}=1"]
                    names += [f"d{j}{_n(o)}{n}", f"s{j}{_n(o)}{n}"]
                ctl.append(f"meas tran q{j}x{n} integ i(vdd{n}) from={e.e_from:.6g} to={e.e_to:.6g}")
                names.append(f"q{j}x{n}")
            for k, (pin, _, a, b) in enumerate(r.caps):
                ctl.append(f"meas tran c{k}x{n} integ i(v{n}_{_n(pin)}) from={a:.6g} to={b:.6g}")
                names.append(f"c{k}x{n}")
            ctl.append(f"echo \"Q {n} {si} {li} " + " ".join(f"$&{x}" for x in names) + "\"")
        return ctl

    # -- leakage: one DC operating point, each slot of a cell in one of its states
    def leak_control(self, slots: list[int]) -> list[str]:
        if all(self.slots[n][0].kind == "flop" for n in slots):
            return self.flop_leak_control(slots)
        ctl = []
        for n in slots:
            ci, k = self.slots[n][:2]
            st = leak_states(ci)
            waves = idle_waves(ci)
            if k < len(st):
                waves.update({p: Wave(st[k][p]) for p in ci.inputs})
            ctl += self._alter(n, waves)
        ctl.append("op")
        for n in slots:
            ci, k = self.slots[n][:2]
            if k < len(leak_states(ci)):
                ctl += [f"let lk = i(vdd{n})", f"echo \"K {n} $&lk\""]
        ctl.append("destroy all")
        return ctl

    def flop_leak_control(self, slots: list[int]) -> list[str]:
        """A flip-flop's states have no unique DC solution (the operating point of a
        closed latch can settle at its metastable point, a crowbar current): the state is
        loaded in a transient instead (D from the start, the loading CLK pulse, CLK at
        its level from 2 ns) and the supply current averaged over its last 0.5 ns."""
        ctl = []
        for n in slots:
            ci, k = self.slots[n][:2]
            st = leak_states(ci)
            if k >= len(st):
                continue
            waves = idle_waves(ci)
            waves.update({p: Wave(st[k][p]) for p in ci.inputs if p != "CLK"})
            clk = _pre_clk()
            waves["CLK"] = clk.start(2e-9, 1, AUXR) if st[k]["CLK"] else clk
            ctl += self._alter(n, waves)
        # tmax 0.1 ns: with the delay grid's 1 ns no time point may fall in the window
        ctl.append(f"tran {self.steps.tstep:.6g} 3.2e-09 0 1e-10")
        for n in slots:
            ci, k = self.slots[n][:2]
            if k < len(leak_states(ci)):
                ctl += [f"meas tran lk{n} avg i(vdd{n}) from=2.5e-09 to=3e-09",
                        f"echo \"K {n} $&lk{n}\""]
        ctl.append("destroy all")
        return ctl

    # -- constraint loop
    def constraint_control(self, slots: list[int]) -> list[str]:
        """A pulse width depends on its own transition only: it is bisected once per
        related transition."""
        v = self.vdd
        # per slot, the boundary and the reference run's figures of each point (3 ci + di)
        ctl = ["setplot const"] + [f"let {x}{n} = vector({len(CSLEWS) ** 2}) * 0"
                                   for n in slots for x in ("pbp", "drefp", "srefp")]
        for ci_, cs in enumerate(CSLEWS):
            for di, ds in enumerate(CSLEWS):
                if self.sample and (ci_, di) not in (self.cpoints or ()):
                    continue
                rc, rd = ramp(cs), ramp(ds)
                roles = {n: self.cons_role(n, rc, rd) for n in slots}
                roles = {n: r for n, r in roles.items() if not (r.what.startswith("mpw") and di)}
                if not roles:
                    continue
                seeds, refs = {}, {}
                for n, r in roles.items():
                    seeds[n] = self._seed(n, ci_, di, r.lo)
                    self.cons_done.setdefault(n, {})[(ci_, di)] = r.lo
                    # the reference delay depends on the triggering edge's ramp only (the
                    # constrained edge is 2.5 ns away: 0.1 ps at most in make lib's runs):
                    # one reference run per slot and ramp
                    if r.check.kind in ("capture", "peak"):
                        known = self.cons_refs.setdefault(n, {})
                        key = round(r.check.trig_ramp * 1e15)
                        refs[n] = known.get(key)
                        known.setdefault(key, 3 * ci_ + di)
                ctl += self._cons_point(ci_, di, roles, v, seeds, refs)
        return ctl

    def _cons_point(self, ci_: int, di: int, roles: dict[int, ConsRole], v: float,
                    seeds: dict[int, tuple[str, float] | None] | None = None,
                    known: dict[int, int | None] | None = None) -> list[str]:
        """One constraint point: a reference run, then per slot a search for the parameter
        where the criterion's margin f (V, < 0 on a pass) crosses 0; see _search_next.
        known: per slot with a delay criterion, the point (3 ci + di) whose reference
        run it reuses, None to run it here."""
        seeds = seeds or {}
        known = known if known is not None else \
            {n: None for n, r in roles.items() if r.check.kind in ("capture", "peak")}
        ctl = ["setplot const"]
        # reference run (for the delay criteria): the constrained edge far away
        refs = [n for n, k in known.items() if k is None]
        for n in refs:
            ctl += self._alter(n, roles[n].waves, p=roles[n].ref)
        if refs:
            ctl.append(self.steps.tran(TEND_C))
        for n in refs:
            c = roles[n].check
            y = f"v(o{n}_{_n(c.out)})"
            td = c.trig50.at(roles[n].ref) - c.trig_ramp / 2 - 0.05e-9
            l90 = 0.9 if c.level else 0.1
            ctl += [f"meas tran r50x{n} when {y}={v / 2} {_dir(c.level)}=1 td={td:.6g}",
                    f"meas tran r90x{n} when {y}={v * l90:.6g} {_dir(c.level)}=1 td={td:.6g}"]
        ctl.append("setplot const")
        for n, r in roles.items():
            ctl += [f"let lo{n} = {r.lo:.6g}", f"let hi{n} = {r.hi:.6g}", f"let dref{n} = 0"]
        for n in refs:
            c = roles[n].check
            t0 = c.trig50.at(roles[n].ref) - c.trig_ramp / 2
            ctl += [f"let dref{n} = tran.r50x{n} - {t0:.6g}",
                    f"let sref{n} = abs(tran.r90x{n} - tran.r50x{n})",
                    f"let drefp{n}[{3 * ci_ + di}] = dref{n}", f"let srefp{n}[{3 * ci_ + di}] = sref{n}"]
        for n, k in known.items():
            if k is not None:
                ctl += [f"let dref{n} = drefp{n}[{k}]", f"let sref{n} = srefp{n}[{k}]"]
        for n, r in roles.items():
            ctl += [f"let hasl{n} = 0", f"let hash{n} = 0", f"let flo{n} = 0", f"let fhi{n} = 0",
                    f"let glo{n} = 0", f"let ghi{n} = 0", f"let side{n} = 0", f"let cnt{n} = 0",
                    f"let wref{n} = 0", f"let it{n} = 0"]
            if seeds.get(n):
                ctl += [f"let sd{n} = {seeds[n][0]}", f"let dst{n} = {seeds[n][1]:g}"]
            else:                    # no seed: the middle, then steps of a quarter bracket
                ctl += [f"let sd{n} = {(r.lo + r.hi) / 2:.6g}", f"let dst{n} = {(r.hi - r.lo) / 4:.6g}"]
        ctl += ["destroy all", "let go = 1", "while go > 0.5", "setplot const"]
        # one search step for every slot in the same transient
        for n, r in roles.items():
            c = r.check
            ctl += self._search_next(n)
            ctl += self._alter(n, r.waves, var=True, pvar=f"mid{n}")
            if c.kind in ("capture", "peak"):
                ctl += [f"let tq{n} = {c.trig50.expr(f'mid{n}')} - {c.trig_ramp / 2:.6g} + dref{n} "
                        f"+ {DEGRADE} * abs(dref{n})",
                        f"set tq{n} = \"$&tq{n}\"",
                        f"let ta{n} = tq{n} + 2 * sref{n}", f"set ta{n} = \"$&ta{n}\""]
            else:
                ctl += [f"let ta{n} = {c.t_from.expr(f'mid{n}')}", f"set ta{n} = \"$&ta{n}\""]
        ctl.append(self.steps.tran(TEND_C))
        hi90, lo10 = v * (1 - NEAR), v * NEAR
        for n, r in roles.items():
            c = r.check
            y = f"v(o{n}_{_n(c.out)})"
            if c.kind == "peak":
                ctl += [f"meas tran vq{n} find {y} at=$tq{n}",
                        f"let w{n} = time ge {TP:.6g}",
                        f"let wx{n} = vecmax({y} * w{n})"]
                continue
            if c.kind == "capture":
                ctl += [f"meas tran vq{n} find {y} at=$tq{n}", f"meas tran vc{n} find {y} at={c.t_chk:.6g}"]
            ctl.append(f"let w{n} = (time ge $ta{n}) * (time le {c.t_chk:.6g})")
            ctl.append(f"let wx{n} = vecmin({y} * w{n} + 10 * (1 - w{n}))" if c.level
                       else f"let wx{n} = vecmax({y} * w{n} - 10 * (1 - w{n}))")
        ctl.append("setplot const")
        for n, r in roles.items():
            c = r.check
            # the criterion's margins (V), each < 0 when it passes; f, the largest, < 0 on a pass
            if c.kind == "peak":
                terms = [f"{v / 2} - tran.vq{n}", f"{hi90:.6g} - tran.wx{n}"]
            elif c.kind == "capture" and c.level:
                terms = [f"{v / 2} - tran.vq{n}", f"{hi90:.6g} - tran.vc{n}", f"{hi90:.6g} - tran.wx{n}"]
            elif c.kind == "capture":
                terms = [f"tran.vq{n} - {v / 2}", f"tran.vc{n} - {lo10:.6g}", f"tran.wx{n} - {lo10:.6g}"]
            else:
                terms = [f"{hi90:.6g} - tran.wx{n}" if c.level else f"tran.wx{n} - {lo10:.6g}"]
            ctl.append(f"let f{n} = {terms[0]}")
            for t in terms[1:]:
                ctl += [f"let g{n} = {t}", f"if g{n} gt f{n}", f"let f{n} = g{n}", "end"]
            # g: f with the Illinois halving of an end that stayed twice in a row
            ctl += [f"let it{n} = it{n} + 1",
                    f"if f{n} lt 0", f"let hi{n} = mid{n}", f"let fhi{n} = f{n}", f"let hash{n} = 1",
                    f"if side{n} gt 1.5", f"let glo{n} = glo{n} / 2", "end",
                    f"let ghi{n} = f{n}", f"let side{n} = 2",
                    "else", f"let lo{n} = mid{n}", f"let flo{n} = f{n}", f"let hasl{n} = 1",
                    f"if side{n} lt 1.5", f"if side{n} gt 0.5", f"let ghi{n} = ghi{n} / 2", "end", "end",
                    f"let glo{n} = f{n}", f"let side{n} = 1", "end"]
        ctl += ["destroy all", "let go = 0"]
        for n in roles:
            # done: the bracket is under TOL (not when a margin is merely near 0: it can stay
            # near 0 over several ps, ss dlrtp_1 recovery, 5 ps off)
            ctl += [f"if hi{n} - lo{n} gt {TOL:g}", f"if it{n} lt {MAXIT}", "let go = 1", "end", "end"]
        ctl.append("end")
        # the boundary: where the margin crosses 0, linear between the bracket's ends (both
        # simulated); else its passing end
        ctl.append("setplot const")
        for n in roles:
            ctl += [f"let pb{n} = hi{n}", f"if hasl{n} * hash{n} gt 0.5",
                    f"let pb{n} = lo{n} + (hi{n} - lo{n}) * flo{n} / (flo{n} - fhi{n})", "end",
                    f"let pbp{n}[{3 * ci_ + di}] = pb{n}",
                    f"echo \"C {n} {ci_} {di} $&hi{n} $&lo{n} $&dref{n} $&pb{n} $&it{n}\""]
        return ctl

    def twin(self, n: int) -> int | None:
        """The same constraint role of the same cell in the other library, if its slot
        comes earlier in the session (urow333 is urow272 retargeted: their boundaries
        differ by a few ps)."""
        if not hasattr(self, "_twins"):
            first: dict = {}
            self._twins = {}
            for i, (ci, k, loop, _) in enumerate(self.slots):
                key = (ci.name, k, loop)
                if key in first and self.slots[first[key]][0].lib != ci.lib:
                    self._twins[i] = first[key]
                first.setdefault(key, i)
        return self._twins.get(n)

    def _seed(self, n: int, ci_: int, di: int, lo: float) -> tuple[str, float] | None:
        """Where slot n's search at (ci_, di) starts and its first step: an expression of
        the boundaries (pbp<n>[3 ci + di]) of points already done.  Best, the twin's
        (see twin) at the same point.  Else the neighbours: the boundary moves with the
        clock and the data transition nearly independently, so (ci-1, di), (ci, di-1) and
        (ci-1, di-1) predict it; with fewer, the nearest one (shifted as its bracket
        differs: a pulse width's bracket starts at its ramp)."""
        m = self.twin(n)
        tw = self.cons_done.get(m, {}) if m is not None else {}
        done = self.cons_done.get(n, {})

        def pb(k):
            return f"pbp{n}[{3 * k[0] + k[1]}]"
        a, b, c = (ci_ - 1, di), (ci_, di - 1), (ci_ - 1, di - 1)
        if (ci_, di) in tw:
            # the twin's boundary plus the difference between the two at the neighbours
            def e(k):
                return f"(pbp{n}[{3 * k[0] + k[1]}] - pbp{m}[{3 * k[0] + k[1]}])"
            near = [k for k in (a, b, c) if k in done and k in tw]
            if len(near) == 3:
                return f"pbp{m}[{3 * ci_ + di}] + {e(a)} + {e(b)} - {e(c)}", TWIN_STEP
            if near:
                return f"pbp{m}[{3 * ci_ + di}] + {e(near[0])}", TWIN_STEP
            return f"pbp{m}[{3 * ci_ + di}]", SEED_STEP
        if a in done and b in done and c in done:
            return f"{pb(a)} + {pb(b)} - {pb(c)}", SEED_STEP
        for k in (b, a) + tuple(reversed(list(done))):
            if k in done:
                return f"{pb(k)} + {lo - done[k]:.6g}", SEED_STEP
        return None

    def _search_next(self, n: int) -> list[str]:
        """Control lines that set mid<n>, the next parameter of slot n's search for the
        boundary inside [lo, hi] (the bracket; hasl/hash: that end was simulated).
        First the seed (see _seed; without one the middle), then steps away from it that
        double (from the seed's step) until the boundary is bracketed, never past the
        bracket's ends.  Then regula falsi with the Illinois rule (the margin of an end
        that stayed twice is halved), kept at least 0.4 TOL inside the bracket (so that
        a good estimate gives a bracket under TOL next); a bisection instead whenever two
        steps did not halve the bracket or both ends' margins are beyond FSAT x VDD (a
        margin that jumps).  The search stops when the bracket is under TOL; the
        boundary is then the linear interpolation of the margin between its ends, as
        with plain bisection."""
        lo, hi, m = f"lo{n}", f"hi{n}", f"mid{n}"
        return [
            f"if hasl{n} * hash{n} gt 0.5",
            f"if cnt{n} lt 0.5", f"let wref{n} = {hi} - {lo}", "end",
            f"let cnt{n} = cnt{n} + 1",
            f"let {m} = {lo} + ({hi} - {lo}) * glo{n} / (glo{n} - ghi{n})",
            # both ends far from the boundary (a margin that jumps): bisection
            f"if abs(flo{n}) gt {FSAT * self.vdd:.6g}", f"if abs(fhi{n}) gt {FSAT * self.vdd:.6g}",
            f"let {m} = ({lo} + {hi}) / 2", "end", "end",
            f"if cnt{n} gt 2.5",
            f"if {hi} - {lo} gt 0.5 * wref{n}", f"let {m} = ({lo} + {hi}) / 2", "end",
            f"let wref{n} = {hi} - {lo}", f"let cnt{n} = 1", "end",
            f"let dm{n} = {0.4 * TOL:g}",
            f"if dm{n} gt 0.5 * ({hi} - {lo})", f"let dm{n} = 0.5 * ({hi} - {lo})", "end",
            f"if {m} lt {lo} + dm{n}", f"let {m} = {lo} + dm{n}", "end",
            f"if {m} gt {hi} - dm{n}", f"let {m} = {hi} - dm{n}", "end",
            "else",
            f"if it{n} lt 0.5",
            f"let {m} = sd{n}",
            f"if {m} lt {lo} + {0.4 * TOL:g}", f"let {m} = {lo} + {0.4 * TOL:g}", "end",
            f"if {m} gt {hi} - {TOL:g}", f"let {m} = ({lo} + {hi}) / 2", "end",
            "else",
            f"if hash{n} gt 0.5",
            f"let {m} = {hi} - dst{n}",
            f"if {m} lt {lo} + {0.4 * TOL:g}", f"let {m} = {lo} + {0.4 * TOL:g}", "end",
            "else",
            f"let {m} = {lo} + dst{n}",
            f"if {m} gt {hi} - {0.4 * TOL:g}", f"let {m} = {hi} - {0.4 * TOL:g}", "end",
            "end",
            f"let dst{n} = 2 * dst{n}",
            "end",
            "end"]

    # -- domino keeper margins
    def margin_control(self, slots: list[int]) -> list[str]:
        """Domino keeper margins, in the cell's first constraint slot.  Unity noise gain:
        the first amplitude of the UNG_STEP grid whose peak at X reaches the amplitude,
        found by bisection over the grid (the peak minus the amplitude changes sign once:
        X stays low, then switches); the two grid points around it are echoed, as a
        sweep of the whole grid would give them."""
        v = self.vdd
        ctl = []
        for n in slots:
            ci, k = self.slots[n][:2]
            if ci.kind != "domino" or k:
                continue
            a0 = _n(dom_data(ci)[0])
            ctl += self._alter(n, {**idle_waves(ci), **dom_side(ci, dom_data(ci)[0])})
            ctl += self._load(n, UNG_LOAD * 1e12)
            # unity noise gain: a 50 ps-edged, 200 ps-topped pulse on A0 0.2 ns into evaluate
            ctl += ["setplot const", "let glo = 0", f"let ghi = {len(self.ung_amps()) + 1}",
                    "let ulo = 0", "let uhi = 0", "while ghi - glo > 1",
                    "setplot const", "let gm = floor((glo + ghi) / 2)", f"let ga = gm * {UNG_STEP}",
                    f"alter @v{n}_clk[pwl] = [ 0 0 1e-09 0 1.05e-09 {v:g} ]",
                    f"alter @v{n}_{a0}[pwl] = [ 0 0 1.2e-09 0 1.25e-09 $&ga 1.45e-09 $&ga 1.5e-09 0 ]",
                    self.steps.tran(3e-9), f"meas tran u{n} max v(o{n}_x) from=1e-09 to=3e-09",
                    "setplot const", f"if tran.u{n} ge ga", "let ghi = gm", f"let uhi = tran.u{n}",
                    "else", "let glo = gm", f"let ulo = tran.u{n}", "end", "destroy all", "end",
                    f"echo \"G {n} $&glo $&ulo $&ghi $&uhi\""]
            # charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse in cycle 2
            clk = "0 0 1e-09 0 1.05e-09 {v} 2e-09 {v} 2.05e-09 0 3e-09 0 3.05e-09 {v}".format(v=f"{v:g}")
            a0w = ("0 0 8e-10 0 8.5e-10 {v} 2e-09 {v} 2.05e-09 0 3.2e-09 0 3.225e-09 {h} 3.275e-09 {h} "
                  "3.3e-09 0").format(v=f"{v:g}", h=f"{v / 2:g}")
            ctl += [f"alter @v{n}_clk[pwl] = [ {clk} ]", f"alter @v{n}_{a0}[pwl] = [ {a0w} ]",
                    self.steps.tran(4e-9),
                    f"meas tran h0x{n} find v(x{n}.dyn) at=2.95e-09",
                    f"meas tran h1x{n} min v(x{n}.dyn) from=3e-09 to=4e-09",
                    f"meas tran h2x{n} max v(o{n}_x) from=3e-09 to=4e-09",
                    f"echo \"H {n} $&h0x{n} $&h1x{n} $&h2x{n}\"", "destroy all"]
        return ctl

    def ung_amps(self) -> list[float]:
        """The unity-noise-gain amplitude grid (V): UNG_STEP .. VDD."""
        return [round(UNG_STEP * a, 3) for a in range(1, int(round(self.vdd / UNG_STEP)) + 1)]

    # -- results
    def parse(self, log: str) -> dict:
        res: dict = {"delay": {}, "leak": {}, "cons": {}, "ung": {}, "share": {}}
        for line in log.splitlines():
            t = line.split()
            if not t or t[0] not in ("Q", "K", "C", "G", "H") or not t[1:2] or not t[1].isdigit():
                continue
            n = int(t[1])
            if t[0] == "Q":
                res["delay"].setdefault(n, {})[(int(t[2]), int(t[3]))] = \
                    [None if float(x) >= NOSWITCH else float(x) for x in t[4:]]
            elif t[0] == "K":
                res["leak"][n] = float(t[2])
            elif t[0] == "C":
                res["cons"].setdefault(n, {})[(int(t[2]), int(t[3]))] = tuple(float(x) for x in t[4:9])
            elif t[0] == "G":          # the bisection's last grid points below and at the gain 1
                amps = self.ung_amps()
                for i, u in ((int(float(t[2])), float(t[3])), (int(float(t[4])), float(t[5]))):
                    if 1 <= i <= len(amps):
                        res["ung"].setdefault(n, []).append((amps[i - 1], u))
            else:
                res["share"][n] = tuple(float(x) for x in t[2:5])
        return res

    def rows(self, res: dict, n: int) -> int:
        """How many input transitions (from the smallest) slot n has complete, every load's
        output edge measured: a slower one where some output does not switch is left out
        of the tables, and the pin's max_transition says so (liberty_seq)."""
        pts = res["delay"].get(n, {})
        r = self.delay_role(n, 1e-10)
        k = 0
        while k < len(SLEWS) and all(pts.get((k, li)) is not None and None not in pts[(k, li)]
                                     for li in r.loads):
            k += 1
        return k

    def check(self, res: dict, where: str) -> list[str]:
        """Every expected figure is there; returns notes on bisections that hit a bracket end."""
        notes = []
        for n, (ci, k, *_) in enumerate(self.slots):
            r = self.delay_role(n, 1e-10)
            if r is not None:
                pts = res["delay"].get(n, {})
                want = len(self.delay_fields(r))
                npts = len(SLEWS) * len(r.loads) if not self.sample else \
                    sum(1 for si, li in (self.points or ()) if li in r.loads)
                if len(pts) != npts or any(len(x) != want for x in pts.values()):
                    raise RuntimeError(f"{where}: {ci.full} slot {n} ({r.arc}): delay points missing")
                nr = self.rows(res, n) if not self.sample else len(SLEWS)
                if nr < len(SLEWS):
                    # a cell that stops switching inside the range the library promises
                    # (chargrid.SLEWS x LOADS_X1) fails: no table is cut to hide it
                    bad = sorted(p for p, x in pts.items() if None in x)
                    raise RuntimeError(f"{where}: {ci.full} {r.arc}: the output does not switch "
                                       f"at (slew, load) index {bad} inside the promised range "
                                       f"(input transitions to {SLEWS[-1]} ns): fix the cell")
            for ci_, cs in enumerate(CSLEWS):
                for di, ds in enumerate(CSLEWS):
                    c = self.cons_role(n, ramp(cs), ramp(ds))
                    if c is None or (c.what.startswith("mpw") and di):
                        continue
                    if self.sample and (ci_, di) not in (self.cpoints or ()):
                        continue
                    got = res["cons"].get(n, {}).get((ci_, di))
                    if got is None:
                        raise RuntimeError(f"{where}: {ci.full} {c.what} ({ci_},{di}) missing")
                    step = TOL
                    if got[0] > c.hi - 1.5 * step:
                        raise RuntimeError(f"{where}: {ci.full} {c.what} never passes at "
                                           f"({cs}, {ds}) ns: see the check in char_seq")
                    if got[0] < c.lo + 1.5 * step and not c.what.startswith("mpw"):
                        notes.append(f"{ci.full} {c.what} ({cs}, {ds}) ns: passes at the bracket "
                                     f"end {c.lo * 1e9:.3f} ns (an upper bound)")
        return notes
