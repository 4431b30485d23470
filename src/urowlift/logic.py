"""Boolean helpers of the combinational characterisation: a cell's truth table
(from its Verilog model) to the Liberty function, its timing arcs with their
sensitising side-input states, and the `when` conditions, written as the kit's
high-speed library (sky130_fd_sc_hs) writes them:

    function : "(!A1&!B1) | (!A2&!B1)";            minimal sum of products
    timing () { related_pin : "B1"; when : "(!A1&A2)"; sdf_cond : "(!A1&A2)"; ... }
                                                    one arc per sensitising state, the
                                                    condition only when there are several
    internal_power () { related_pin : "B1"; when : "(!A1) | (!A2)"; ... }
                                                    one per related pin and sense
    leakage_power () { when : "!A1&A2&!B1"; ... }   one per input state

A table is {input vector: {output: 0 | 1}}, bit i of the vector = inputs[i].
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations


@dataclass(frozen=True)
class Arc:
    pin: str                     # the switching input
    out: str
    side: tuple[tuple[str, int], ...]   # the other inputs' levels, in input order
    sense: str                   # positive_unate | negative_unate

    @property
    def inverting(self) -> bool:
        return self.sense == "negative_unate"


def _implicants(ones: set[int], n: int) -> list[tuple[int, int]]:
    """Prime implicants (value, mask of don't-care bits) of the minterms `ones`."""
    terms = {(m, 0) for m in ones}
    primes = set()
    while terms:
        nxt, used = set(), set()
        for (v1, m1), (v2, m2) in combinations(sorted(terms), 2):
            d = v1 ^ v2
            if m1 == m2 and d and not d & (d - 1):
                nxt.add((v1 & ~d, m1 | d))
                used |= {(v1, m1), (v2, m2)}
        primes |= terms - used
        terms = nxt
    return sorted(primes)


def _covers(term: tuple[int, int], m: int) -> bool:
    v, mask = term
    return (m & ~mask) == v


def minimal_sop(ones: set[int], n: int) -> list[tuple[int, int]]:
    """A minimal cover of `ones` by prime implicants (fewest terms, then fewest literals;
    exhaustive, which is fine for a cell's few inputs)."""
    if not ones:
        return []
    primes = _implicants(ones, n)
    best = None
    for k in range(1, len(primes) + 1):
        for sel in combinations(primes, k):
            if all(any(_covers(t, m) for t in sel) for m in ones):
                lits = sum(n - bin(t[1]).count("1") for t in sel)
                if best is None or lits < best[0]:
                    best = (lits, sel)
        if best:
            return list(best[1])
    raise AssertionError("no cover")


def sop_text(terms: list[tuple[int, int]], names: list[str], outer: bool = True) -> str:
    """Terms as the kit writes them: "(A&!B) | (C)", each term's literals in input
    order, the terms in text order.  A constant: "1" or "0"."""
    if not terms:
        return "0"
    out = []
    for v, mask in terms:
        lits = [("" if (v >> i) & 1 else "!") + p for i, p in enumerate(names) if not (mask >> i) & 1]
        if not lits:
            return "1"
        out.append("&".join(lits))
    out.sort(key=lambda t: f"({t})")
    return " | ".join(f"({t})" if outer else t for t in out)


def function(table: dict[int, dict[str, int]], inputs: list[str], out: str) -> str:
    ones = {v for v, o in table.items() if o[out] == 1}
    return sop_text(minimal_sop(ones, len(inputs)), inputs)


def arcs(table: dict[int, dict[str, int]], inputs: list[str], outputs: list[str]) -> list[Arc]:
    """Every (input, output, side state) where the output follows or inverts the input."""
    out = []
    for i, a in enumerate(inputs):
        side = [p for p in inputs if p != a]
        for y in outputs:
            for s in range(1 << len(side)):
                lv = {p: (s >> (len(side) - 1 - k)) & 1 for k, p in enumerate(side)}
                v0 = sum(lv[p] << j for j, p in enumerate(inputs) if p != a)
                lo, hi = table[v0][y], table[v0 | 1 << i][y]
                if lo != hi and {lo, hi} == {0, 1}:
                    out.append(Arc(a, y, tuple((p, lv[p]) for p in side),
                                   "positive_unate" if hi else "negative_unate"))
    return out


def state_text(side: tuple[tuple[str, int], ...]) -> str:
    """One side state as a `when` product: "(A2&!B1)"."""
    return "(" + "&".join(("" if v else "!") + p for p, v in side) + ")"


def union_text(states: list[tuple[tuple[str, int], ...]]) -> str:
    """Several side states (of the same pins) as a minimal `when` sum: "(!A1) | (!A2)";
    "" when they are every state (no condition)."""
    pins = [p for p, _ in states[0]]
    n = len(pins)
    ones = {sum(v << i for i, (_, v) in enumerate(s)) for s in states}
    if len(ones) == 1 << n:
        return ""
    return sop_text(minimal_sop(ones, n), pins)


def leak_text(vec: int, inputs: list[str]) -> str:
    """An input state as the kit's leakage `when`: "!A&B" (no parentheses)."""
    return "&".join(("" if (vec >> i) & 1 else "!") + p for i, p in enumerate(inputs))


def leak_order(inputs: list[str]) -> list[int]:
    """Input vectors in the kit's order of leakage groups (first input most significant)."""
    n = len(inputs)
    return sorted(range(1 << n), key=lambda v: [(v >> i) & 1 for i in range(n)])


def verilog_expr(terms_text: str) -> str:
    """A Liberty function ("(!A) | (B&C)") as a Verilog expression."""
    return terms_text.replace("!", "~").replace("&", " & ").replace(" | ", " | ")
