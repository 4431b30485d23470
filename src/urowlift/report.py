"""Sign-off summary of one library: one row per cell, from the files the
make steps left under build/<lib>/.  Writes build/<lib>/signoff.md and prints it.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import ROOT
from .signoff import cell, cells_of, fixed_bbox

SITE = {"urow272": 0.46, "urow333": 0.48, "urow272r": 0.46}


def _status(ok: Path, detail: Path | None = None) -> str:
    if ok.exists():
        return "pass"
    if detail is not None and detail.exists():
        return "FAIL"
    return "not run"


def _drc_count(p: Path) -> str:
    if not p.exists():
        return "not run"
    n = sum(int(l.split()[1]) for l in p.read_text().splitlines() if l and not l.startswith(" "))
    return "0" if n == 0 else f"{n} FAIL"


def _sim(p: Path) -> str:
    if not p.exists():
        return "not run"
    text = p.read_text()
    m = re.search(r"kind=\w+: (\S+)", text)
    verdict = m.group(1) if m else "?"
    d = dict(re.findall(r"measure (tp\w+_ps) = ([\d.]+)", text))
    if d:
        verdict += " (" + "/".join(f"{float(v):.0f}" for v in d.values()) + " ps)"
    return verdict


def _xor(report: Path) -> dict[str, str]:
    out: dict[str, str] = {}
    if not report.exists():
        return out
    for line in report.read_text().splitlines():
        t = line.split()
        if len(t) >= 4 and "__" in t[0] and not line.startswith("#"):
            out[t[0]] = (f"{t[2].removeprefix('sky130_fd_sc_')} {t[3]} {t[4]}"
                          + (" EQUAL" if t[1] == "YES" else ""))
    return out


def table(lib: str, root: Path = ROOT) -> str:
    b = root / "build" / lib
    xor = _xor(b / "xor.txt")
    rows = ["| cell | sites | Magic DRC (taps, array) | KLayout DRC | LVS | sim tt | sim ss | nearest kit cell, orientation, XOR/union |",
            "|---|---|---|---|---|---|---|---|"]
    for name in cells_of(lib, root):
        c = cell(lib, name, root)
        if not c.mag.exists():   # a derived cell the retargeter could not make
            rows.append(f"| {c.full} | not built (the retarget step failed) | | | | | | |")
            continue
        x0, _, x1, _, s = fixed_bbox(c.mag)
        sites = round((x1 - x0) * 0.005 * (2 // s) / SITE[lib], 3)
        ok = b / "ok"
        rows.append("| " + " | ".join([
            c.full, f"{sites:g}",
            _drc_count(b / "drc" / f"{c.full}.magic.txt"),
            _drc_count(b / "drc" / f"{c.full}.klayout.txt"),
            _status(ok / f"{name}.lvs", b / "lvs" / f"{c.full}.out"),
            _sim(b / "sim" / f"{c.full}.tt.txt"),
            _sim(b / "sim" / f"{c.full}.ss.txt"),
            xor.get(c.full, "not run"),
        ]) + " |")
    return "\n".join(rows) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="urowlift report")
    ap.add_argument("--lib", default="urow272")
    a = ap.parse_args(argv)
    t = table(a.lib)
    out = ROOT / "build" / a.lib / "signoff.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(t)
    print(t, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
