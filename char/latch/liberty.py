"""Read timing figures of one kit cell from a Liberty file (for comparison only)."""
from __future__ import annotations

import re
from pathlib import Path


def _groups(text: str, start: int = 0):
    """Yield (name, args, body_start, body_end) of groups at one nesting level."""
    pat = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{')
    i = start
    while True:
        m = pat.search(text, i)
        if not m:
            return
        depth, j = 1, m.end()
        while depth:
            c = text[j]
            depth += (c == "{") - (c == "}")
            j += 1
        yield m.group(1), m.group(2).strip().strip('"'), m.end(), j - 1
        i = j


def _sub(text, a, b, name=None):
    body = text[a:b]
    return [(n, args, a + s, a + e) for n, args, s, e in _groups(body) if name in (None, n)]


def cell_text(lib: Path, cell: str) -> str:
    text = lib.read_text()
    i = text.index(f'cell ("{cell}")')
    g = next(_groups(text, i))
    return text[g[2]:g[3]]


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]


def _interp2(x1, x2, tab, a, b):
    def seg(xs, v):
        for k in range(len(xs) - 1):
            if v <= xs[k + 1] or k == len(xs) - 2:
                return k, (v - xs[k]) / (xs[k + 1] - xs[k])
    i, fa = seg(x1, a)
    if len(x2) == 1:
        return tab[i][0] + fa * (tab[i + 1][0] - tab[i][0])
    j, fb = seg(x2, b)
    r0 = tab[i][j] + fb * (tab[i][j + 1] - tab[i][j])
    r1 = tab[i + 1][j] + fb * (tab[i + 1][j + 1] - tab[i + 1][j])
    return r0 + fa * (r1 - r0)


def figure(lib: Path, cell: str, pin: str, related: str, table: str, x1: float, x2: float,
           timing_type: str | None = None) -> float | None:
    """Value (ns) of `table` in the timing group of `pin` related to `related`, at
    index_1 = x1, index_2 = x2 (bilinear inside the table, linear beyond)."""
    text = cell_text(lib, cell)
    for n, args, a, b in _sub(text, 0, len(text), "pin"):
        if args != pin:
            continue
        for tn, _, ta, tb in _sub(text, a, b, "timing"):
            body = text[ta:tb]
            if f'related_pin : "{related}"' not in body:
                continue
            if timing_type and f'timing_type : "{timing_type}"' not in body:
                continue
            for gn, _, ga, gb in _sub(text, ta, tb, table):
                g = text[ga:gb]
                i1 = _nums(re.search(r'index_1\s*\("([^"]*)"', g).group(1))
                m2 = re.search(r'index_2\s*\("([^"]*)"', g)
                i2 = _nums(m2.group(1)) if m2 else [0.0]
                rows = re.search(r'values\s*\((.*?)\)\s*;', g, re.S).group(1)
                vals = [_nums(r) for r in re.findall(r'"([^"]*)"', rows)]
                return _interp2(i1, i2, vals, x1, x2)
    return None
