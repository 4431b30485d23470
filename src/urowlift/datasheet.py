"""One-page datasheet per cell: docs/datasheets/<lib>/<cell>.md with a layout
picture and a symbol (SVG, drawn from the .mag and the ports), pins,
function, area, delay and energy at three loads for tt/ss/ff from the
committed Liberty, leakage, and the devices of the schematic netlist.

    python -m urowlift.datasheet        (make lib runs it after characterisation)
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import ROOT, liberty, magfile
from .characterize import CORNERS, LIBS
from .magfile import write_atomic
from .signoff import cell as signoff_cell, cells_of

# drawing order and colours of the layout picture
LAYERS = [("nwell", "#d9ead3"), ("pwell", "#fdf2d0"), ("ndiff", "#6aa84f"), ("pdiff", "#e69138"),
          ("psubdiff", "#b6d7a8"), ("nsubdiff", "#f9cb9c"), ("poly", "#cc0000"),
          ("nmoslvt", "#990000"), ("pmos", "#990000"), ("locali", "#3d85c6"),
          ("metal1", "#8e7cc3"), ("ndiffc", "#111111"), ("pdiffc", "#111111"),
          ("polycont", "#111111"), ("psubdiffcont", "#111111"), ("nsubdiffcont", "#111111"),
          ("viali", "#444444"), ("mcon", "#444444")]
SLEW_NS = 0.0375                 # 50 ps 10-90 % as 20-80 %
LOADS_PF = (0.002, 0.010, 0.040)


def layout_svg(mag: magfile.Mag, title: str) -> str:
    xs = [v for rs in mag.rects.values() for r in rs for v in (r[0], r[2])]
    ys = [v for rs in mag.rects.values() for r in rs for v in (r[1], r[3])]
    x0, x1, y0, y1 = min(xs), max(xs), min(ys), max(ys)
    k = 400 / max(y1 - y0, 1)
    w, h = (x1 - x0) * k, (y1 - y0) * k
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w:.0f}" height="{h + 20:.0f}" '
           f'viewBox="0 0 {w:.1f} {h + 20:.1f}">', f"<title>{title}</title>"]
    for layer, colour in LAYERS:
        op = 0.35 if layer in ("nwell", "pwell") else (0.85 if "c" in layer[-2:] else 0.55)
        for r in mag.rects.get(layer, []):
            out.append(f'<rect x="{(r[0] - x0) * k:.1f}" y="{(y1 - r[3]) * k:.1f}" '
                       f'width="{(r[2] - r[0]) * k:.1f}" height="{(r[3] - r[1]) * k:.1f}" '
                       f'fill="{colour}" fill-opacity="{op}"/>')
    for lb in mag.labels:
        r = lb.rect
        out.append(f'<text x="{((r[0] + r[2]) / 2 - x0) * k:.1f}" y="{(y1 - (r[1] + r[3]) / 2) * k:.1f}" '
                   f'font-size="12" text-anchor="middle" font-family="sans-serif">{lb.text}</text>')
    out.append(f'<text x="4" y="{h + 15:.0f}" font-size="11" font-family="sans-serif">'
               f'{title}: nwell, diffusion (N green, P orange), poly red, li1 blue, met1 violet</text>')
    return "\n".join(out + ["</svg>"]) + "\n"


def symbol_svg(name: str, inputs: list[str], outputs: list[str]) -> str:
    n = max(len(inputs), len(outputs), 1)
    h = 30 + 25 * n
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="260" height="{h}" viewBox="0 0 260 {h}">',
           f'<rect x="70" y="10" width="120" height="{h - 20}" fill="none" stroke="black"/>',
           f'<text x="130" y="{h / 2:.0f}" font-size="11" text-anchor="middle" '
           f'font-family="sans-serif">{name}</text>']
    for i, p in enumerate(inputs):
        y = 30 + 25 * i
        out += [f'<line x1="30" y1="{y}" x2="70" y2="{y}" stroke="black"/>',
                f'<text x="26" y="{y + 4}" font-size="12" text-anchor="end" font-family="sans-serif">{p}</text>']
    for i, p in enumerate(outputs):
        y = 30 + 25 * i
        out += [f'<line x1="190" y1="{y}" x2="230" y2="{y}" stroke="black"/>',
                f'<text x="234" y="{y + 4}" font-size="12" font-family="sans-serif">{p}</text>']
    return "\n".join(out + ["</svg>"]) + "\n"


def _cell_in(lib: str, corner: str, full: str) -> liberty.Group | None:
    p = ROOT / "lib" / lib / f"{lib}__{corner}.lib"
    found = liberty.read(p).find("cell", full)
    return found[0] if found else None


def _is_domino(cell: liberty.Group) -> bool:
    return any(t.attrs.get("timing_type") == "combinational_rise"
               for p in cell.find("pin") for t in p.find("timing"))


def _dom_first(cell: liberty.Group) -> str:
    """A domino cell's first data input (A0 of an OR8, A1 of an AND-OR): its checks stand for all."""
    for p in cell.find("pin"):
        for t in p.find("timing"):
            if t.attrs.get("timing_type") == "combinational_rise":
                return t.attrs["related_pin"]
    return "A0"


FUNCTION_TEXT = {
    "latch": "A D latch: Q follows D while the latch is open ({open}) and holds while it is "
             "closed.{clear}",
    "gate": "An integrated clock gate ({icg}): an enable latch, open while CLK is low, holds "
            "{ens}; GCLK = CLK & latched enable, so GCLK pulses only in cycles whose enable "
            "was set before CLK rose.",
    "flop": "A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise.{asy}",
    "domino": "A domino OR8. CLK low: precharge, X = 0. CLK high: evaluate, X = A0 | ... | A7; "
              "once X has risen it stays high until CLK falls. **The inputs must be low "
              "during precharge and stable (or only rising) before CLK rises**; the "
              "setup and hold on CLK below say by how much. The Liberty gives X no "
              "function (the tools time it from the arcs).",
    "domino_ao": "A domino AND-OR. CLK low: precharge, X = 0. CLK high: evaluate, "
                 "X = A1.A2 + B1.B2 + C1.C2 + D1.D2; once X has risen it stays high until CLK "
                 "falls. **The inputs must be low during precharge and stable (or only rising) "
                 "before CLK rises**; the setup and hold on CLK below say by how much (measured "
                 "on A1 with A2 high). The Liberty gives X no function (the tools time it from "
                 "the arcs).",
}


def _timing_rows(pin: liberty.Group, corner: str) -> list[tuple[str, str, liberty.Group]]:
    rows = []
    for t in pin.find("timing"):
        if t.find("cell_rise") or t.find("cell_fall"):
            rows.append((t.attrs["related_pin"], t.attrs.get("timing_type", ""), t))
    return rows


def clocked_sections(tt: liberty.Group, libs: dict) -> list[str]:
    """Function, delays and energy per arc, setup/hold and pulse widths, keeper margins."""
    md = []
    if tt.find("latch"):
        la = tt.one("latch")
        clear = la.attrs.get("clear")
        md.append(FUNCTION_TEXT["latch"].format(
            open=la.attrs["enable"].replace("!", "low ") + (" high" if "!" not in la.attrs["enable"] else ""),
            clear=f" {clear.lstrip('!')} low clears it (Q = 0) whatever the enable." if clear else ""))
        md.append("")
        md += [f"- Liberty: `latch (IQ, IQ_N)`, enable `{la.attrs['enable']}`, data_in "
               f"`{la.attrs['data_in']}`" + (f", clear `{clear}`" if clear else "")]
        md += [f"- {p.args[0]} = {p.attrs['function']}" for p in tt.find("pin") if "function" in p.attrs]
    elif tt.find("ff"):
        ff = tt.one("ff")
        asy = "".join(f" {ff.attrs[k].lstrip('!')} low {w} it (Q = {v}) at once, whatever CLK."
                      for k, w, v in (("clear", "clears", 0), ("preset", "sets", 1)) if k in ff.attrs)
        md.append(FUNCTION_TEXT["flop"].format(asy=asy))
        md += ["", f"- Liberty: `ff (IQ, IQ_N)`, clocked_on `{ff.attrs['clocked_on']}`, next_state "
               f"`{ff.attrs['next_state']}`" + "".join(f", {k} `{ff.attrs[k]}`" for k in ("clear", "preset")
                                                         if k in ff.attrs)]
        md += [f"- {p.args[0]} = {p.attrs['function']}" for p in tt.find("pin") if "function" in p.attrs]
    elif tt.attrs.get("clock_gating_integrated_cell"):
        ens = [p.args[0] for p in tt.find("pin") if p.attrs.get("clock_gate_enable_pin")
               or p.attrs.get("clock_gate_test_pin")]
        md.append(FUNCTION_TEXT["gate"].format(icg=tt.attrs["clock_gating_integrated_cell"],
                                               ens=" | ".join(ens)))
        md += ["", f"- statetable: `{tt.one('statetable').attrs['table']}`",
               f"- GCLK = {tt.one('pin', 'GCLK').attrs['state_function']}"]
    else:
        md.append(FUNCTION_TEXT["domino_ao" if "__doma" in tt.args[0] else "domino"])
    first = _dom_first(tt)
    md += ["", "## Delay and energy", "",
           f"Input transition {SLEW_NS * 1000:.1f} ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; "
           "internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where "
           "the arc has no such edge.", "",
           "| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |",
           "|---|---|---|---|---|---|---|---|"]

    def val(g, k, load, scale=1000.0, fmt=".1f"):
        return f"{liberty.lookup(g.one(k), SLEW_NS, load) * scale:{fmt}}" if g is not None and g.find(k) else "-"
    for corner, g in libs.items():
        for pin in [p for p in g.find("pin") if p.attrs.get("direction") == "output"]:
            rows = _timing_rows(pin, corner)
            if corner != "tt_025C_1v80":      # the other corners: the main arcs only
                rows = [r for r in rows if r[1] != "combinational_rise" or r[0] == first]
            for rel, ttype, t in rows:
                pws = [w for w in pin.find("internal_power") if w.attrs.get("related_pin") == rel]
                pw = pws[0] if pws else None
                for load in LOADS_PF:
                    md.append(f"| {corner} | {pin.args[0]} | {rel} ({ttype}) | {load * 1000:g} | "
                              f"{val(t, 'cell_rise', load)} | {val(t, 'cell_fall', load)} | "
                              f"{val(pw, 'rise_power', load, 1e3, '.2f') if t.find('cell_rise') else '-'} | "
                              f"{val(pw, 'fall_power', load, 1e3, '.2f') if t.find('cell_fall') else '-'} |")
    md += ["", "## Setup, hold, recovery, removal, pulse width", "",
           f"Both transitions {SLEW_NS * 1000:.1f} ps (interpolated in the 3 x 3 tables at 10, 500, "
           "1500 ps); times from the 50 % point of the clock edge (positive: before it for "
           "setup/recovery, after it for hold/removal). Found by bisection in ngspice on the "
           "extracted netlist with the pass criteria of docs/characterization.md "
           "(10 % delay push-out, 10 % VDD glitch).", "",
           "| corner | pin | check | related | rise (ps) | fall (ps) |", "|---|---|---|---|---|---|"]
    for corner, g in libs.items():
        for pin in g.find("pin"):
            for t in pin.find("timing"):
                ttype = t.attrs.get("timing_type", "")
                if ttype == "min_pulse_width":
                    r = [f"{liberty.lookup1(t.one(k), SLEW_NS) * 1000:.1f}" if t.find(k) else "-"
                         for k in ("rise_constraint", "fall_constraint")]
                elif t.find("rise_constraint") or t.find("fall_constraint"):
                    r = [f"{liberty.lookup(t.one(k), SLEW_NS, SLEW_NS) * 1000:.1f}" if t.find(k) else "-"
                         for k in ("rise_constraint", "fall_constraint")]
                else:
                    continue
                if not _is_domino(tt) or pin.args[0] == first or pin.args[0] == "CLK":
                    md.append(f"| {corner} | {pin.args[0]} | {ttype} | {t.attrs['related_pin']} | "
                              f"{r[0]} | {r[1]} |")
    if tt.find("ff"):
        md += metastability(tt.args[0])
    if _is_domino(tt):
        md += ["", f"{first}'s checks stand for all eight inputs (each drives the same kind of PDN device).", "",
               "## Keeper margins", "",
               "Measured by `urowlift characterize` in each corner's session under the conditions of "
               "`char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a "
               "pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at "
               "which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a "
               "VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.", "",
               "| corner | UNG (V) | dyn droop (mV) | X peak (mV) |", "|---|---|---|---|"]
        for corner, g in libs.items():
            u = g.attrs.get("urowlift_ung_v", "none below VDD")
            md.append(f"| {corner} | {u} | {g.attrs.get('urowlift_share_droop_mv', '-')} | "
                      f"{g.attrs.get('urowlift_share_x_peak_mv', '-')} |")
    md.append("")
    return md


def _holds(cond: str, state: str) -> bool:
    """Whether a side state ("(A&!B)") satisfies a when condition ("(A) | (!B)")."""
    env = {}
    for lit in state.strip("()").split("&"):
        env[lit.lstrip("!")] = not lit.startswith("!")
    expr = cond.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(expr, {"__builtins__": {}}, env))


def multi_arc_section(libs: dict) -> list[str]:
    """Delay and energy of every arc of a multi-input cell (tt; the other corners: each
    input's first arc), with its sensitising state."""
    md = ["## Delay and energy", "",
          f"Input transition {SLEW_NS * 1000:.1f} ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; "
          "internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). "
          "One arc per input and state of the other inputs that passes it (the `when` of the Liberty).", "",
          "| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, g in libs.items():
        for pin in [p for p in g.find("pin") if p.attrs.get("direction") == "output"]:
            seen = set()
            for t in pin.find("timing"):
                rel, when = t.attrs["related_pin"], t.attrs.get("when", "")
                if corner != "tt_025C_1v80" and rel in seen:
                    continue
                seen.add(rel)
                pws = [w for w in pin.find("internal_power") if w.attrs.get("related_pin") == rel]
                if len(pws) > 1 and when:
                    pws = [w for w in pws if _holds(w.attrs.get("when", "1"), when)]
                pw = pws[0]
                for load in LOADS_PF:
                    md.append(f"| {corner} | {pin.args[0]} | {rel} | {when or '-'} | "
                              f"{t.attrs['timing_sense'].split('_')[0]} | {load * 1000:g} | "
                              f"{liberty.lookup(t.one('cell_rise'), SLEW_NS, load) * 1000:.1f} | "
                              f"{liberty.lookup(t.one('cell_fall'), SLEW_NS, load) * 1000:.1f} | "
                              f"{liberty.lookup(pw.one('rise_power'), SLEW_NS, load) * 1000:.2f} | "
                              f"{liberty.lookup(pw.one('fall_power'), SLEW_NS, load) * 1000:.2f} |")
    md.append("")
    return md


def metastability(full: str) -> list[str]:
    """The metastability window (char/flop/meta.py's figure and boundary), if swept."""
    import json
    lib, name = full.split("__", 1)
    j = ROOT / "docs" / "datasheets" / lib / "img" / f"{name}.meta.json"
    md = ["", "## Metastability window (tt)", ""]
    if not j.exists():
        return md + ["Not swept yet: `.venv/bin/python char/flop/meta.py " + name + "`.", ""]
    d = json.loads(j.read_text())
    md += [f"![CLK->Q against data arrival](img/{name}.meta.svg)", "",
           "CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time "
           "the D edge arrives before the CLK edge; below the capture boundary the old value "
           "stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.", "",
           "| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |",
           "|---|---|---|---|"]
    for tag, v in d.items():
        pts = [(a, q) for a, q in v["points"] if q is not None]
        far = max(pts)[1]
        b = v["boundary_ps"]
        near = min((p for p in pts if p[0] >= b + 10), default=None)
        md.append(f"| {tag} | {b:.2f} | {far:.1f} | {near[1]:.1f} |" if near else
                  f"| {tag} | {b:.2f} | {far:.1f} | - |")
    return md + ["", f"Regenerate: `.venv/bin/python char/flop/meta.py {name} --lib {lib}`.", ""]


def page(lib: str, name: str) -> tuple[str, str, str]:
    c = signoff_cell(lib, name)
    mag = magfile.read(c.mag)
    libs = {k: _cell_in(lib, k, c.full) for k in CORNERS}
    tt = libs["tt_025C_1v80"]
    pins = [lb for lb in mag.labels if lb.port]
    inputs = [lb.text for lb in pins if lb.port[3] == "input"]
    outputs = [lb.text for lb in pins if lb.port[3] == "output"]
    bx = list(map(int, mag.props["FIXED_BBOX"]))
    w, h = bx[2] * 0.005, bx[3] * 0.005
    site = 0.46 if lib == "urow272" else 0.48
    md = [f"# {c.full}", "",
          f"![layout](img/{name}.svg) ![symbol](img/{name}.sym.svg)", "",
          f"Size {w:.2f} x {h:.2f} um ({w / site:.0f} sites of {lib}_site), area {w * h:.4f} um^2.", ""]
    md += ["## Pins", "", "| pin | direction | use | capacitance tt (fF) |", "|---|---|---|---|"]
    for lb in pins:
        cap = ""
        if tt is not None and lb.port[3] == "input":
            cap = f"{float(tt.one('pin', lb.text).attrs['capacitance']) * 1000:.2f}"
        md.append(f"| {lb.text} | {lb.port[3]} | {lb.port[2]} | {cap} |")
    md.append("")
    md += ["## Function", ""]
    if tt is None:
        md += ["Not characterised (run `make lib`). The Verilog model is "
               f"`{c.src.relative_to(ROOT) if c.src.is_relative_to(ROOT) else c.src}/{name}.v`.", ""]
    elif tt.find("latch") or tt.find("ff") or tt.attrs.get("clock_gating_integrated_cell") or _is_domino(tt):
        md += clocked_sections(tt, libs)
    else:
        outs = [p for p in tt.find("pin") if p.attrs.get("direction") == "output"]
        if outs:
            md += [f"- {p.args[0]} = {p.attrs.get('function', '')}" for p in outs] + [""]
        else:
            md += ["No signal pins: the cell serves the row (wells, rails, fill or decoupling).", ""]
        timed = [p for p in outs if p.find("timing")]
        if timed and (len(timed) > 1 or len(timed[0].find("timing")) > 1):
            md += multi_arc_section(libs)
        elif timed:
            md += ["## Delay and energy", "",
                   f"Input transition {SLEW_NS * 1000:.1f} ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; "
                   "internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded).", "",
                   "| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |",
                   "|---|---|---|---|---|---|"]
            for corner, g in libs.items():
                p = [q for q in g.find("pin") if q.attrs.get("direction") == "output"][0]
                t, pw = p.one("timing"), p.one("internal_power")
                for load in LOADS_PF:
                    md.append(f"| {corner} | {load * 1000:g} | "
                              f"{liberty.lookup(t.one('cell_rise'), SLEW_NS, load) * 1000:.1f} | "
                              f"{liberty.lookup(t.one('cell_fall'), SLEW_NS, load) * 1000:.1f} | "
                              f"{liberty.lookup(pw.one('rise_power'), SLEW_NS, load) * 1000:.2f} | "
                              f"{liberty.lookup(pw.one('fall_power'), SLEW_NS, load) * 1000:.2f} |")
            md.append("")
    if tt is not None:
        md += ["## Leakage", "", "| corner | average (nW) |", "|---|---|"]
        for corner, g in libs.items():
            md.append(f"| {corner} | {float(g.attrs.get('cell_leakage_power', 0)):.4f} |")
        md.append("")
    md += ["## Devices (schematic netlist)", "", "```"]
    sch = c.out("sch", ".spice")
    md += [l for l in sch.read_text().splitlines() if l[:1] in "Xx.M"] if sch.exists() else ["(run make sch)"]
    md += ["```", "",
           "Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).", ""]
    return "\n".join(md), layout_svg(mag, c.full), symbol_svg(c.full, inputs, outputs)


def write_all(root: Path = ROOT) -> list[Path]:
    out = []
    for lib in LIBS:
        d = root / "docs" / "datasheets" / lib
        for name in cells_of(lib):
            md, lay, sym = page(lib, name)
            for p, text in ((d / f"{name}.md", md), (d / "img" / f"{name}.svg", lay),
                            (d / "img" / f"{name}.sym.svg", sym)):
                write_atomic(p, text)
                out.append(p)
    return out


if __name__ == "__main__":
    files = write_all()
    print(f"wrote {len(files)} files under docs/datasheets/")
    sys.exit(0)
