"""Liberty groups and Verilog timing models of the clocked cells, from the
figures char_seq measures.  The forms follow the kit's sky130_fd_sc_hd
Liberty: latch groups with enable/data_in/clear, combinational D->Q and
rising_edge (falling_edge) GATE->Q arcs, setup/hold on the closing edge;
clock gates as clock_gating_integrated_cell with a statetable and the
internal node M0; domino OR8 with rising_edge/falling_edge CLK->X,
combinational_rise A->X and setup/hold of the inputs on CLK (setup_rising, hold_rising);
flip-flops as ff groups (clocked_on, next_state, clear/preset) with rising_edge
CLK->Q, clear/preset arcs, setup/hold_rising of D, recovery/removal_rising of
RESET_B / SET_B and min_pulse_width of CLK and of the asynchronous pins."""
from __future__ import annotations

from . import liberty as libread
from .char_seq import ASYNC, CSLEWS, NOM_LOAD, Plan, enable_pin, leak_states
from .chargrid import LOADS_X1, SLEWS, CellInfo, indent, pg_pins, table

UNG_ATTR = "urowlift_ung_v"
SHARE_ATTRS = ("urowlift_share_droop_mv", "urowlift_share_x_peak_mv")


def header() -> list[str]:
    """Templates (and the domino margin attributes) for the library header."""
    return ["  lu_table_template (\"constraint_3x3\") {",
            "    variable_1 : related_pin_transition;", "    variable_2 : constrained_pin_transition;",
            "    index_1 (\"1, 2, 3\");", "    index_2 (\"1, 2, 3\");", "  }",
            "  lu_table_template (\"width_3\") {",
            "    variable_1 : related_pin_transition;", "    index_1 (\"1, 2, 3\");", "  }",
            "  power_lut_template (\"energy_7\") {",
            "    variable_1 : input_transition_time;", "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");", "  }",
            f"  define ({UNG_ATTR}, cell, float);",
            *[f"  define ({a}, cell, float);" for a in SHARE_ATTRS]]


class Figures:
    """One clocked cell's results at one corner, as Liberty tables."""

    def __init__(self, ci: CellInfo, plan: Plan, res: dict, vdd: float):
        self.ci, self.plan, self.res, self.vdd = ci, plan, res, vdd
        self.slots = plan.slots_of(ci)
        lk = [res["leak"][n] for n in self.slots if n in res["leak"]]
        self.ileak = sum(lk) / len(lk)            # A, negative (into the source)

    def delay_slots(self, arc: str) -> list[tuple[int, "DelayRole"]]:
        """The slots measuring the arc (a latch's GATE->Q has one per output direction)."""
        out = [(n, r) for n in self.slots
               if (r := self.plan.delay_role(n, 1e-10)) is not None and r.arc == arc]
        if not out:
            raise KeyError(f"{self.ci.full}: no delay role {arc}")
        return out

    def _grid(self, n: int, key: tuple, f=lambda x, li: x) -> list[list[float]]:
        fields = self.plan.delay_fields(self.plan.delay_role(n, 1e-10))
        k = fields.index(key)
        pts = self.res["delay"][n]
        loads = self.plan.delay_role(n, 1e-10).loads
        return [[f(pts[(si, li)][k], li) for li in loads] for si in range(self.plan.rows(self.res, n))]

    def max_transition(self, pin: str) -> float:
        """The slowest input transition at which every arc from pin was measured (ns)."""
        nr = [self.plan.rows(self.res, n) for n in self.slots
              if (r := self.plan.delay_role(n, 1e-10)) is not None and r.arc == pin]
        return SLEWS[min(nr) - 1] if nr else SLEWS[-1]

    def arc(self, arc: str, out: str) -> dict[str, list]:
        """cell_rise/cell_fall/rise_transition/fall_transition (ns) of out after the arc's edges."""
        t = {}
        for n, r in self.delay_slots(arc):
            for j, e in enumerate(r.edges):
                for o, od in e.outs:
                    if o == out:
                        t[f"cell_{od}"] = self._grid(n, ("d", j, o), lambda x, li: x * 1e9)
                        t[f"{od}_transition"] = self._grid(n, ("s", j, o), lambda x, li: x * 1e9)
        return t

    def energy(self, arc: str) -> dict[str, list]:
        """rise_power/fall_power (pJ) by the direction of the cell's first output; an
        edge that switches no output gives its input-pin energy under the input's direction."""
        loads = [l * self.ci.drive * 1e-12 for l in LOADS_X1]
        out = {}
        for n, r in self.delay_slots(arc):
            for j, e in enumerate(r.edges):
                dt = e.e_to - e.e_from
                # the load's C V^2 comes from VPWR on a rising output: the tool counts it
                sw = self.vdd ** 2 * sum(1 for _, d in e.outs if d == "rise")

                def f(q, li, dt=dt, sw=sw):
                    return (-(q - self.ileak * dt) * self.vdd - sw * loads[li]) * 1e12
                key = f"{(e.outs[0][1] if e.outs else e.tdir)}_power"
                out[key] = self._grid(n, ("q", j), f)
        return out

    def caps(self) -> dict[str, tuple[float, float]]:
        """pin -> (rise, fall) capacitance (pF): input charge over the swept edges at the
        smallest load, averaged over the input transitions."""
        got: dict[str, dict[str, float]] = {}
        for n in self.slots:
            r = self.plan.delay_role(n, 1e-10)
            if r is None:
                continue
            for pin, d, _, _ in r.caps:
                g = self._grid(n, ("c", pin, d), lambda x, li: abs(x) / self.vdd * 1e12)
                got.setdefault(pin, {})[d] = sum(row[0] for row in g) / len(g)
        return {p: (v.get("rise", v.get("fall")), v.get("fall", v.get("rise"))) for p, v in got.items()}

    def cons(self, what: str, pin: str | None = None) -> list[list[float]]:
        """3 x 3 (related x constrained transition) of a bisected figure (ns)."""
        for n in self.slots:
            c = self.plan.cons_role(n, 1e-10, 1e-10)
            if c is not None and c.what == what and (pin is None or c.pin == pin):
                v = self.res["cons"][n]
                cols = 1 if what.startswith("mpw") else len(CSLEWS)     # a width: one column
                # (hi, lo, dref, boundary): the boundary, interpolated inside [lo, hi]
                return [[v[(i, j)][3] * 1e9 for j in range(cols)] for i in range(len(CSLEWS))]
        raise KeyError(f"{self.ci.full}: no constraint {what} {pin or ''}")

    def width(self, *whats: str) -> list[float]:
        """Minimum pulse width (ns) per related transition: the largest of the roles."""
        rows = [self.cons(w) for w in whats]
        return [max(r[i][0] for r in rows) for i in range(len(CSLEWS))]

    def leakage(self) -> list[str]:
        states = leak_states(self.ci)
        lines, vals = [], []
        for n in self.slots:
            k = self.plan.slots[n][1]
            if n in self.res["leak"]:
                s = states[k]
                w = "&".join(p if s[p] else f"!{p}" for p in self.ci.inputs + self.ci.outputs if p in s)
                nw = abs(self.res["leak"][n]) * self.vdd * 1e9
                vals.append(nw)
                lines += ["  leakage_power () {", f"    value : {nw:.6f};", f"    when : \"{w}\";", "  }"]
        return [f"  cell_leakage_power : {sum(vals) / len(vals):.6f};"] + lines

    def ung(self) -> float | None:
        pts = sorted(p for n in self.slots for p in self.res["ung"].get(n, []))
        for (a0, v0), (a1, v1) in zip(pts, pts[1:]):
            if v0 < a0 and v1 >= a1:
                f0, f1 = v0 - a0, v1 - a1
                return a0 + (a1 - a0) * (-f0) / (f1 - f0)
        return None

    def share(self) -> tuple[float, float] | None:
        for n in self.slots:
            if n in self.res["share"]:
                v0, vmin, vx = self.res["share"][n]
                return (v0 - vmin) * 1e3, vx * 1e3
        return None


def _timing(related: str, ttype: str, sense: str | None, tabs: dict, loads) -> list[str]:
    out = ["timing () {", f"  related_pin : \"{related}\";"]
    if sense:
        out.append(f"  timing_sense : {sense};")
    out.append(f"  timing_type : {ttype};")
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if k in tabs:
            out += indent(table(k, "delay_7x7", SLEWS[:len(tabs[k])], loads, tabs[k]), 2)
    return out + ["}"]


def _constraint(related: str, ttype: str, rise=None, fall=None) -> list[str]:
    out = ["timing () {", f"  related_pin : \"{related}\";", f"  timing_type : {ttype};"]
    for k, g in (("rise_constraint", rise), ("fall_constraint", fall)):
        if g is not None:
            out += indent(table(k, "constraint_3x3", CSLEWS, CSLEWS, g), 2)
    return out + ["}"]


def _width(related: str, rise=None, fall=None) -> list[str]:
    out = ["timing () {", f"  related_pin : \"{related}\";", "  timing_type : min_pulse_width;"]
    for k, g in (("rise_constraint", rise), ("fall_constraint", fall)):
        if g is not None:
            out += indent(table(k, "width_3", CSLEWS, None, g), 2)
    return out + ["}"]


def _power(related: str, tabs: dict, loads, when: str | None = None) -> list[str]:
    out = ["internal_power () {", f"  related_pin : \"{related}\";"]
    if when:
        out.append(f"  when : \"{when}\";")
    for k in ("rise_power", "fall_power"):
        if k in tabs:
            out += indent(table(k, "energy_7x7", SLEWS[:len(tabs[k])], loads, tabs[k]), 2)
    return out + ["}"]


def _pin(name: str, body: list[str]) -> list[str]:
    return [f"  pin (\"{name}\") {{"] + indent(body, 4) + ["    related_power_pin : \"VPWR\";",
                                                         "    related_ground_pin : \"VGND\";", "  }"]


def _in_pin(fg: Figures, p: str, extra: list[str], clock: bool = False) -> list[str]:
    r, f = fg.caps()[p]
    body = ["direction : input;", f"capacitance : {(r + f) / 2:.6f};", f"rise_capacitance : {r:.6f};",
            f"fall_capacitance : {f:.6f};", f"max_transition : {fg.max_transition(p):g};"]
    if clock:
        body.insert(1, "clock : true;")
    return _pin(p, body + extra)


def cell_groups(ci: CellInfo, plan: Plan, res: dict, vdd: float) -> list[str]:
    """Lines of the cell's group after area (leakage, function, pins); indented by 2."""
    fg = Figures(ci, plan, res, vdd)
    loads = [l * ci.drive for l in LOADS_X1]
    maxcap = [f"max_capacitance : {loads[-1]:.6f};"]
    out = fg.leakage()
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        close = "falling" if a else "rising"
        rb = "RESET_B" in ci.inputs
        out += ["  latch (\"IQ\", \"IQ_N\") {", f"    enable : \"{'' if a else '!'}{en}\";",
                "    data_in : \"D\";"] + (["    clear : \"!RESET_B\";"] if rb else []) + ["  }"]
        out += pg_pins()
        out += _in_pin(fg, "D", _constraint(en, f"setup_{close}", fg.cons("setup_rise"), fg.cons("setup_fall"))
                       + _constraint(en, f"hold_{close}", fg.cons("hold_rise"), fg.cons("hold_fall")))
        mpw = fg.width("mpw_1", "mpw_0")
        out += _in_pin(fg, en, _width(en, rise=mpw) if a else _width(en, fall=mpw), clock=True)
        if rb:
            out += _in_pin(fg, "RESET_B", _constraint(en, f"recovery_{close}", rise=fg.cons("recovery"))
                           + _constraint(en, f"removal_{close}", rise=fg.cons("removal"))
                           + _width("RESET_B", fall=fg.width("mpw_rb")))
        for o in ci.outputs:
            inv = o == "Q_N"
            body = ["direction : output;", f"function : \"{'IQ_N' if inv else 'IQ'}\";", *maxcap]
            body += _timing("D", "combinational", "negative_unate" if inv else "positive_unate",
                            fg.arc("D", o), loads)
            body += _timing(en, "rising_edge" if a else "falling_edge", "non_unate", fg.arc(en, o), loads)
            if rb:
                body += _timing("RESET_B", "clear", "negative_unate" if inv else "positive_unate",
                                fg.arc("RESET_B", o), loads)
            if not inv:
                for arc in ["D", en] + (["RESET_B"] if rb else []):
                    body += _power(arc, fg.energy(arc), loads)
            out += _pin(o, body)
        return out
    if ci.kind == "gate":
        ens = [p for p in ci.inputs if p != "CLK"]
        scan = "SCE" in ens
        out.append(f"  clock_gating_integrated_cell : \"latch_posedge{'_precontrol' if scan else ''}\";")
        out += pg_pins()
        off = fg.energy("CLK_off")
        off1 = {k: [row[0] for row in g] for k, g in off.items()}      # GCLK quiet: no load
        clk_pw = ["internal_power () {", f"  when : \"{'&'.join('!' + p for p in ens)}\";"]
        for k in ("rise_power", "fall_power"):
            clk_pw += indent(table(k, "energy_7", SLEWS[:len(off1[k])], None, off1[k]), 2)
        clk_pw.append("}")
        out += _in_pin(fg, "CLK", ["clock_gate_clock_pin : true;"] + clk_pw
                       + _width("CLK", fall=fg.width("mpw_lo")), clock=True)
        for p in ens:
            tag = "clock_gate_test_pin" if p == "SCE" else "clock_gate_enable_pin"
            out += _in_pin(fg, p, [f"{tag} : true;"]
                           + _constraint("CLK", "setup_rising", fg.cons("setup_rise", p), fg.cons("setup_fall", p))
                           + _constraint("CLK", "hold_rising", fg.cons("hold_rise", p), fg.cons("hold_fall", p)))
        body = ["direction : output;", "clock_gate_out_pin : true;", "state_function : \"(CLK*M0)\";", *maxcap]
        body += _timing("CLK", "combinational", "positive_unate", fg.arc("CLK", "GCLK"), loads)
        body += _power("CLK", fg.energy("CLK"), loads)
        out += _pin("GCLK", body)
        out += ["  pin (\"M0\") {", "    direction : internal;", "    internal_node : \"M0\";", "  }"]
        rows = ([f"L {' '.join('L' * 1 for _ in ens)} : - : L"]
                + [f"L {' '.join('H' if (v >> (len(ens) - 1 - i)) & 1 else 'L' for i in range(len(ens)))} : - : H"
                   for v in range(1, 1 << len(ens))]
                + [f"H {' '.join('-' for _ in ens)} : - : N"])
        out += [f"  statetable (\"CLK {' '.join(ens)}\", \"M0\") {{", f"    table : \"{', '.join(rows)}\";", "  }"]
        return out
    if ci.kind == "flop":
        return out + flop_groups(ci, fg, loads, maxcap)
    if ci.kind == "domino":
        ung, share = fg.ung(), fg.share()
        if ung is not None:
            out.insert(0, f"  {UNG_ATTR} : {ung:.4f};")
        if share is not None:
            out[:0] = [f"  {a} : {v:.2f};" for a, v in zip(SHARE_ATTRS, share)]
        out += pg_pins()
        data = [p for p in ci.inputs if p != "CLK"]
        # A0's bisections stand for every input (the same PDN device each).
        # setup/hold_rising, not non_seq_*: OpenSTA pairs a non-sequential check
        # with the related pin's edge of the launching cycle, so an input from a
        # latch that opens on the falling edge was checked against the rising
        # edge before it (-2.6 ns in the allcells block); the inputs must be
        # stable at the evaluate edge, a sequential check on the clock pin CLK
        su, ho = fg.cons("setup_fall"), fg.cons("hold_fall")
        for p in data:
            out += _in_pin(fg, p, _constraint("CLK", "setup_rising", fall=su)
                           + _constraint("CLK", "hold_rising", fall=ho))
        out += _in_pin(fg, "CLK", _width("CLK", rise=fg.width("mpw_hi"), fall=fg.width("mpw_lo")), clock=True)
        clk = fg.arc("CLK", "X")
        body = ["direction : output;", *maxcap]
        body += _timing("CLK", "rising_edge", None, {k: v for k, v in clk.items() if "rise" in k}, loads)
        body += _timing("CLK", "falling_edge", None, {k: v for k, v in clk.items() if "fall" in k}, loads)
        for p in data:
            tabs = {k: v for k, v in fg.arc(p, "X").items() if "rise" in k}
            body += _timing(p, "combinational_rise", "positive_unate", tabs, loads)
        body += _power("CLK", fg.energy("CLK"), loads)
        out += _pin("X", body)
        return out
    raise ValueError(ci.kind)


def flop_groups(ci: CellInfo, fg: Figures, loads, maxcap) -> list[str]:
    asy = [p for p in ASYNC if p in ci.inputs]
    ff = ["  ff (\"IQ\", \"IQ_N\") {", "    clocked_on : \"CLK\";", "    next_state : \"D\";"]
    if "RESET_B" in asy:
        ff.append("    clear : \"!RESET_B\";")
    if "SET_B" in asy:
        ff.append("    preset : \"!SET_B\";")
    if len(asy) == 2:
        ff += ["    clear_preset_var1 : L;", "    clear_preset_var2 : H;"]
    out = ff + ["  }"] + pg_pins()
    clk_w = _width("CLK", rise=fg.width("mpw_hi1", "mpw_hi0"), fall=fg.width("mpw_lo1", "mpw_lo0"))
    out += _in_pin(fg, "CLK", clk_w, clock=True)
    out += _in_pin(fg, "D", _constraint("CLK", "setup_rising", fg.cons("setup_rise"), fg.cons("setup_fall"))
                   + _constraint("CLK", "hold_rising", fg.cons("hold_rise"), fg.cons("hold_fall")))
    for p in asy:
        out += _in_pin(fg, p, _constraint("CLK", "recovery_rising", rise=fg.cons(f"recovery_{p}"))
                       + _constraint("CLK", "removal_rising", rise=fg.cons(f"removal_{p}"))
                       + _width(p, fall=fg.width(f"mpw_{p}")))
    for o in ci.outputs:
        inv = o == "Q_N"
        body = ["direction : output;", f"function : \"{'IQ_N' if inv else 'IQ'}\";", *maxcap]
        body += _timing("CLK", "rising_edge", None, fg.arc("CLK", o), loads)
        for p in asy:
            # RESET_B low: Q falls (clear, positive unate); SET_B low: Q rises (preset)
            ttype = "clear" if p == "RESET_B" else "preset"
            sense = ("positive_unate" if p == "RESET_B" else "negative_unate")
            if inv:
                sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
            body += _timing(p, ttype, sense, fg.arc(p, o), loads)
        if not inv:
            for arc in ["CLK"] + asy:
                body += _power(arc, fg.energy(arc), loads)
        out += _pin(o, body)
    return out


# ---------------------------------------------------------------- Verilog timing models

def _dom_expr(ci: CellInfo, data: list[str]) -> str:
    """The evaluate condition: OR of the inputs, or of the input pairs of an AND-OR (doma*)."""
    if ci.name.startswith("doma"):
        return " | ".join(f"({data[i]} & {data[i + 1]})" for i in range(0, len(data), 2))
    return " | ".join(data)


SLEW_NOM, LOAD_NOM = 0.053, LOADS_X1[NOM_LOAD]
PW = ["`ifdef USE_POWER_PINS", "  inout VGND, VNB, VPB, VPWR;", "`else",
      "  supply0 VGND, VNB;", "  supply1 VPB, VPWR;", "`endif"]


def _lut1(g: libread.Group, x: float) -> float:
    i1 = [float(v) for v in g.complex["index_1"][0][0].split(",")]
    vals = [float(v) for v in g.complex["values"][0][0].split(",")]
    k = 0 if x < i1[1] else 1
    return vals[k] + (vals[k + 1] - vals[k]) * (x - i1[k]) / (i1[k + 1] - i1[k])


def _timing_of(pin: libread.Group, related: str, ttype: str) -> libread.Group:
    for t in pin.find("timing"):
        if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == ttype:
            return t
    raise KeyError(f"{pin.args[0]}: no {ttype} timing to {related}")


def _d(t: libread.Group, k: str, load: float) -> float:
    return libread.lookup(t.one(k), SLEW_NOM, load)


def _c(t: libread.Group, k: str) -> float:
    """A constraint at the nominal transitions, clamped at 0: a negative limit needs
    the delayed-signal form of $setuphold, which simulators treat differently."""
    return max(0.0, libread.lookup(t.one(k), SLEW_NOM, SLEW_NOM))


def verilog_model(ci: CellInfo, cell: libread.Group) -> list[str]:
    """A timing model: the cell's function with a notifier, a specify block (path delays
    at 0.053 ns / 8.8 fF per drive from the tt Liberty, $setuphold, $recrem, $width),
    and, for Icarus Verilog, which parses timing checks but does not run them, the same
    limits checked by plain Verilog (`ifdef __ICARUS__)."""
    load = LOAD_NOM * ci.drive
    pp = "VGND, VNB, VPB, VPWR"
    m = [f"module {ci.full} ({', '.join(ci.inputs)}, `ifdef USE_POWER_PINS {pp}, `endif "
         f"{', '.join(ci.outputs)});"]
    m += [f"  input {', '.join(ci.inputs)};", f"  output {', '.join(ci.outputs)};", *PW,
          "`ifdef __ICARUS__", "  reg notifier = 1'b0;", "`else", "  reg notifier;", "`endif"]
    spec, checks = [], []        # checks: (kind, ref edge, ref pin, data edge, data pin, limit(s))
    if ci.kind == "latch":
        en, a = enable_pin(ci)
        rb = "RESET_B" in ci.inputs
        q = cell.one("pin", "Q")
        load_ = f"if ({'' if a else '!'}{en}) iq = D;"
        m += ["  reg iq;", f"  always @* {'if (!RESET_B) iq = 1' + chr(39) + 'b0; else ' if rb else ''}{load_}",
              "  always @(notifier) iq = 1'bx;", "  buf (Q, iq);"]
        if "Q_N" in ci.outputs:
            m.append("  not (Q_N, iq);")
        td, te = _timing_of(q, "D", "combinational"), _timing_of(q, en, "rising_edge" if a else "falling_edge")
        open_e, close_e = ("posedge", "negedge") if a else ("negedge", "posedge")
        for o in ci.outputs:
            spec.append(f"    (D => {o}) = ({_d(td, 'cell_rise', load):.4f}, {_d(td, 'cell_fall', load):.4f});"
                        if o == "Q" else
                        f"    (D => {o}) = ({_d(td, 'cell_fall', load):.4f}, {_d(td, 'cell_rise', load):.4f});")
        spec.append(f"    ({open_e} {en} => (Q +: D)) = ({_d(te, 'cell_rise', load):.4f}, "
                    f"{_d(te, 'cell_fall', load):.4f});")
        pd = cell.one("pin", "D")
        su = _timing_of(pd, en, f"setup_{'falling' if a else 'rising'}")
        ho = _timing_of(pd, en, f"hold_{'falling' if a else 'rising'}")
        for edge, k in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            checks.append(("setuphold", close_e, en, edge, "D", _c(su, k), _c(ho, k)))
        pe = cell.one("pin", en)
        w = _timing_of(pe, en, "min_pulse_width").one("rise_constraint" if a else "fall_constraint")
        checks.append(("width", open_e, en, None, None, _lut1(w, SLEW_NOM), None))
        if rb:
            tr = _timing_of(q, "RESET_B", "clear")
            spec.append(f"    (negedge RESET_B => (Q +: 1'b0)) = ({_d(tr, 'cell_rise', load):.4f}, "
                        f"{_d(tr, 'cell_fall', load):.4f});")
            pr = cell.one("pin", "RESET_B")
            rec = _timing_of(pr, en, f"recovery_{'falling' if a else 'rising'}")
            rem = _timing_of(pr, en, f"removal_{'falling' if a else 'rising'}")
            checks.append(("recrem", close_e, en, "posedge", "RESET_B", _c(rec, "rise_constraint"),
                           _c(rem, "rise_constraint")))
            w = _timing_of(pr, "RESET_B", "min_pulse_width").one("fall_constraint")
            checks.append(("width", "negedge", "RESET_B", None, None, _lut1(w, SLEW_NOM), None))
    elif ci.kind == "gate":
        ens = [p for p in ci.inputs if p != "CLK"]
        g = cell.one("pin", "GCLK")
        m += ["  reg en;", f"  always @* if (!CLK) en = {' | '.join(ens)};",
              "  always @(notifier) en = 1'bx;", "  and (GCLK, CLK, en);"]
        t = _timing_of(g, "CLK", "combinational")
        spec.append(f"    (CLK => GCLK) = ({_d(t, 'cell_rise', load):.4f}, {_d(t, 'cell_fall', load):.4f});")
        for p in ens:
            pin = cell.one("pin", p)
            su, ho = _timing_of(pin, "CLK", "setup_rising"), _timing_of(pin, "CLK", "hold_rising")
            for edge, k in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                checks.append(("setuphold", "posedge", "CLK", edge, p, _c(su, k), _c(ho, k)))
        w = _timing_of(cell.one("pin", "CLK"), "CLK", "min_pulse_width").one("fall_constraint")
        checks.append(("width", "negedge", "CLK", None, None, _lut1(w, SLEW_NOM), None))
    elif ci.kind == "flop":
        asy = [p for p in ASYNC if p in ci.inputs]
        q = cell.one("pin", "Q")
        sens = " or ".join(["posedge CLK"] + [f"negedge {p}" for p in asy])
        force = "".join(f"if (!{p}) iq <= 1'b{ASYNC[p]}; else " for p in asy)
        m += ["  reg iq;", f"  always @({sens}) {force}iq <= D;",
              "  always @(notifier) iq <= 1'bx;", "  buf (Q, iq);"]
        if "Q_N" in ci.outputs:
            m.append("  not (Q_N, iq);")
        te = _timing_of(q, "CLK", "rising_edge")
        spec.append(f"    (posedge CLK => (Q +: D)) = ({_d(te, 'cell_rise', load):.4f}, "
                    f"{_d(te, 'cell_fall', load):.4f});")
        if "Q_N" in ci.outputs:
            spec.append(f"    (posedge CLK => (Q_N -: D)) = ({_d(te, 'cell_fall', load):.4f}, "
                        f"{_d(te, 'cell_rise', load):.4f});")
        pd = cell.one("pin", "D")
        su, ho = _timing_of(pd, "CLK", "setup_rising"), _timing_of(pd, "CLK", "hold_rising")
        for edge, k in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            checks.append(("setuphold", "posedge", "CLK", edge, "D", _c(su, k), _c(ho, k)))
        w = _timing_of(cell.one("pin", "CLK"), "CLK", "min_pulse_width")
        checks.append(("width", "posedge", "CLK", None, None, _lut1(w.one("rise_constraint"), SLEW_NOM), None))
        checks.append(("width", "negedge", "CLK", None, None, _lut1(w.one("fall_constraint"), SLEW_NOM), None))
        for p in asy:
            t = _timing_of(q, p, "clear" if p == "RESET_B" else "preset")
            val = ASYNC[p]
            k = "cell_fall" if val == 0 else "cell_rise"
            spec.append(f"    (negedge {p} => (Q +: 1'b{val})) = ({_d(t, k, load):.4f}, {_d(t, k, load):.4f});")
            pr = cell.one("pin", p)
            rec, rem = _timing_of(pr, "CLK", "recovery_rising"), _timing_of(pr, "CLK", "removal_rising")
            checks.append(("recrem", "posedge", "CLK", "posedge", p, _c(rec, "rise_constraint"),
                           _c(rem, "rise_constraint")))
            w = _timing_of(pr, p, "min_pulse_width").one("fall_constraint")
            checks.append(("width", "negedge", p, None, None, _lut1(w, SLEW_NOM), None))
    elif ci.kind == "domino":
        data = [p for p in ci.inputs if p != "CLK"]
        x = cell.one("pin", "X")
        m += ["  reg xr;", "  always @*", "    if (!CLK) xr = 1'b0;",
              f"    else if ({_dom_expr(ci, data)}) xr = 1'b1;",
              "  always @(notifier) xr = 1'bx;", "  buf (X, xr);"]
        r, f = _timing_of(x, "CLK", "rising_edge"), _timing_of(x, "CLK", "falling_edge")
        spec.append(f"    (CLK => X) = ({_d(r, 'cell_rise', load):.4f}, {_d(f, 'cell_fall', load):.4f});")
        for p in data:
            t = _timing_of(x, p, "combinational_rise")
            d = _d(t, "cell_rise", load)
            spec.append(f"    ({p} => X) = ({d:.4f}, {d:.4f});")
            pin = cell.one("pin", p)
            su = _c(_timing_of(pin, "CLK", "setup_rising"), "fall_constraint")
            ho = _c(_timing_of(pin, "CLK", "hold_rising"), "fall_constraint")
            checks.append(("setup", "posedge", "CLK", "negedge", p, su, None))
            checks.append(("hold", "posedge", "CLK", "negedge", p, ho, None))
        pc = _timing_of(cell.one("pin", "CLK"), "CLK", "min_pulse_width")
        checks.append(("width", "posedge", "CLK", None, None, _lut1(pc.one("rise_constraint"), SLEW_NOM), None))
        checks.append(("width", "negedge", "CLK", None, None, _lut1(pc.one("fall_constraint"), SLEW_NOM), None))
    for kind, re_, rp, de, dp, l1, l2 in checks:
        if kind == "width":
            spec.append(f"    $width({re_} {rp}, {l1:.4f}, 0, notifier);")
        elif kind == "setup":
            spec.append(f"    $setup({de} {dp}, {re_} {rp}, {l1:.4f}, notifier);")
        elif kind == "hold":
            spec.append(f"    $hold({re_} {rp}, {de} {dp}, {l1:.4f}, notifier);")
        else:
            spec.append(f"    ${kind}({re_} {rp}, {de} {dp}, {l1:.4f}, {l2:.4f}, notifier);")
    m += ["  specify", *spec, "  endspecify"]
    m += _icarus_checks(checks)
    return m + ["endmodule", ""]


def _icarus_checks(checks) -> list[str]:
    """The specify block's checks as plain Verilog: Icarus Verilog 13 warns 'Timing checks
    are not supported' and skips them.  A limit is checked at the later of its two events
    against the time of the earlier one (the window [ref - setup, ref + hold])."""
    def var(edge, pin):
        return f"t_{edge[:3]}_{pin}"
    body: dict[tuple[str, str], list[str]] = {}
    for kind, re_, rp, de, dp, l1, l2 in checks:
        ref = (re_, rp)
        body.setdefault(ref, [])
        if kind == "width":            # the pulse from re_ rp ends at the opposite edge
            end = ("negedge" if re_ == "posedge" else "posedge", rp)
            body.setdefault(end, []).append(f"if ($realtime - {var(*ref)} < {l1:.4f}) violation;")
            continue
        dat = (de, dp)
        body.setdefault(dat, [])
        setup = l1 if kind != "hold" else None
        hold = l2 if kind in ("setuphold", "recrem") else (l1 if kind == "hold" else None)
        if setup is not None:
            body[ref].append(f"if ($realtime - {var(*dat)} < {setup:.4f}) violation;")
        if hold is not None:
            body[dat].append(f"if ($realtime - {var(*ref)} < {hold:.4f}) violation;")
    out = ["`ifdef __ICARUS__", "  // Icarus Verilog does not run the checks above: the same limits here",
           "  task violation; notifier = (notifier === 1'b0); endtask"]
    out += [f"  realtime {var(*k)} = -1.0e9;" for k in body]
    out += [f"  always @({e} {p}) begin " + " ".join(b + [f"{var(e, p)} = $realtime;"]) + " end"
            for (e, p), b in body.items()]
    return out + ["`endif"]
