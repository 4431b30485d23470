"""The unmet list: every figure the library promises (rules/targets.yaml),
measured from this build, and the ONE table of those not met.

    python -m urowlift.unmet                 # make unmet: the table of unmet targets
    python -m urowlift.unmet --all           # every target with its measurement
    python -m urowlift.unmet --strict        # make release: exit 1 while the table has a row

Each target in rules/targets.yaml names a measurement (`measure.kind`, one of
MEASURES below), the cells it applies to (a list, or a family from the file's
`families` with `hs: true` for those the kit's hs library also has), the
libraries, and a limit (`max` or `min`, a number or one per cell; with
`vs: hs` the limit is a factor on the kit hs cell measured on the same bench
by urowlift.kitref).  A new cell gets its targets by matching a family: no
code changes.  A target that cannot be measured (no bench yet, a failed
simulation) is a row too: only a measured, met figure leaves the table.
The full list goes to build/unmet.md.
"""
from __future__ import annotations

import argparse
import fnmatch
import os
import re
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT, kitref
from .signoff import cells_of

TARGETS = ROOT / "rules" / "targets.yaml"
STAGE_TIMES = ROOT / "build" / "stage_times.txt"
REPORT = ROOT / "build" / "unmet.md"


class NotMeasured(Exception):
    """A figure this build cannot measure (yet): the target stays a row."""


# ---------------------------------------------------------------- measurements
# Each measurement is a key (a tuple, hashable, picklable) computed once per run
# however many targets use it; kinds with a simulation run in parallel.

def _bench(m: dict) -> kitref.Bench:
    return kitref.Bench(m.get("corner", "tt"), m.get("slew_ps", 50) * 1e-12, m.get("load_ff", 10) * 1e-15)


def m_delay(lib: str, cell: str, corner: str, slew_ps: float, load_ff: float, with_hs: bool) -> dict:
    """Worst arc of our cell (kitref bench), with the kit hs cell in the same session."""
    b = kitref.Bench(corner, slew_ps * 1e-12, load_ff * 1e-15)
    duts = ([kitref.dut("hs", cell)] if with_hs else []) + [kitref.dut(lib, cell)]
    r = kitref.measure_comb(duts, b)
    ours = r[f"{lib}__{cell}"]
    out = {"ours": ours["worst_ps"], "ours_arc": ours["worst_arc"],
           "out": {o: {"ours": v} for o, v in ours["worst_by_out"].items()}}
    if with_hs:
        hs = r[kitref.HS_PREFIX + cell]
        out["hs"] = hs["worst_ps"]
        for o, v in hs["worst_by_out"].items():
            out["out"].setdefault(o, {})["hs"] = v
    return out


def m_domino(lib: str, cell: str, corner: str, slew_ps: float, load_ff: float) -> dict:
    """Domino A0 rise -> X rise: precharge 1 ns, CLK rises at 1 ns, A0 rises 0.3 ns into
    evaluate, the other inputs low (char/domino/bench.py's protocol), 50-50."""
    b = kitref.Bench(corner, slew_ps * 1e-12, load_ff * 1e-15)
    d = kitref.dut(lib, cell)
    work = kitref.BUILD / "work" / f"domino.{lib}.{cell}" / f"{corner}.{slew_ps:g}p.{load_ff:g}f.{os.getpid()}"
    deck = kitref.Deck(b, work, title="urowlift.unmet domino A0->X")
    nets = {p: "0" for p in d.inputs}
    nets.update({"CLK": "clk", "A0": "a0", "X": "x"})
    deck.instance("dut", d, nets)
    vh = b.vdd / 2
    deck.lines += [f"Vclk clk 0 {deck.ramp_pwl([(0, 0), (1e-9, 1)])}",
                   f"Va0 a0 0 {deck.ramp_pwl([(0, 0), (1.3e-9, 1)])}",
                   f"Cl x 0 {b.load:g}",
                   f".meas tran tpd trig v(a0) val={vh} rise=1 targ v(x) val={vh} rise=1"]
    r = kitref.run_deck(deck, 4e-9)   # (3e-9: ngspice stops with "timestep too small" at the end)
    if r["tpd"] is None or r["tpd"] <= 0:
        raise NotMeasured(f"X did not rise after A0 (see {work / 'bench.log'})")
    return {"ours": r["tpd"] * 1e12}


def m_area(lib: str, cell: str, with_hs: bool) -> dict:
    out = {"ours": kitref.our_area(lib, cell)}
    if with_hs:
        out["hs"] = kitref.hs_area(cell)
    return out


def m_seq(lib: str, cell: str, what: str, corner: str, slew_ps: float, load_ff: float, with_hs: bool) -> dict:
    """CLK->Q, setup, hold on the kit bench: kitref.measure_seq(duts, what, bench) when the
    sequential bench exists; until then the target is a row 'not measured'."""
    fn = getattr(kitref, "measure_seq", None)
    if fn is None:
        raise NotMeasured(f"no kit-hs bench for {what} yet (urowlift.kitref.measure_seq)")
    b = kitref.Bench(corner, slew_ps * 1e-12, load_ff * 1e-15)
    duts = ([kitref.dut("hs", cell)] if with_hs else []) + [kitref.dut(lib, cell)]
    r = fn(duts, what, b)
    out = {"ours": r[f"{lib}__{cell}"]}
    if with_hs:
        out["hs"] = r[kitref.HS_PREFIX + cell]
    return out


def m_swing(lib: str, cell: str, corner: str) -> dict:
    """The high level of a reduced-swing output: no reduced-swing cell and no bench yet."""
    raise NotMeasured("no reduced-swing bench yet (urowlift.unmet.m_swing)")


def m_tie(lib: str, cell: str, corner: str) -> dict:
    """Tie-cell output levels under the sim check's load (100 kOhm to the opposite rail)."""
    from .sim import simulate
    ext = ROOT / "build" / lib / "ext" / f"{lib}__{cell}.spice"
    if not ext.is_file():
        raise NotMeasured(f"{ext} not found (make LIB={lib} lvs)")
    work = kitref.BUILD / "work" / f"tie.{lib}.{cell}.{corner}.{os.getpid()}"
    res = simulate(f"{lib}__{cell}", corner, ext, None, work, kind="conb")
    return {"HI": res.measures["V_HI"], "LO": res.measures["V_LO"]}


def m_pin_grid(lib: str, cell: str) -> dict:
    """Signal pins of the committed LEF with no whole wire on a routing track of their
    layer (li1 x tracks, met1 y tracks: urowlift.lefcheck.grid_errors)."""
    from .lefcheck import grid_errors, read_tracks
    errs = grid_errors(ROOT / "lib" / lib / f"{lib}__{cell}.lef",
                       read_tracks(ROOT / "lib" / lib / f"{lib}_tracks.tcl"))
    return {"ours": len(errs), "what": "; ".join(re.sub(r"^\S+: pin (\S+) (\S+) .*", r"\1 \2", e) for e in errs)}


def read_stage_times(path: Path | None = None) -> tuple[dict[str, float], int | None]:
    """build/stage_times.txt as make check writes it: 'stage NAME took N s' lines and
    a 'cores N' line."""
    path = path or STAGE_TIMES
    if not path.is_file():
        raise NotMeasured(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
                          f"not found (make check writes it)")
    stages, cores = {}, None
    for line in path.read_text().splitlines():
        m = re.match(r"stage (\S+) took (\d+(?:\.\d+)?) s", line)
        if m:
            stages[m.group(1)] = float(m.group(2))
        m = re.match(r"cores (\d+)", line)
        if m:
            cores = int(m.group(1))
    return stages, cores


def m_stage_time(stages: tuple[str, ...], cores: int) -> dict:
    got, on = read_stage_times()
    missing = [s for s in stages if s not in got]
    if missing:
        raise NotMeasured(f"stages {missing} not in {STAGE_TIMES.name}")
    total = sum(got[s] for s in stages)
    if on != cores:
        raise NotMeasured(f"{total:.0f} s measured on {on or 'an unknown number of'} cores, the target "
                          f"is for {cores} (taskset -c 0-{cores - 1} bash .ci/run)")
    return {"ours": total}


def m_signed_off(lib: str, cell: str) -> dict:
    """A promised cell: 1 when the library has it and it passed every sign-off step
    (build/<lib>/ok/<cell>.<step>), else 0."""
    from .signoff import cells_of
    if cell not in cells_of(lib):
        return {"ours": 0, "what": "not in the library"}
    steps = ("sch", "drc", "klayout", "ext", "lvs", "sim_tt", "sim_ss", "lef")
    missing = [s for s in steps if not (ROOT / "build" / lib / "ok" / f"{cell}.{s}").exists()]
    return {"ours": 0 if missing else 1, "what": f"did not pass {', '.join(missing)}" if missing else ""}


def m_pin_access(lib: str, cell: str) -> dict:
    """1 when the routed every-cell block (make block) holds the cell, else 0: a cell the
    router cannot reach is kept out of it (urowlift.platform.NO_PIN_ACCESS)."""
    import json
    res = ROOT / "build" / "blocks" / "allcells" / "signoff.json"
    if not res.is_file():
        raise NotMeasured(f"{res.relative_to(ROOT)} not found (make block)")
    cells = json.loads(res.read_text()).get("area", {}).get("cells", {})
    if cell.startswith(("tap_",)):
        return {"ours": 1}
    return {"ours": int(f"{lib}__{cell}" in cells)}


def m_block(block: str) -> dict:
    """A routed block's sign-off verdict (build/blocks/<block>/signoff.json): the number
    of failing checks (urowlift.block.verdict), 0 when signed off."""
    import json
    from .block import verdict
    res = ROOT / "build" / "blocks" / block / "signoff.json"
    if not res.is_file():
        raise NotMeasured(f"{res.relative_to(ROOT)} not found (make block BLOCK_LIST={block})")
    bad = verdict(json.loads(res.read_text()))
    return {"ours": len(bad), "what": "; ".join(b[:80] for b in bad[:3])}


def m_corners(lib: str, corners: tuple[str, ...]) -> dict:
    """Promised corners with no Liberty file of the library (or not in char/corners.yaml)."""
    from .corners import CORNERS as listed
    gone = [c for c in corners if c not in listed or not (ROOT / "lib" / lib / f"{lib}__{c}.lib").is_file()]
    return {"ours": len(gone), "what": " ".join(gone)}



def m_sites_growth(lib: str, cell: str) -> dict:
    """Sites a retargeted cell has beyond its drawn source (issue 17: none)."""
    from .roundtrip import sites_of
    from .signoff import drawn_of
    a, b = sites_of(drawn_of(lib), cell), sites_of(lib, cell)
    if a is None or b is None:
        raise NotMeasured(f"{lib}__{cell} not built (make LIB={lib} sch)")
    return {"ours": b - a}


MEASURES = {"block": m_block, "signed_off": m_signed_off, "corners": m_corners, "pin_access": m_pin_access, "delay": m_delay, "domino": m_domino,
            "area": m_area, "seq": m_seq, "tie": m_tie, "swing": m_swing, "stage_time": m_stage_time,
            "pin_grid": m_pin_grid, "sites_growth": m_sites_growth}


def _run(key: tuple) -> tuple[tuple, dict | str]:
    kind, args = key[0], key[1:]
    try:
        return key, MEASURES[kind](*args)
    except NotMeasured as e:
        return key, f"not measured: {e}"
    except Exception as e:      # a failed bench is a row, with its cause
        return key, f"measurement failed: {type(e).__name__}: {e}".splitlines()[0]


DELAY_BATCH = 6


def m_delay_batch(keys: tuple) -> dict[tuple, dict]:
    """m_delay for several cells of one bench in one session (kitref.measure_comb)."""
    _, lib, _, corner, slew_ps, load_ff, _ = keys[0]
    b = kitref.Bench(corner, slew_ps * 1e-12, load_ff * 1e-15)
    duts = []
    for k in keys:
        if k[6]:
            duts.append(kitref.dut("hs", k[2]))
        duts.append(kitref.dut(lib, k[2]))
    r = kitref.measure_comb(duts, b, work=kitref.BUILD / "work" / f"unmet.{lib}.{keys[0][2]}+{len(keys)}"
                            / f"{corner}.{slew_ps:g}p.{load_ff:g}f.{os.getpid()}")
    out = {}
    for k in keys:
        ours = r[f"{lib}__{k[2]}"]
        v = {"ours": ours["worst_ps"], "ours_arc": ours["worst_arc"],
             "out": {o: {"ours": x} for o, x in ours["worst_by_out"].items()}}
        if k[6]:
            hs = r[kitref.HS_PREFIX + k[2]]
            v["hs"] = hs["worst_ps"]
            for o, x in hs["worst_by_out"].items():
                v["out"].setdefault(o, {})["hs"] = x
        out[k] = v
    return out


def _run_job(job: tuple) -> tuple[tuple, dict]:
    """{key: result} of one job: a single key, or a batch of delay keys."""
    if job[0] != "delay_batch":
        return job, dict([_run(job)])
    keys = job[1]
    try:
        return job, m_delay_batch(keys)
    except Exception:
        return job, dict(_run(k) for k in keys)


# ---------------------------------------------------------------- targets
@dataclass
class Row:
    target: str              # id, e.g. speed/urow333/inv_1
    what: str
    limit: str               # e.g. "<= 61 ps", "<= 1.2 x hs"
    key: tuple
    pick: str                # which value of the measurement
    bound: float | None      # None: stated only (no limit)
    sense: str               # "max" or "min"
    vs_hs: bool
    unit: str
    command: str
    measured: float | None = None
    hs: float | None = None
    note: str = ""
    aggregate: str | None = None    # min: the family's best; spread: its largest deviation
    out: str | None = None          # delay of the arcs to this output only

    @property
    def value(self) -> float | None:
        """The figure the bound applies to (a ratio for vs-hs targets)."""
        if self.measured is None:
            return None
        if self.vs_hs:
            # rounded to 9 digits: 9.5904 / 7.992 is 1.2 exactly, not 1.2 + 2e-16
            return None if not self.hs else round(self.measured / self.hs, 9)
        return self.measured

    @property
    def margin(self) -> float | None:
        v = self.value
        if v is None or self.bound is None:
            return None
        return self.bound - v if self.sense == "max" else v - self.bound

    @property
    def status(self) -> str:
        if self.measured is None:
            return "unmet"                  # not measured or failed: never counts as met
        if self.bound is None:
            return "stated"
        return "met" if self.margin >= 0 else "unmet"

    def measured_text(self) -> str:
        if self.measured is None:
            return self.note
        t = f"{self.measured:.{_digits(self.unit)}f} {self.unit}"
        if self.vs_hs:
            t += f" (hs {self.hs:.{_digits(self.unit)}f}: {self.value:.3f} x)"
        return t + (f"; {self.note}" if self.note else "")

    def margin_text(self) -> str:
        m = self.margin
        if m is None:
            return "-"
        if self.vs_hs:
            return f"{m:+.3f} x hs"
        return f"{m:+.{_digits(self.unit)}f} {self.unit}"


def _digits(unit: str) -> int:
    return {"ps": 1, "um^2": 2, "s": 0, "V": 3, "pins": 0}.get(unit, 3)


def load(path: Path = TARGETS) -> dict:
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict) or "targets" not in data:
        raise ValueError(f"{path}: needs a 'targets' list")
    for t in data["targets"]:
        for k in ("id", "what", "measure", "command"):
            if k not in t:
                raise ValueError(f"{path}: target {t.get('id', t)} has no {k!r}")
        if t["measure"]["kind"] not in MEASURES:
            raise ValueError(f"{path}: target {t['id']}: unknown measure kind {t['measure']['kind']!r} "
                             f"(known: {', '.join(MEASURES)})")
        if "max" not in t and "min" not in t and not t.get("stated"):
            raise ValueError(f"{path}: target {t['id']} has no max/min (or stated: true)")
    return data


def select_cells(t: dict, families: dict, lib_cells: list[str]) -> list[str | None]:
    """The cells a target applies to: `cells` (a list or a family name), filtered by
    `hs: true` (the kit hs library has a cell of that name); no `cells`: one
    library-wide row."""
    spec = t.get("cells")
    if spec is None:
        return [None]
    if isinstance(spec, str):
        if spec not in families:
            raise ValueError(f"target {t['id']}: unknown family {spec!r}")
        pats = families[spec] or []
        names = [c for c in lib_cells if any(fnmatch.fnmatchcase(c, p) for p in pats)]
    else:
        names = list(spec)      # a named cell that is gone fails its measurement: a row
    if t.get("hs"):
        names = [c for c in names if kitref.has_hs(c)]
    return names


def expand(data: dict, lib_cells: dict[str, list[str]] | None = None) -> list[Row]:
    """Every (target, library, cell) row, with its measurement key."""
    families = data.get("families", {})
    rows = []
    for t in data["targets"]:
        m = dict(t["measure"])
        kind = m.pop("kind")
        libs = t.get("libs", ["urow333"])
        vs_hs = t.get("vs") == "hs"
        for lib in libs:
            cells = None
            if "cells" in t:
                cells = (lib_cells or {}).get(lib)
                cells = cells if cells is not None else cells_of(lib)
            names = select_cells(t, families, cells)
            agg = t.get("aggregate")
            groups = [names] if agg else [[n] for n in names]
            for group in groups:
                if not group:
                    continue
                keys = [_key(kind, lib, c, m, vs_hs) for c in group]
                for sense in ("max", "min"):
                    if sense in t or t.get("stated"):
                        lim = t.get(sense)
                        cell = group[0] if not agg else None
                        bound = lim.get(cell) if isinstance(lim, dict) else lim
                        if isinstance(lim, dict) and bound is None:
                            continue
                        fmt = dict(lib=lib, cell=cell or "", cells=" ".join(c for c in group if c), **m)
                        rows.append(Row(
                            target=t["id"].format(**fmt), what=t["what"].format(**fmt),
                            limit=("stated" if bound is None else
                                   f"{'<=' if sense == 'max' else '>='} {bound:g} "
                                   f"{'x hs' if vs_hs else t.get('unit', '')}".strip()),
                            key=tuple(keys) if agg else keys[0], pick=m.get("pick", "ours"),
                            bound=bound, sense=sense, vs_hs=vs_hs, unit=t.get("unit", ""),
                            command=t["command"].format(**fmt), aggregate=agg, out=m.get("out")))
                        if t.get("stated"):
                            break
    return rows


def _key(kind: str, lib: str, cell: str | None, m: dict, vs_hs: bool) -> tuple:
    corner, slew, load_ff = m.get("corner", "tt"), m.get("slew_ps", 50), m.get("load_ff", 10)
    if kind == "delay":
        # the kit cell rides along whenever there is one: the speed and vs-hs rows share a session
        return ("delay", lib, cell, corner, slew, load_ff, vs_hs or kitref.has_hs(cell))
    if kind == "domino":
        return ("domino", lib, cell, corner, slew, load_ff)
    if kind == "area":
        return ("area", lib, cell, vs_hs)
    if kind == "seq":
        return ("seq", lib, cell, m["what"], corner, slew, load_ff, vs_hs)
    if kind == "pin_grid":
        return ("pin_grid", lib, cell)
    if kind == "sites_growth":
        return ("sites_growth", lib, cell)
    if kind in ("tie", "swing"):
        return (kind, lib, cell, corner)
    if kind == "stage_time":
        return ("stage_time", tuple(m["stages"]), m["cores"])
    if kind == "signed_off":
        return ("signed_off", lib, cell)
    if kind == "block":
        return ("block", m["block"])
    if kind == "pin_access":
        return ("pin_access", lib, cell)
    if kind == "corners":
        return ("corners", lib, tuple(m["corners"]))
    raise ValueError(kind)


def measure_all(rows: list[Row], jobs: int | None = None, progress=None) -> None:
    keys = []
    for r in rows:
        for k in (r.key if isinstance(r.key[0], tuple) else (r.key,)):
            if k not in keys:
                keys.append(k)
    results: dict[tuple, dict | str] = {}
    # delay keys of one bench share ngspice sessions, DELAY_BATCH cells each (the model
    # load is most of a small cell's run); a batch that fails is measured cell by cell
    batched: dict[tuple, list[tuple]] = {}
    for k in keys:
        if k[0] == "delay":
            batched.setdefault((k[1],) + k[3:], []).append(k)
    jobs_list: list[tuple] = [k for k in keys if k[0] != "delay"]
    for group in batched.values():
        for i in range(0, len(group), DELAY_BATCH):
            jobs_list.append(("delay_batch", tuple(group[i:i + DELAY_BATCH])))
    with ProcessPoolExecutor(jobs or os.cpu_count()) as ex:
        for n, (k, v) in enumerate(ex.map(_run_job, jobs_list), 1):
            results.update(v)
            if progress:
                progress(f"[{n}/{len(jobs_list)}] {' '.join(map(str, k[:3] if k[0] != 'delay_batch' else [k[0], len(k[1])]))}")
    for r in rows:
        agg = r.aggregate
        ks = r.key if agg else (r.key,)
        vals = [results[k] for k in ks]
        bad = [v for v in vals if isinstance(v, str)]
        if bad:
            r.note = bad[0]
            continue
        if r.out:
            if r.out not in vals[0].get("out", {}):
                r.note = f"no arc to {r.out}"
                continue
            vals = [{**v, **v["out"][r.out]} for v in vals]
        picked = [v[r.pick] for v in vals]
        if agg == "min":
            r.measured = min(picked)
            r.note = f"{ks[picked.index(r.measured)][2]}"
        elif agg == "spread":
            # the family's largest deviation from its mean, in %
            mean = sum(picked) / len(picked)
            dev = [abs(p - mean) / mean * 100 for p in picked]
            worst = max(range(len(dev)), key=dev.__getitem__)
            r.measured = dev[worst]
            r.note = (f"{ks[worst][2]} {picked[worst]:.1f} ps, family mean {mean:.1f} ps "
                      f"({', '.join(f'{k[2]} {p:.1f}' for k, p in zip(ks, picked))})")
        else:
            r.measured = picked[0]
            if r.vs_hs:
                r.hs = vals[0].get("hs")
            if vals[0].get("what"):
                r.note = vals[0]["what"]


def table(rows: list[Row], all_rows: bool = False) -> str:
    show = rows if all_rows else [r for r in rows if r.status == "unmet"]
    out = ["| target | limit | measured | margin | remeasure |" + (" status |" if all_rows else ""),
           "|---|---|---|---|---|" + ("---|" if all_rows else "")]
    for r in show:
        out.append(f"| {r.target}: {r.what} | {r.limit} | {r.measured_text()} | {r.margin_text()} | "
                   f"`{r.command}` |" + (f" {r.status} |" if all_rows else ""))
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m urowlift.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--targets", type=Path, default=TARGETS)
    ap.add_argument("--all", action="store_true", help="every target, met or not")
    ap.add_argument("--strict", action="store_true", help="exit 1 while a target is unmet (make release)")
    ap.add_argument("--only", help="targets whose id matches this glob")
    ap.add_argument("-j", type=int, default=None, help="parallel measurements (default: all cores)")
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    rows = expand(load(a.targets))
    if a.only:
        rows = [r for r in rows if fnmatch.fnmatchcase(r.target, a.only)]
    measure_all(rows, a.j, progress=lambda s: print(s, file=sys.stderr, flush=True))
    unmet = [r for r in rows if r.status == "unmet"]
    met = sum(r.status == "met" for r in rows)
    head = (f"unmet targets: {len(unmet)} of {len(rows)} rows ({met} met, "
            f"{sum(r.status == 'stated' for r in rows)} stated) from {a.targets.name}")
    text = f"## {head}\n\n" + table(rows, a.all)
    print(text, end="")
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(f"# Targets of this build\n\nMade by `make unmet` (`python -m urowlift.unmet "
                            f"--all`).\n\n{head}\n\n" + table(rows, True))
    return 1 if a.strict and unmet else 0


if __name__ == "__main__":
    sys.exit(main())
