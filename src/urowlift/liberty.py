"""A small Liberty reader: groups, simple and complex attributes, and NLDM
table lookup by bilinear interpolation (what a timing tool does inside the
table).  Used by the datasheets and the independent arc check."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "Group":
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(g)} {kind} {name or ''}")
        return g[0]


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    toks = [t for t in _TOKEN.findall(text) if not t.startswith("/*") and t != "\\\n"]
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(_unq(v) for v in val)
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {toks[pos]!r} after {name!r}")
    top = Group("file", [])
    group_body(top)
    return top.groups[0]


def read(path: str | Path) -> Group:
    return parse(Path(path).read_text())


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    i1 = [float(x) for x in g.complex["index_1"][0][0].split(",")]
    i2 = [float(x) for x in g.complex["index_2"][0][0].split(",")]
    vals = [[float(x) for x in row.split(",")] for row in g.complex["values"][0]]
    return i1, i2, vals


def lookup(g: Group, x1: float, x2: float) -> float:
    """Bilinear interpolation (extrapolation at the edges) in an NLDM table."""
    i1, i2, v = table(g)

    def seg(idx, x):
        for k in range(len(idx) - 2):
            if x < idx[k + 1]:
                return k
        return len(idx) - 2
    a, b = seg(i1, x1), seg(i2, x2)
    t = (x1 - i1[a]) / (i1[a + 1] - i1[a])
    s = (x2 - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - t) * (1 - s) * v[a][b] + t * (1 - s) * v[a + 1][b]
            + (1 - t) * s * v[a][b + 1] + t * s * v[a + 1][b + 1])


def lookup1(g: Group, x: float) -> float:
    """Linear interpolation (extrapolation at the ends) in a one-dimensional table."""
    i1 = [float(v) for v in g.complex["index_1"][0][0].split(",")]
    v = [float(x) for x in g.complex["values"][0][0].split(",")]
    k = next((k for k in range(len(i1) - 2) if x < i1[k + 1]), len(i1) - 2)
    return v[k] + (v[k + 1] - v[k]) * (x - i1[k]) / (i1[k + 1] - i1[k])
