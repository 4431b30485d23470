"""The keeper-margin table of the domino family (issue 12 item 2; docs/domino.md), generated.

    python char/domino/table.py            run bench.py all on every urow272 domino cell whose
                                           figures are missing, then print the tables
    python char/domino/table.py --rerun    run every bench again first
    python char/domino/table.py --write    ... and replace the generated blocks of docs/domino.md
                                           (also the slow-input table from bench.py slow's reports)

Rows: the variants of the dissertation's sections 2-4 (and the AND-OR domino), in one order;
a variant with no cell in cells/urow272 is listed as not built, so the gap stays visible.
Figures come from bench.py's reports in build/urow272/char/ (the conditions are stated
there and in docs/domino.md); transistor counts from the cell's spec (gen.py): "circuit"
merges parallel devices that share every terminal (as netgen does), "drawn" counts each
schematic device.  The dissertation's Table 4.6 figures (180 nm, Spectre) are printed beside
ours for comparison, never used as targets.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import gen  # noqa: E402

CHAR = ROOT / "build/urow272/char"
DOC = ROOT / "docs/domino.md"
BEGIN, END = "<!-- keeper table: begin (char/domino/table.py --write) -->", "<!-- keeper table: end -->"
SBEGIN, SEND = "<!-- slow table: begin (char/domino/table.py --write) -->", "<!-- slow table: end -->"
RBEGIN, REND = "<!-- race table: begin (char/domino/table.py --write) -->", "<!-- race table: end -->"
# (variant, dissertation name, our cell or None, its Table 4.6 PD uW, UNM V, transistors)
VARIANTS = [
    ("CD without foot (Fig. 2.1a)", "domor8_cd_1", (66.52, 0.949, 12)),
    ("CD with foot (Fig. 2.1b)", "domor8_cdf_1", (49.41, 0.783, 13)),
    ("DFD (Fig. 2.2)", "domor8_dfd_1", (15.95, 1.081, 18)),
    ("VCD (Fig. 2.4)", None, None),
    ("LPD (Fig. 2.5)", None, None),
    ("CKCCD (Fig. 2.7)", None, None),
    ("HSD (Fig. 2.8)", None, (23.58, 0.720, 18)),
    ("Kumar et al. (Fig. 2.9)", "domor8_k3_1", (49.12, 1.095, 16)),
    ("proposed, series keeper (Fig. 3.2)", "domor8_sk2_1", (12.36, 1.102, 19)),
    ("CD with foot, fast drive", "domor8_cdf_2", None),
    ("AND-OR 2-2-2-2, footed, fast drive", "doma2222o_2", None),
]
BENCHES = ("delay", "ung", "share", "power", "idle")


def counts(cell: str) -> tuple[int, int]:
    spec = json.loads(gen.SPECS.read_text())[cell]
    devs = gen.devices(spec["opts"], spec.get("names", {}))
    merged = {(m, g, frozenset((d, s)), b) for _, m, _, g, d, s, b in devs}
    return len(merged), len(devs)


def figures(cell: str) -> dict:
    def grab(bench: str, key: str) -> float | None:
        f = CHAR / f"{cell}.{bench}.txt"
        m = re.search(rf"^{key} = ([-0-9.]+)", f.read_text(), re.M) if f.exists() else None
        return float(m.group(1)) if m else None
    return {"tpd": grab("delay", "tpd_ps"), "ung": grab("ung", "UNG_V"),
            "droop": grab("share", "droop_mV"), "xpk": grab("share", "X_peak_V"),
            "p": grab("power", "P_uW"), "idle": grab("idle", "P_uW")}


def run(cell: str) -> None:
    subprocess.run([sys.executable, str(HERE / "bench.py"), "all", cell], cwd=ROOT,
                   stdout=subprocess.DEVNULL, check=False)


def f(v, fmt):
    return "-" if v is None else format(v, fmt)


def tables() -> str:
    head = ("| variant | cell | A->X tt 5 fF (ps) | UNG (V) | charge sharing: dyn droop (mV) / "
            "X peak (mV) | power (uW) | idle (uW) | transistors circuit / drawn |\n"
            "|---|---|---|---|---|---|---|---|\n")
    rows, cmp_ = [], []
    for name, cell, diss in VARIANTS:
        if cell is None:
            rows.append(f"| {name} | not built | - | - | - | - | - | - |")
        else:
            x = figures(cell)
            nc, nd = counts(cell)
            rows.append(f"| {name} | `{cell}` | {f(x['tpd'], '.1f')} | {f(x['ung'], '.3f')} | "
                        f"{f(x['droop'], '.1f')} / {f(x['xpk'] and x['xpk'] * 1e3, '.1f')} | "
                        f"{f(x['p'], '.3f')} | {f(x['idle'], '.3f')} | {nc} / {nd} |")
        if diss:
            x = figures(cell) if cell else {}
            nc = counts(cell)[0] if cell else None
            cmp_.append(f"| {name} | {diss[0]:g} | {f(x.get('p'), '.3f')} | {diss[1]:g} | "
                        f"{f(x.get('ung'), '.3f')} | {diss[2]} | {f(nc, 'd')} |")
    cmp_head = ("| variant | dissertation PD (uW) | ours PD (uW) | dissertation UNM (V) | ours UNG (V) "
                "| dissertation transistors | ours (circuit) |\n|---|---|---|---|---|---|---|\n")
    return (head + "\n".join(rows) + "\n\nAgainst the dissertation's Table 4.6 (180 nm, Spectre; "
            "absolute values are not comparable, its numbers are compared, never used as targets):\n\n"
            + cmp_head + "\n".join(cmp_) + "\n")


def slow_table() -> str:
    """The slow-input bench (bench.py slow) of every cell and row and corner that has a report
    in build/<lib>/char/CELL.slow_<corner>.txt (the reports are made by make -C char/domino
    slow and bench.py slow --lib L --corner C)."""
    out = ["| cell | row | corner | dyn at DC, A0 high, X held low (V) | slowest A0 -> X of the 9 "
           "points (ps) | points that evaluate |", "|---|---|---|---|---|---|"]
    for _, cell, _ in VARIANTS:
        for lib in ("urow272", "urow333"):
            for corner in ("ss", "tt", "ff"):
                rep = ROOT / f"build/{lib}/char/{cell}.slow_{corner}.txt"
                if not cell or not rep.exists():
                    continue
                t = rep.read_text()
                dc = re.search(r"v\(xdut.dyn\) = ([-0-9.eE+]+)", t)
                tp = [float(x) for x in re.findall(r"tpd +([0-9.]+) ps", t)]
                n = len(re.findall(r"^  slew", t, re.M))
                bad = t.count("DOES NOT EVALUATE")
                out.append(f"| `{cell}` | {lib} | {corner} | {f(dc and float(dc.group(1)), '.3f')} | "
                           f"{f(max(tp) if tp else None, '.1f')} | {n - bad} of {n} |")
    return "\n".join(out) + "\n"


def race_table() -> str:
    """The AND-OR race reports of char/domino/race.py (build/urow333/char/doma2222o_2.race_*.txt)."""
    out = []
    for corner in ("tt", "ss"):
        f = ROOT / f"build/urow333/char/doma2222o_2.race_{corner}.txt"
        if f.exists():
            out += ["```", f.read_text().rstrip(), "```", ""]
    return "\n".join(out) if out else "(no race report: run char/domino/race.py)\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--rerun", action="store_true")
    ap.add_argument("--write", action="store_true", help="replace the generated block of docs/domino.md")
    a = ap.parse_args(argv)
    for _, cell, _ in VARIANTS:
        if cell and (a.rerun or any(v is None for v in figures(cell).values())):
            print(f"bench.py all {cell}", file=sys.stderr, flush=True)
            run(cell)
    t, st = tables(), slow_table()
    sys.stdout.write(t + "\n" + st)
    if a.write:
        doc = DOC.read_text()
        for b, e, x in ((BEGIN, END, t), (SBEGIN, SEND, st), (RBEGIN, REND, race_table())):
            i, j = doc.index(b), doc.index(e)
            doc = doc[:i + len(b)] + "\n" + x + doc[j:]
        DOC.write_text(doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
