"""Per-cell sign-off steps: schematic netlist, GDS + Magic DRC, KLayout DRC,
extraction, LVS and LEF.  Each step is one command so that make can run
every cell in parallel; each writes its result under build/<lib>/ and exits
non-zero when the cell fails.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .magfile import write_atomic

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
XSCHEMRC = PDK / "libs.tech/xschem/xschemrc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"

ROW_HEIGHT = {"urow272": 2.72, "urow333": 3.33, "urow272r": 2.72}


class SignoffError(Exception):
    pass


@dataclass
class Cell:
    lib: str
    name: str  # short name, e.g. inv_1
    src: Path  # cells/<lib>/<name>/
    build: Path  # build/<lib>/

    @property
    def full(self) -> str:
        return f"{self.lib}__{self.name}"

    @property
    def mag(self) -> Path:
        return self.src / f"{self.full}.mag"

    @property
    def sch(self) -> Path:
        return self.src / f"{self.name}.sch"

    @property
    def work(self) -> Path:
        return self.build / "work" / self.name

    def out(self, kind: str, suffix: str) -> Path:
        return self.build / kind / f"{self.full}{suffix}"


# Libraries made by the retargeter from a drawn one; their cells live in
# build/<lib>/cells/<cell>/ and are never committed.
DERIVED = {"urow333": "urow272", "urow272r": "urow333"}
# A round-trip library (urow272 -> urow333 -> urow272) sits on the row of
# the library it is named after; it lives in build/ only, LEF included.
TEMPLATE = {"urow272r": "urow272"}


def template_of(lib: str) -> str:
    """The row template (rules/rows.yaml) a library's cells sit on."""
    return TEMPLATE.get(lib, lib)


def drawn_of(lib: str) -> str:
    """The drawn library a derived one comes from, through every step."""
    while lib in DERIVED:
        lib = DERIVED[lib]
    return lib


def cell_dir(lib: str, name: str, root: Path = ROOT) -> Path:
    if lib in DERIVED:
        return root / "build" / lib / "cells" / name
    return root / "cells" / lib / name


def cell(lib: str, name: str, root: Path = ROOT, build: Path | None = None,
         src: Path | None = None) -> Cell:
    return Cell(lib, name, src or cell_dir(lib, name, root),
                build or root / "build" / lib)


def cells_of(lib: str, root: Path = ROOT) -> list[str]:
    """Cells of a library: the drawn ones, or for a derived library those of its source."""
    base = drawn_of(lib)
    d = root / "cells" / base
    return sorted(p.name for p in d.iterdir() if (p / f"{base}__{p.name}.mag").exists())


def run(cmd: list[str], log: Path, env: dict | None = None, cwd: Path | None = None,
        timeout: int = 600) -> subprocess.CompletedProcess:
    log.parent.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ)
    full_env.setdefault("PDK_ROOT", str(PDK_ROOT))
    if env:
        full_env.update({k: str(v) for k, v in env.items()})
    with open(log, "w") as fh:
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=full_env,
                           cwd=cwd, timeout=timeout, stdin=subprocess.DEVNULL)
    return p


def magic(script: Path, log: Path, env: dict, cwd: Path) -> None:
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
            log, env=env, cwd=cwd)
    if p.returncode != 0:
        raise SignoffError(f"magic {script.name} failed (rc {p.returncode}), see {log}")


def cellpath(c: Cell) -> str:
    """Folders Magic searches for the cell and the row's tap cell."""
    return ":".join(str(p) for p in sorted((c.src.parent).iterdir()) if p.is_dir()) \
        + ":" + str(c.src)


# ---------------------------------------------------------------- wrappers

def _use(name: str, inst: str, a: int, b: int, c: int, d: int, e: int, f: int,
         bbox: tuple[int, int, int, int]) -> str:
    return (f"use {name} {inst}\ntimestamp 0\ntransform {a} {b} {c} {d} {e} {f}\n"
            f"box {bbox[0]} {bbox[1]} {bbox[2]} {bbox[3]}\n")


def fixed_bbox(mag: Path) -> tuple[int, int, int, int, int]:
    """FIXED_BBOX of a .mag in the file's own units, and its magscale."""
    text = mag.read_text()
    scale = 1
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if m:
        scale = int(m.group(2)) // int(m.group(1))
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.M)
    if not m:
        raise SignoffError(f"{mag}: no FIXED_BBOX property")
    x0, y0, x1, y1 = map(int, m.groups())
    return x0, y0, x1, y1, scale


def write_wrappers(c: Cell, tap: Cell) -> tuple[Path, Path]:
    """Two DRC wrappers in internal units (magscale 1 2, 5 nm):
    taps:  tap | cell | tap
    array: tap | cell | cell mirrored in X | cell | tap (a tap between the
           cells too where the tap policy needs one), and the same row
           mirrored in Y above it, sharing the VPWR rail and the nwell."""
    def size(mag: Path) -> tuple[int, int]:
        x0, y0, x1, y1, s = fixed_bbox(mag)
        k = 2 // s  # to 5 nm units
        return (x1 - x0) * k, (y1 - y0) * k

    cw, ch = size(c.mag)
    tw, th = size(tap.mag)
    if ch != th:
        raise SignoffError(f"{c.full}: height {ch} differs from the tap's {th}")
    c.work.mkdir(parents=True, exist_ok=True)

    def row(items: list[tuple[str, int, int]], mirror_y: bool) -> list[str]:
        out, x = [], 0
        for name, w, flip in items:
            a, cc = (-1, x + w) if flip else (1, x)
            e, f = (-1, 2 * ch) if mirror_y else (1, 0)
            out.append((name, a, cc, e, f, w))
            x += w
        return out

    def mag_text(rows: list[list], name: str) -> str:
        parts = ["magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"]
        n = 0
        for r in rows:
            for (cellname, a, cc, e, f, w) in r:
                bb = (0, 0, w, ch)
                parts.append(_use(cellname, f"I{n}", a, 0, cc, 0, e, f, bb))
                n += 1
        parts.append("<< end >>\n")
        return "".join(parts)

    taps = row([(tap.full, tw, 0), (c.full, cw, 0), (tap.full, tw, 0)], False)
    base = [(tap.full, tw, 0), (c.full, cw, 0), (c.full, cw, 1), (c.full, cw, 0),
            (tap.full, tw, 0)]
    # Taps as a placer would put them (the rule table's tap policy): when three
    # cells between two taps would leave diffusion farther than the largest
    # tap distance from both, a tap goes between each pair of cells.
    from .rules import load_rules
    lu = int(round(load_rules().templates[template_of(c.lib)].max_tap_distance * 200))
    if 3 * cw > 2 * lu:
        base = [(tap.full, tw, 0), (c.full, cw, 0), (tap.full, tw, 0), (c.full, cw, 1),
                (tap.full, tw, 0), (c.full, cw, 0), (tap.full, tw, 0)]
    array = [row(base, False), row(base, True)]
    p1 = c.work / f"{c.full}__taps.mag"
    p2 = c.work / f"{c.full}__array.mag"
    p1.write_text(mag_text([taps], p1.stem))
    p2.write_text(mag_text(array, p2.stem))
    return p1, p2


# ---------------------------------------------------------------- steps

def step_sch(c: Cell) -> Path:
    out = c.out("sch", ".spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    # one HOME per cell: parallel xschem runs racing to create one ~/.xschem fail at random
    home = c.work / "xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    log = c.out("log", ".sch.log")
    p = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
             "-o", str(out.parent), "--netlist_filename", out.name,
             "--tcl", "set top_is_subckt 1; set lvs_netlist 1", str(c.sch)],
            log, env={"HOME": home}, cwd=c.src)
    if p.returncode != 0 or not out.exists():
        raise SignoffError(f"{c.full}: xschem netlist failed, see {log}")
    text = out.read_text()
    # xschem names the subckt after the .sch file; the cell name is the lib's
    text = re.sub(rf"^\.subckt {re.escape(c.name)}\b", f".subckt {c.full}", text,
                  flags=re.M)
    text = re.sub(rf"^\.ends {re.escape(c.name)}\b", ".ends", text, flags=re.M)
    out.write_text(text)
    if f".subckt {c.full}" not in text:
        raise SignoffError(f"{c.full}: schematic netlist has no .subckt {c.full}")
    return out


def step_drc(c: Cell, tap: Cell) -> Path:
    write_wrappers(c, tap)
    gds = c.out("gds", ".gds")
    gds.parent.mkdir(parents=True, exist_ok=True)
    rpt = c.out("drc", ".magic.txt")
    rpt.parent.mkdir(parents=True, exist_ok=True)
    if rpt.exists():
        rpt.unlink()
    magic(ROOT / "flow/magic/drc.tcl", c.out("log", ".drc.log"),
          {"CELL": c.full, "CELLPATH": cellpath(c) + ":" + str(tap.src),
           "WORK": c.work, "GDS": gds, "REPORT": rpt}, c.work)
    if not rpt.exists():
        raise SignoffError(f"{c.full}: Magic DRC wrote no report")
    total = 0
    for line in rpt.read_text().splitlines():
        if not line.startswith(" "):
            total += int(line.split()[1])
    if total:
        raise SignoffError(f"{c.full}: Magic DRC (full) {total} errors:\n{rpt.read_text()}")
    return rpt


def klayout_count(lyrdb: Path) -> dict[str, int]:
    root = ET.parse(lyrdb).getroot()
    counts: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'\"")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def step_klayout(c: Cell) -> Path:
    out = c.out("drc", ".klayout.txt")
    lines, total = [], 0
    for wrap in ("taps", "array"):
        gds = c.work / f"{c.full}__{wrap}.gds"
        if not gds.exists():
            raise SignoffError(f"{c.full}: {gds} missing (run the drc step first)")
        db = c.work / f"{c.full}__{wrap}.lyrdb"
        if db.exists():
            db.unlink()
        log = c.out("log", f".klayout.{wrap}.log")
        p = run(["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds}",
                 "-rd", f"top_cell={c.full}__{wrap}", "-rd", f"report={db}",
                 "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
                log)
        if p.returncode != 0 or not db.exists():
            raise SignoffError(f"{c.full}: KLayout deck failed on {wrap}, see {log}")
        counts = klayout_count(db)
        n = sum(counts.values())
        total += n
        lines.append(f"{c.full}__{wrap} {n}")
        lines += [f"  {k}: {v}" for k, v in sorted(counts.items())]
    out.write_text("\n".join(lines) + "\n")
    if total:
        raise SignoffError(f"{c.full}: KLayout DRC {total} errors:\n{out.read_text()}")
    return out


# The kit's deck takes ~3 s to start and set up whatever the layout's size, and two
# runs per cell (taps, array) made the KLayout step the slowest of the sign-off.  The
# batch places every cell's two wrappers side by side in one layout, far enough apart
# that no rule sees two of them at once, runs the deck once (threads = cores) and
# gives each marker to the wrapper whose box holds it.
BATCH_GAP_UM = 25.0        # between wrappers: beyond every rule distance of the deck


def _wrapper_regions(cells: list[Cell]):
    import klayout.db as kdb
    out = kdb.Layout()
    out.dbu = 0.001
    top = out.create_cell("URWL_BATCH")
    regions = []          # (cell, wrap, box in um)
    x = 0.0
    for c in cells:
        for wrap in ("taps", "array"):
            gds = c.work / f"{c.full}__{wrap}.gds"
            if not gds.exists():
                raise SignoffError(f"{c.full}: {gds} missing (run the drc step first)")
            src = kdb.Layout()
            src.read(str(gds))
            st = src.cell(f"{c.full}__{wrap}")
            if st is None:
                raise SignoffError(f"{c.full}: {gds} has no cell {c.full}__{wrap}")
            st.flatten(True)
            dst = out.create_cell(f"{c.full}__{wrap}")
            for li in src.layer_indexes():
                info = src.get_info(li)
                dst.shapes(out.layer(info)).insert(st.shapes(li))
            b = dst.dbbox()
            if b.empty():
                continue
            dx = x - b.left
            top.insert(kdb.DCellInstArray(dst.cell_index(), kdb.DTrans(dx, 0.0)))
            regions.append((c, wrap, (b.left + dx, b.bottom, b.right + dx, b.top)))
            x += b.width() + BATCH_GAP_UM
    return out, regions


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def _marker_xy(item) -> tuple[float, float] | None:
    for v in item.iter("value"):
        nums = _NUM.findall(v.text or "")
        if len(nums) >= 2:
            return float(nums[0]), float(nums[1])
    return None


def step_klayout_batch(cells: list[Cell], work: Path, threads: int | None = None) -> dict:
    """The KLayout deck over every cell's wrappers in one run.  Writes each cell's
    drc/<cell>.klayout.txt as step_klayout does and returns {cell full name: error
    count}; a marker that lies in no wrapper is an error of the batch itself."""
    work = work.resolve()         # the deck resolves a relative report path against its input
    work.mkdir(parents=True, exist_ok=True)
    layout, regions = _wrapper_regions(cells)
    gds = work / "klayout_batch.gds"
    layout.write(str(gds))
    db = work / "klayout_batch.lyrdb"
    if db.exists():
        db.unlink()
    log = work / "klayout_batch.log"
    thr = threads or os.cpu_count() or 1
    p = run(["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds}",
             "-rd", "top_cell=URWL_BATCH", "-rd", f"report={db}",
             "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={thr}"], log)
    if p.returncode != 0 or not db.exists():
        raise SignoffError(f"KLayout deck failed on the batch, see {log}")
    counts: dict[tuple[str, str], dict[str, int]] = {(c.full, w): {} for c, w, _ in regions}
    stray = 0
    for item in ET.parse(db).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'\"")
        # deep mode reports a marker in the cell where it was found (a wrapper, in that
        # wrapper's coordinates); only one found at the top is placed by its position
        owner = (item.findtext("cell") or "").strip()
        hit = next(((c.full, w) for c, w, _ in regions if owner == f"{c.full}__{w}"), None)
        xy = _marker_xy(item) if hit is None and owner == "URWL_BATCH" else None
        if xy is not None:
            for c, w, (x0, y0, x1, y1) in regions:
                if x0 - 1.0 <= xy[0] <= x1 + 1.0 and y0 - 1.0 <= xy[1] <= y1 + 1.0:
                    hit = (c.full, w)
                    break
        if hit is None:
            stray += 1
            continue
        counts[hit][cat] = counts[hit].get(cat, 0) + 1
    if stray:
        raise SignoffError(f"{stray} KLayout markers lie in no wrapper, see {db}")
    result = {}
    for c in cells:
        lines, total = [], 0
        for wrap in ("taps", "array"):
            cc = counts.get((c.full, wrap), {})
            n = sum(cc.values())
            total += n
            lines.append(f"{c.full}__{wrap} {n}")
            lines += [f"  {k}: {v}" for k, v in sorted(cc.items())]
        rpt = c.out("drc", ".klayout.txt")
        rpt.parent.mkdir(parents=True, exist_ok=True)
        rpt.write_text("\n".join(lines) + "\n")
        result[c.full] = total
    return result


def step_ext(c: Cell) -> tuple[Path, Path]:
    lvs = c.out("ext", ".lvs.spice")
    sim = c.out("ext", ".spice")
    lvs.parent.mkdir(parents=True, exist_ok=True)
    c.work.mkdir(parents=True, exist_ok=True)
    for p in (lvs, sim):
        if p.exists():
            p.unlink()
    magic(ROOT / "flow/magic/ext.tcl", c.out("log", ".ext.log"),
          {"CELL": c.full, "CELLPATH": cellpath(c), "WORK": c.work,
           "LVS": lvs, "SIM": sim}, c.work)
    for p in (lvs, sim):
        if not p.exists():
            raise SignoffError(f"{c.full}: extraction wrote no {p.name}")
        p.write_text(canonical_netlist(p.read_text()))
    return lvs, sim


def canonical_netlist(text: str) -> str:
    """Magic's element order varies from run to run (its hash order); the
    order of the elements is the order ngspice stamps its matrix in, which
    moves the last digits of a result.  Sorted and renumbered, the same
    layout always gives the same netlist, and the Liberty is reproducible."""
    lines = text.replace("\n+", " ").splitlines()
    out, body = [], []
    for line in lines:
        t = line.split()
        if t and t[0][:1] in "XxCcRr" and not t[0].startswith("*"):
            body.append(t)
        else:
            if body:
                for kind in "XRC":
                    els = sorted((b for b in body if b[0][0].upper() == kind), key=lambda b: b[1:])
                    out += [f"{kind}{i} " + " ".join(b[1:]) for i, b in enumerate(els)]
                body = []
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_ports(spice: Path, name: str) -> list[str]:
    text = spice.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SignoffError(f"{spice}: no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


# Cells without devices have nothing for netgen to compare; their check is
# which ports the layout joins.  A tap joins each body to its rail (as the
# kit's netgen setup assumes of a tap); a fill joins nothing.
NO_DEVICE_NETS = {
    "tap": [{"VGND", "VNB"}, {"VPB", "VPWR"}],
    "fill": [{"VGND"}, {"VNB"}, {"VPB"}, {"VPWR"}],
}


def ext_port_nets(ext: Path) -> list[set[str]]:
    """Partition of a cell's ports into nets, from Magic's .ext file."""
    ports, parent = [], {}
    for line in ext.read_text().splitlines():
        t = line.split()
        if t and t[0] == "port":
            ports.append(t[1].strip('"'))
        elif t and t[0] == "equiv":
            a, b = t[1].strip('"'), t[2].strip('"')
            parent.setdefault(a, a)
            parent.setdefault(b, b)
            ra, rb = a, b
            while parent[ra] != ra:
                ra = parent[ra]
            while parent[rb] != rb:
                rb = parent[rb]
            parent[ra] = rb
    groups: dict[str, set[str]] = {}
    for p in ports:
        r = p
        while parent.get(r, r) != r:
            r = parent[r]
        groups.setdefault(r, set()).add(p)
    return sorted(groups.values(), key=lambda g: sorted(g))


def no_device_kind(name: str) -> str | None:
    for kind in NO_DEVICE_NETS:
        if name.startswith(kind + "_"):
            return kind
    return None


def step_lvs(c: Cell) -> Path:
    kind = no_device_kind(c.name)
    if kind:
        ext = c.work / f"{c.full}.ext"
        out = c.out("lvs", ".out")
        out.parent.mkdir(parents=True, exist_ok=True)
        got = ext_port_nets(ext)
        want = sorted(NO_DEVICE_NETS[kind], key=lambda g: sorted(g))
        sch_ports = subckt_ports(c.out("sch", ".spice"), c.full)
        devices = [l for l in c.out("ext", ".lvs.spice").read_text().splitlines()
                   if l[:1] and l[0] in "XMxm"]
        ok = got == want and sorted(sch_ports) == sorted(set().union(*got)) and not devices
        out.write_text(f"{kind} cell: port nets {[sorted(g) for g in got]}, expected "
                       f"{[sorted(g) for g in want]}, devices {len(devices)}\n"
                       f"Final result: {'Port nets match.' if ok else 'Port nets differ.'}\n")
        if not ok:
            raise SignoffError(f"{c.full}: {out.read_text()}")
        return out
    lay = c.out("ext", ".lvs.spice")
    sch = c.out("sch", ".spice")
    out = c.out("lvs", ".out")
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    log = c.out("log", ".lvs.log")
    run(["netgen", "-batch", "lvs", f"{lay} {c.full}", f"{sch} {c.full}",
         str(NETGEN_SETUP), str(out)], log, cwd=c.work if c.work.exists() else None)
    if not out.exists():
        raise SignoffError(f"{c.full}: netgen wrote no report, see {log}")
    text = out.read_text()
    final = re.findall(r"Final result:\s*(.*)", text)
    # netgen exits 0 even on a mismatch: read the verdict
    if not final or "Circuits match uniquely" not in final[-1]:
        raise SignoffError(f"{c.full}: LVS does not match ({final[-1] if final else 'no result'}), see {out}")
    # a unique match can still carry W/L mismatches: netgen says so after it
    if "Property errors were found" in text:
        raise SignoffError(f"{c.full}: LVS does not match (device property errors), see {out}")
    lp, sp = subckt_ports(lay, c.full), subckt_ports(sch, c.full)
    if lp != sp:
        raise SignoffError(f"{c.full}: port order differs: layout {lp} schematic {sp}")
    return out


LEF_HEADER = ('VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n'
              '  BUSBITCHARS "[]" ;\n')
LEF_HEADER_KEYS = ("VERSION ", "NOWIREEXTENSIONATPIN ", "DIVIDERCHAR ", "BUSBITCHARS ")


def step_lef(c: Cell, libdir: Path) -> Path:
    libdir.mkdir(parents=True, exist_ok=True)
    lef = libdir / f"{c.full}.lef"
    c.work.mkdir(parents=True, exist_ok=True)
    tmp = c.work / f"{c.full}.lef"
    magic(ROOT / "flow/magic/lef.tcl", c.out("log", ".lef.log"),
          {"CELL": c.full, "CELLPATH": cellpath(c), "WORK": c.work, "LEF": tmp}, c.work)
    if not tmp.exists():
        raise SignoffError(f"{c.full}: Magic wrote no LEF")
    # Magic 8.3.629 now and then leaves out its four header lines (seen on
    # large cells, not reproducible on demand); write one fixed header so the
    # committed LEF equals a regenerated one
    body = [l for l in tmp.read_text().splitlines(keepends=True)
            if not l.lstrip().startswith(LEF_HEADER_KEYS)]
    write_atomic(lef, LEF_HEADER + with_mcon_obs("".join(body), mcon_rects(c.mag)))
    return lef


def mcon_rects(mag: Path) -> list[tuple[float, float, float, float]]:
    """The cell's li1-met1 contacts (Magic's viali), in um."""
    text = mag.read_text()
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    k = 0.01 * (int(m.group(1)) / int(m.group(2))) if m else 0.01
    out, on = [], False
    for line in text.splitlines():
        if line.startswith("<< "):
            on = line.strip() in ("<< viali >>", "<< mcon >>")
        elif on and line.startswith("rect "):
            x0, y0, x1, y1 = (int(v) * k for v in line.split()[1:5])
            out.append((x0, y0, x1, y1))
    return sorted(out)


def lef_mcon_missing(lef: str, rects) -> list[tuple[float, float, float, float]]:
    """The cell's mcon cuts that its LEF does not name on the mcon layer."""
    named, on = set(), False
    for line in lef.splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            on = t[1] == "mcon"
        elif on and t[:1] == ["RECT"]:
            named.add(tuple(round(float(v), 3) for v in t[1:5]))
    return [r for r in rects if tuple(round(v, 3) for v in r) not in named]


def with_mcon_obs(lef: str, rects) -> str:
    """The LEF with the cell's own mcon cuts as OBS on the cut layer.  Magic's LEF names
    no cut, so the router saw a pin's li1 pad with no contact on it and dropped its own
    mcon half over the cell's one (ct.1 in a routed block: dfrtp_2's CLK pad); with
    the cuts known it keeps its mcon 0.19 from them or lands on the pin's met1."""
    if not rects:
        return lef
    obs = ["      LAYER mcon ;\n"] + [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n"
                                        for x0, y0, x1, y1 in rects]
    lines = lef.splitlines(keepends=True)
    end_macro = next(i for i, l in enumerate(lines) if l.startswith("END ") and
                     not l.startswith("END LIBRARY") and l.strip() != "END")
    obs_at = next((i for i, l in enumerate(lines) if l.strip() == "OBS"), None)
    if obs_at is None:
        return "".join(lines[:end_macro] + ["  OBS\n"] + obs + ["  END\n"] + lines[end_macro:])
    end_obs = next(i for i in range(obs_at + 1, len(lines)) if lines[i].strip() == "END")
    return "".join(lines[:end_obs] + obs + lines[end_obs:])


def klayout_batch_main(lib: str, names: list[str]) -> int:
    """make's KLayout step: the deck over every cell of `names` that passed Magic DRC
    since its last KLayout verdict, in one run; ok/<cell>.klayout for each clean cell."""
    todo = []
    for n in names:
        c = cell(lib, n)
        drc_ok, kl_ok = c.build / "ok" / f"{n}.drc", c.build / "ok" / f"{n}.klayout"
        if drc_ok.exists() and (not kl_ok.exists() or kl_ok.stat().st_mtime < drc_ok.stat().st_mtime):
            todo.append(c)
    if not todo:
        return 0
    print(f"klayout  {lib}: {len(todo)} cells in one run of the kit's deck", flush=True)
    try:
        res = step_klayout_batch(todo, ROOT / "build" / lib / "work" / "_klayout_batch")
    except SignoffError as e:
        print(f"FAIL klayout {lib}: {e}", file=sys.stderr)
        return 1
    rc = 0
    for c in todo:
        ok = c.build / "ok" / f"{c.name}.klayout"
        if res[c.full] == 0:
            ok.touch()
            print(f"ok   klayout  {c.full}  {c.out('drc', '.klayout.txt')}")
        else:
            ok.unlink(missing_ok=True)
            rc = 1
            print(f"FAIL klayout {c.full}: KLayout DRC {res[c.full]} errors:\n"
                  f"{c.out('drc', '.klayout.txt').read_text()}", file=sys.stderr)
    return rc


def main(argv: list[str] | None = None) -> int:
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["klayout-batch"]:
        bp = argparse.ArgumentParser(prog="urowlift signoff klayout-batch")
        bp.add_argument("--lib", default="urow272")
        bp.add_argument("--cells", required=True, help="space-separated cell names")
        b = bp.parse_args(argv[1:])
        return klayout_batch_main(b.lib, b.cells.split())
    ap = argparse.ArgumentParser(prog="urowlift signoff")
    ap.add_argument("step", choices=["sch", "drc", "klayout", "ext", "lvs", "lef"])
    ap.add_argument("--lib", default="urow272")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--tap", default="tap_1")
    a = ap.parse_args(argv)
    c = cell(a.lib, a.cell)
    try:
        if a.step == "sch":
            r = step_sch(c)
        elif a.step == "drc":
            r = step_drc(c, cell(a.lib, a.tap))
        elif a.step == "klayout":
            r = step_klayout(c)
        elif a.step == "ext":
            r = step_ext(c)
        elif a.step == "lvs":
            r = step_lvs(c)
        else:
            r = step_lef(c, ROOT / "lib" / a.lib if a.lib not in TEMPLATE else c.build / "lef")
    except SignoffError as e:
        print(f"FAIL {a.step} {c.full}: {e}", file=sys.stderr)
        return 1
    print(f"ok   {a.step:8s} {c.full}  {r if not isinstance(r, tuple) else r[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
