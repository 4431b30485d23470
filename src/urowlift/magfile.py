"""Reader and writer of Magic's .mag format (the subset standard cells use).

Understood: the header (magic, tech, magscale, timestamp), layer sections of
`rect` lines, `<< labels >>` with `flabel`/`rlabel` and `port` lines,
`<< properties >>` with `string` lines, subcell `use` blocks (timestamp,
transform, box), and `<< end >>`.  Anything else is an error naming the file
and line.  Coordinates are kept in the file's internal units; `scale` is the
nm per unit (5 nm for `magscale 1 2`, 10 nm without magscale).
"""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

# Layers a standard cell of ours may carry (Magic's sky130A names).
KNOWN_LAYERS = {
    "nwell", "pwell", "ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "nmoslvt", "pmos",
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "poly", "polycont",
    "locali", "viali", "mcon", "metal1", "via1", "metal2", "checkpaint",
}


class MagError(Exception):
    pass


@dataclass
class Label:
    kind: str          # flabel / rlabel
    layer: str
    rect: list[int]    # x1 y1 x2 y2
    rest_pre: list[str]   # tokens between rect and text (sticky/justification/font...)
    text: str
    port: list[str] | None = None   # tokens after "port"


@dataclass
class Use:
    cell: str
    inst: str
    transform: list[int]
    box: list[int]


@dataclass
class Mag:
    path: Path
    tech: str = "sky130A"
    magscale: tuple[int, int] = (1, 1)
    rects: dict[str, list[list[int]]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    props: dict[str, list[str]] = field(default_factory=dict)
    uses: list[Use] = field(default_factory=list)

    @property
    def nm(self) -> int:
        """nm per internal unit."""
        return 10 * self.magscale[0] // self.magscale[1]


def _err(path, n, msg) -> MagError:
    return MagError(f"{path}:{n}: {msg}")


def _ints(path, n, toks, count) -> list[int]:
    if len(toks) < count:
        raise _err(path, n, f"expected {count} numbers, got {' '.join(toks)!r}")
    try:
        return [int(t) for t in toks[:count]]
    except ValueError:
        raise _err(path, n, f"not an integer in {' '.join(toks)!r}") from None


def read(path: str | Path) -> Mag:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise MagError(f"{path}: {e.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise _err(path, 1, "not a Magic file (first line is not 'magic')")
    mag = Mag(path)
    section = None
    use: Use | None = None
    for n, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line:
            continue
        t = line.split()
        if t[0] == "<<":
            if len(t) != 3 or t[2] != ">>":
                raise _err(path, n, f"bad section line {line!r}")
            section = t[1]
            if section not in ("labels", "properties", "end") and section not in KNOWN_LAYERS:
                raise _err(path, n, f"unknown layer {section!r}")
            if section == "end":
                break
            mag.rects.setdefault(section, []) if section not in ("labels", "properties") else None
            continue
        if t[0] == "tech" and section is None:
            mag.tech = t[1]
        elif t[0] == "magscale" and section is None:
            a, b = _ints(path, n, t[1:], 2)
            mag.magscale = (a, b)
        elif t[0] == "timestamp":
            pass
        elif t[0] == "use":
            if len(t) < 2:
                raise _err(path, n, "use without a cell name")
            use = Use(t[1], t[2] if len(t) > 2 else t[1], [1, 0, 0, 0, 1, 0], [0, 0, 0, 0])
            mag.uses.append(use)
            section = None
        elif t[0] == "transform" and use is not None:
            use.transform = _ints(path, n, t[1:], 6)
        elif t[0] == "box" and use is not None:
            use.box = _ints(path, n, t[1:], 4)
        elif t[0] == "rect" and section in KNOWN_LAYERS:
            r = _ints(path, n, t[1:], 4)
            if r[0] >= r[2] or r[1] >= r[3]:
                raise _err(path, n, f"empty rectangle {r}")
            mag.rects[section].append(r)
        elif t[0] in ("flabel", "rlabel") and section == "labels":
            # flabel layer [s] x1 y1 x2 y2 rot font size a b c text ; rlabel layer [s] x1 y1 x2 y2 pos text
            toks = t[2:]
            sticky = []
            if toks and toks[0] == "s":
                sticky, toks = ["s"], toks[1:]
            r = _ints(path, n, toks, 4)
            mag.labels.append(Label(t[0], t[1], r, sticky + [], " ".join(toks[-1:])))
            mag.labels[-1].rest_pre = sticky + ["RECT"] + toks[4:-1]
        elif t[0] == "port" and section == "labels":
            if not mag.labels:
                raise _err(path, n, "port line before any label")
            mag.labels[-1].port = t[1:]
        elif t[0] == "string" and section == "properties":
            if len(t) < 2:
                raise _err(path, n, "property without a key")
            mag.props[t[1]] = t[2:]
        else:
            raise _err(path, n, f"not understood in section {section!r}: {line!r}")
    return mag


def dumps(mag: Mag, timestamp: int = 0) -> str:
    out = ["magic", f"tech {mag.tech}"]
    if mag.magscale != (1, 1):
        out.append(f"magscale {mag.magscale[0]} {mag.magscale[1]}")
    out.append(f"timestamp {timestamp}")
    for layer, rects in mag.rects.items():
        if not rects or layer == "checkpaint":
            continue
        out.append(f"<< {layer} >>")
        out += [f"rect {r[0]} {r[1]} {r[2]} {r[3]}" for r in sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))]
    for u in mag.uses:
        out += [f"use {u.cell} {u.inst}", "timestamp 0",
                "transform " + " ".join(map(str, u.transform)), "box " + " ".join(map(str, u.box))]
    if mag.labels:
        out.append("<< labels >>")
        for lb in mag.labels:
            pre = [(" ".join(map(str, lb.rect)) if tok == "RECT" else tok) for tok in lb.rest_pre]
            out.append(f"{lb.kind} {lb.layer} {' '.join(pre)} {lb.text}")
            if lb.port is not None:
                out.append("port " + " ".join(lb.port))
    if mag.props:
        out.append("<< properties >>")
        out += [f"string {k} {' '.join(v)}" for k, v in sorted(mag.props.items())]
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_atomic(path: Path, text: str) -> None:
    """Write to a temporary file beside the target, then rename: a failed run
    never leaves a partial file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
