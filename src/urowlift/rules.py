"""Row templates and rule values (rules/rows.yaml), validated against the kit.

Every rule value in the YAML is compared, at load time, with the value the kit
itself encodes, so that nothing here can silently be looser than the process:

* Magic tech file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech), `drc`
  section: each rule line ends in a message whose last parenthesis names the
  rule, e.g. ``width allpoly,polyfill 150 "poly width < %d (poly.1a)"``.
  Distances are in drc units: (nm per lambda of the cifstyle the drc section
  names) / (drc `scalefactor`); areas in units squared.  A parenthesis with a
  single rule name is indexed under that name; a compound one such as
  ``(licon.9 + psdm.5a)`` under the name with spaces removed
  (``licon.9+psdm.5a``).
* YAML keys use rule-manual names; Magic spells some prefixes differently
  (difftap. -> diff/tap., ct. -> mcon., m1. -> met1.): see _ALIASES.
* Several tech lines may carry one rule name (different layer sets).  If they
  all give one value, that is the kit value.  If not, the YAML entry must say
  which applies with ``match: TEXT`` (a substring of the whole rule line:
  layer fields or message); the lines containing TEXT must then agree.
* ``source: klayout`` (implant rules Magic does not check): the value of the
  kit KLayout deck's ``.width(V ...).output("NAME"`` / ``.space(...)`` line.
* ``source: cif_grow`` (latch-up reach): the sum of the ``grow`` steps of the
  CIF templayer ``reach_layer`` in the drc cifstyle; ``bound: max``.
* ``source: manual`` requires ``reason:`` and is not compared.

A value looser than the kit's, an unknown rule name, or a missing template key
raises RuleError.  Template geometry is also checked against the table's own
rule values (nwell enclosure, ndiff-to-nwell, poly-contact channel, ...).
"""
from __future__ import annotations

import argparse
import functools
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import yaml

from urowlift import ROOT

DEFAULT_YAML = ROOT / "rules" / "rows.yaml"

# Rule-manual prefix -> Magic message prefix (names only, no values).
_ALIASES = {"difftap.": "diff/tap.", "ct.": "mcon.", "m1.": "met1."}

# Position of the distance/area token in each Magic drc keyword's arguments.
_VALUE_INDEX = {
    "width": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3,
    "area": 2, "edge4way": 3, "widespacing": 4, "cifwidth": 2,
    "cifspacing": 3, "cifmaxwidth": 2,
}

_SINGLE_NAME = re.compile(r"^[A-Za-z][\w/]*\.[\w.]+$")


class RuleError(ValueError):
    """The rule table is missing something or is looser than the kit."""


@dataclass(frozen=True)
class KitLine:
    keyword: str
    value_um: Decimal      # um, or um^2 for `area`
    line_no: int
    text: str
    variants: str


@dataclass(frozen=True)
class KitValue:
    """The kit's value for one YAML rule and where it came from."""
    name: str
    value: Decimal
    kind: str              # Magic keyword, 'klayout:<op>' or 'cif_grow'
    where: str             # e.g. 'sky130A.tech:4321'


@dataclass
class KitTech:
    path: Path
    unit_um: Decimal                       # one drc distance unit in um
    lines: dict[str, list[KitLine]]        # rule name -> tech lines
    reach: dict[str, Decimal]              # cif templayer -> total grow (um)


@dataclass
class RowTemplate:
    name: str
    height: float
    site_name: str
    site_width: float
    site_height: float
    met1_pitch: float
    met1_offset: float
    met1_tracks: int
    li1_x_pitch: float
    li1_x_offset: float
    li1_y_pitch: float
    li1_y_offset: float
    met1_rail_width: float
    li1_rail_width: float
    nwell_bottom: float
    nsdm_top: float
    psdm_bottom: float
    ndiff_bottom: float
    ndiff_top_max: float
    pdiff_bottom_min: float
    pdiff_top: float
    tap_cell: str
    max_tap_distance: float
    raw: dict = field(repr=False, default_factory=dict)


@dataclass
class RuleTable:
    path: Path
    rules: dict[str, float]
    kit: dict[str, KitValue]
    templates: dict[str, RowTemplate]

    def __getitem__(self, name: str) -> float:
        return self.rules[name]

    def row(self, name: str) -> RowTemplate:
        return self.templates[name]


# ---------------------------------------------------------------- kit parsing

def default_tech() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no tech file was given")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def _logical_lines(path: Path):
    """(line_no, text) with backslash continuations joined and comments cut."""
    buf, start = "", 0
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.rstrip()
        if not buf:
            start = n
        if line.endswith("\\"):
            buf += line[:-1] + " "
            continue
        buf += line
        text = buf.strip()
        buf = ""
        if text and not text.startswith("#"):
            yield start, text


@functools.lru_cache(maxsize=8)
def read_tech(path: str | os.PathLike) -> KitTech:
    """Parse the drc section (and its cifstyle's grow chains); cached."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"tech file not found: {path}")
    section = None
    cif_styles: dict[str, dict] = {}     # cifoutput style -> {scale_nm, layers}
    cur_cif = None
    cur_layer = None
    drc_scale = None
    drc_cifstyle = None
    variants = "*"
    lines: dict[str, list[KitLine]] = {}

    for n, text in _logical_lines(path):
        toks = text.split()
        head = toks[0]
        if section is None:
            if head in ("cifoutput", "drc"):
                section = head
            elif head != "end":
                section = head if len(toks) == 1 else None
            continue
        if head == "end" and len(toks) == 1:
            section = None
            continue
        if section == "cifoutput":
            if head == "style":
                cur_cif = {"scale_nm": None, "layers": {}}
                cif_styles[toks[1]] = cur_cif
                cur_layer = None
            elif head == "scalefactor" and cur_cif is not None:
                # "scalefactor 10 nanometers": nm per lambda; else centimicrons
                unit = Decimal(1) if "nanometers" in toks else Decimal(10)
                cur_cif["scale_nm"] = (Decimal(toks[1]) * unit, unit)
            elif head in ("layer", "templayer") and cur_cif is not None:
                cur_layer = cur_cif["layers"].setdefault(toks[1], [])
            elif cur_layer is not None:
                cur_layer.append(toks)
        elif section == "drc":
            if head == "scalefactor":
                drc_scale = Decimal(toks[1])
            elif head == "cifstyle":
                drc_cifstyle = toks[1]
            elif head == "variants":
                variants = " ".join(toks[1:])
            elif head in _VALUE_INDEX:
                try:
                    parts = shlex.split(text)
                except ValueError:
                    continue
                msg = parts[-1]
                m = re.search(r"\(([^()]*)\)\s*$", msg)
                if not m:
                    continue
                inner = m.group(1).strip()
                key = inner if _SINGLE_NAME.match(inner) else inner.replace(" ", "")
                try:
                    raw_val = Decimal(parts[_VALUE_INDEX[head]])
                except Exception:
                    continue
                lines.setdefault(key, []).append(
                    KitLine(head, raw_val, n, text, variants))

    if drc_scale is None or drc_cifstyle not in cif_styles:
        raise RuleError(f"{path}: no drc scalefactor/cifstyle found")
    scale_nm, cif_unit_nm = cif_styles[drc_cifstyle]["scale_nm"]
    unit_um = scale_nm / drc_scale / 1000
    for kl in lines.values():
        for i, ln in enumerate(kl):
            f = unit_um * unit_um if ln.keyword == "area" else unit_um
            kl[i] = KitLine(ln.keyword, ln.value_um * f, ln.line_no, ln.text,
                            ln.variants)
    reach = {}
    for lname, ops in cif_styles[drc_cifstyle]["layers"].items():
        grows = [Decimal(t[1]) for t in ops if t[0] == "grow"]
        if grows:
            reach[lname] = sum(grows) * cif_unit_nm / 1000
    return KitTech(path, unit_um, lines, reach)


@functools.lru_cache(maxsize=8)
def read_klayout_deck(path: str | os.PathLike) -> dict[str, list[tuple[str, Decimal, int]]]:
    """Rule name -> [(op, value um, line)] from `.op(V, ...).output("name"`."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"KLayout deck not found: {path}")
    pat = re.compile(r'\.(width|space|separation|enclosing)\(\s*(?:[^,()]+,\s*)?'
                     r'([0-9]*\.?[0-9]+)\s*,[^)]*\)\s*\.output\(\s*"([^"]+)"')
    out: dict[str, list] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        for m in pat.finditer(line):
            out.setdefault(m.group(3), []).append((m.group(1), Decimal(m.group(2)), n))
    return out


def _magic_candidates(name: str) -> list[str]:
    names = [name]
    for a, b in _ALIASES.items():
        if name.startswith(a):
            names.append(b + name[len(a):])
    return names


def _single(name: str, values: list[tuple[Decimal, str, str]], what: str) -> KitValue:
    distinct = sorted({v for v, _, _ in values})
    if len(distinct) != 1:
        detail = "; ".join(f"{v} um at {w}" for v, _, w in values)
        raise RuleError(f"rule {name}: {what} give different kit values ({detail}); "
                        f"add `match:` to the YAML entry to choose one")
    v, kind, where = values[0]
    return KitValue(name, distinct[0], kind, where)


def kit_value(name: str, entry: dict, tech: KitTech, deck: Path) -> KitValue | None:
    """The kit's value for a YAML rule entry (None for `source: manual`)."""
    source = entry.get("source", "magic")
    if source == "manual":
        if not entry.get("reason"):
            raise RuleError(f"rule {name}: `source: manual` needs a `reason:`")
        return None
    if source == "klayout":
        kname = entry.get("klayout_rule", name)
        rows = read_klayout_deck(deck).get(kname)
        if not rows:
            raise RuleError(f"rule {name}: {kname!r} not found in KLayout deck {deck}")
        return _single(name, [(v, f"klayout:{op}", f"{deck.name}:{n}") for op, v, n in rows],
                       f"KLayout lines {kname}")
    if name not in _known_names(tech):
        raise RuleError(f"rule {name}: not found in tech file {tech.path}")
    if source == "cif_grow":
        layer = entry.get("reach_layer")
        if layer not in tech.reach:
            raise RuleError(f"rule {name}: reach_layer {layer!r} has no grow steps in the tech")
        return KitValue(name, tech.reach[layer], "cif_grow", f"{tech.path.name}:{layer}")
    if source != "magic":
        raise RuleError(f"rule {name}: unknown source {source!r}")
    lines = [ln for c in _magic_candidates(name) for ln in tech.lines.get(c, [])]
    # cifmaxwidth 0 lines only flag a generated layer; they carry no value.
    lines = [ln for ln in lines if ln.keyword != "cifmaxwidth"]
    if not lines:
        raise RuleError(f"rule {name}: no valued line in tech file {tech.path}")
    match = entry.get("match")
    if match is not None:
        lines = [ln for ln in lines if match in ln.text]
        if not lines:
            raise RuleError(f"rule {name}: match {match!r} selects no tech line")
    return _single(name, [(ln.value_um, ln.keyword, f"{tech.path.name}:{ln.line_no}")
                          for ln in lines], "tech lines")


def _known_names(tech: KitTech) -> set[str]:
    out = set()
    for key in tech.lines:
        out.add(key)
        for a, b in _ALIASES.items():
            if key.startswith(b):
                out.add(a + key[len(b):])
    return out


# ---------------------------------------------------------------- YAML side

_TEMPLATE_KEYS = {
    "rules": None, "height": None,
    "site": ("name", "width", "height"),
    "met1_tracks": ("pitch", "offset"),
    "li1_tracks": ("x_pitch", "x_offset", "y_pitch", "y_offset"),
    "rails": ("met1", "li1"),
    "nwell_bottom": None, "implants": ("nsdm_top", "psdm_bottom"),
    "ndiff": ("bottom", "top_max"),
    "pdiff": ("bottom_min", "top"),
    "tap": ("cell", "max_distance", "rules"),
}


def _D(x) -> Decimal:
    return Decimal(str(x))


def _require(tname: str, t: dict) -> None:
    if not isinstance(t, dict):
        raise RuleError(f"template {tname}: not a mapping")
    for key, sub in _TEMPLATE_KEYS.items():
        if key not in t:
            raise RuleError(f"template {tname}: missing required key {key}")
        for s in sub or ():
            if not isinstance(t[key], dict) or s not in t[key]:
                raise RuleError(f"template {tname}: missing required key {key}.{s}")
    for r in ("met1", "li1"):
        if not isinstance(t["rails"][r], dict) or "width" not in t["rails"][r]:
            raise RuleError(f"template {tname}: missing required key rails.{r}.width")


def _geometry(tname: str, t: dict, R: dict[str, Decimal]) -> None:
    """Template dimensions against the table's own rule values."""
    def need(cond, what):
        if not cond:
            raise RuleError(f"template {tname}: {what}")

    def rule(n):
        if n not in R:
            raise RuleError(f"template {tname}: geometry check needs rule {n} in the table")
        return R[n]

    h = _D(t["height"])
    site, m1, li = t["site"], t["met1_tracks"], t["li1_tracks"]
    need(_D(site["height"]) == h, f"site height {site['height']} != row height {h}")
    need(_D(li["x_pitch"]) == _D(site["width"]), "li1 x pitch != site width")
    need(_D(li["x_offset"]) * 2 == _D(li["x_pitch"]), "li1 x offset != half the site")
    need(h % _D(m1["pitch"]) == 0, f"height {h} is not a whole number of met1 pitches {m1['pitch']}")
    need(h % _D(li["y_pitch"]) == 0, f"height {h} is not a whole number of li1 y pitches")
    need(_D(t["rails"]["met1"]["width"]) >= rule("m1.1"), "met1 rail narrower than m1.1")
    need(_D(t["rails"]["li1"]["width"]) >= rule("li.1"), "li1 rail narrower than li.1")
    nb, nt = _D(t["ndiff"]["bottom"]), _D(t["ndiff"]["top_max"])
    pb, pt = _D(t["pdiff"]["bottom_min"]), _D(t["pdiff"]["top"])
    nw = _D(t["nwell_bottom"])
    ns, ps = _D(t["implants"]["nsdm_top"]), _D(t["implants"]["psdm_bottom"])
    need(nt - nb >= rule("difftap.1") and pt - pb >= rule("difftap.1"), "diffusion row narrower than difftap.1")
    need(nw - nt >= rule("difftap.9"), f"ndiff top {nt} is {nw - nt} from nwell {nw} < difftap.9 {rule('difftap.9')}")
    need(pb - nw >= rule("difftap.8"), f"pdiff bottom {pb} is {pb - nw} inside nwell {nw} < difftap.8 {rule('difftap.8')}")
    # mirrored abutment puts two rows' diffusions 2x the edge distance apart
    need(2 * nb >= rule("difftap.3") and 2 * (h - pt) >= rule("difftap.3"),
         "diffusion to row edge < difftap.3/2 (mirrored rows)")
    need(2 * nw >= rule("nwell.2a"), "nwell of mirrored rows closer than nwell.2a")
    need(h - nw >= rule("nwell.1") / 2, "nwell narrower than nwell.1 across mirrored rows")
    # Magic grows nsdm/psdm nsd.5a/psd.5a around diffusion: the hints must hold it
    need(ns >= nt + rule("nsd.5a"), f"nsdm top {ns} < ndiff top {nt} + nsd.5a")
    need(ps <= pb - rule("psd.5a"), f"psdm bottom {ps} > pdiff bottom {pb} - psd.5a")
    need(ns < ps, f"nsdm top {ns} above psdm bottom {ps}")
    # a poly contact must fit between the diffusion rows
    channel = rule("licon.14") + rule("licon.1") + R.get("licon.9+psdm.5a", rule("licon.14"))
    need(pb - nt >= channel, f"ndiff-pdiff gap {pb - nt} < poly contact channel {channel}")
    for r in t["tap"]["rules"]:
        need(_D(t["tap"]["max_distance"]) <= rule(r),
             f"tap max_distance {t['tap']['max_distance']} exceeds {r} {rule(r)}")


def _template(tname: str, t: dict) -> RowTemplate:
    h, m1 = float(t["height"]), t["met1_tracks"]
    return RowTemplate(
        name=tname, height=h,
        site_name=t["site"]["name"], site_width=float(t["site"]["width"]),
        site_height=float(t["site"]["height"]),
        met1_pitch=float(m1["pitch"]), met1_offset=float(m1["offset"]),
        met1_tracks=int(_D(t["height"]) / _D(m1["pitch"])),
        li1_x_pitch=float(t["li1_tracks"]["x_pitch"]),
        li1_x_offset=float(t["li1_tracks"]["x_offset"]),
        li1_y_pitch=float(t["li1_tracks"]["y_pitch"]),
        li1_y_offset=float(t["li1_tracks"]["y_offset"]),
        met1_rail_width=float(t["rails"]["met1"]["width"]),
        li1_rail_width=float(t["rails"]["li1"]["width"]),
        nwell_bottom=float(t["nwell_bottom"]), nsdm_top=float(t["implants"]["nsdm_top"]),
        psdm_bottom=float(t["implants"]["psdm_bottom"]),
        ndiff_bottom=float(t["ndiff"]["bottom"]), ndiff_top_max=float(t["ndiff"]["top_max"]),
        pdiff_bottom_min=float(t["pdiff"]["bottom_min"]), pdiff_top=float(t["pdiff"]["top"]),
        tap_cell=t["tap"]["cell"], max_tap_distance=float(t["tap"]["max_distance"]),
        raw=t)


def load_rules(path=None, tech=None, deck=None, _unchecked: bool = False) -> RuleTable:
    """Load rules/rows.yaml (or `path`) and validate it against the kit.
    `_unchecked` exists for one test only: it shows that with the kit check
    bypassed, DRC still catches a layout made from a loosened table."""
    path = Path(path) if path else DEFAULT_YAML
    tech_path = Path(tech) if tech else default_tech()
    deck = Path(deck) if deck else tech_path.parents[1] / "klayout" / "drc" / "sky130A_mr.drc"
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise RuleError(f"{path}: {e}") from e
    if not isinstance(data, dict):
        raise RuleError(f"{path}: not a mapping")
    for key in ("rules", "templates"):
        if not isinstance(data.get(key), dict) or not data[key]:
            raise RuleError(f"{path}: missing required key {key}")
    kt = read_tech(str(tech_path))

    values: dict[str, Decimal] = {}
    kit: dict[str, KitValue] = {}
    for name, entry in data["rules"].items():
        name = str(name)
        if not isinstance(entry, dict):
            entry = {"value": entry}
        if "value" not in entry:
            raise RuleError(f"rule {name}: missing required key 'value'")
        try:
            v = _D(entry["value"])
        except Exception:
            raise RuleError(f"rule {name}: value {entry['value']!r} is not a number") from None
        kv = kit_value(name, entry, kt, deck)
        bound = entry.get("bound", "min")
        if kv is not None and _unchecked:
            kit[name] = kv
        elif kv is not None:
            if bound == "min" and v < kv.value:
                raise RuleError(f"rule {name}: YAML value {v} is below the kit value "
                                f"{kv.value} ({kv.where})")
            if bound == "max" and v > kv.value:
                raise RuleError(f"rule {name}: YAML value {v} is above the kit maximum "
                                f"{kv.value} ({kv.where})")
            if bound not in ("min", "max"):
                raise RuleError(f"rule {name}: bound must be min or max, not {bound!r}")
            kit[name] = kv
        values[name] = v

    templates = {}
    for tname, t in data["templates"].items():
        _require(tname, t)
        if t["rules"] != "shared":
            raise RuleError(f"template {tname}: rules must be 'shared' (one process)")
        _geometry(tname, t, values)
        templates[tname] = _template(tname, t)
    return RuleTable(path, {k: float(v) for k, v in values.items()}, kit, templates)


def check(path=None, tech=None) -> RuleTable:
    """CLI-friendly: load and validate; raises RuleError on any problem."""
    return load_rules(path, tech)


def magic_row(table: RuleTable, name: str) -> dict[str, float | str]:
    """The row template as the Magic drawing procedures use it
    (cells/common/stdcell.tcl); every derived value says which rules fix it."""
    t, R = table.templates[name], table.rules
    D = lambda x: _D(x)
    nt = D(t.ndiff_top_max)
    # mid li1 track: 0.17 (li.3) above the li over the top N contact, which
    # ends li.5 above a contact licon.5c inside the diffusion
    mid_li0 = nt - D(R["licon.5c"]) + D(R["li.5"]) + D(R["li.3"])
    mid_li1 = mid_li0 + D(R["licon.1"])
    # drain contacts stop so their li stays li.3 off the li1 rails
    drain = D(t.li1_rail_width) / 2 + D(R["li.3"]) + D(R["li.5"])
    row = {
        "lib": name, "h": t.height, "site": t.site_width,
        "rail_m1": D(t.met1_rail_width) / 2, "rail_li": D(t.li1_rail_width) / 2,
        "nwell_y0": t.nwell_bottom, "nwell_ovh": D("0.19"),  # past the sides so abutted nwells merge
        "nsdm_top": t.nsdm_top, "psdm_bot": t.psdm_bottom,
        # the tap's opposite implants keep nsd.2 from the logic cells' ones
        "tap_implant_gap": max(D(0), D(R["nsd.2"]) - (D(t.psdm_bottom) - D(t.nsdm_top))),
        "ndiff_y0": t.ndiff_bottom, "ndiff_maxw": nt - D(t.ndiff_bottom),
        "pdiff_y1": t.pdiff_top, "pdiff_maxw": D(t.pdiff_top) - D(t.pdiff_bottom_min),
        "mid_li_y0": mid_li0, "mid_li_y1": mid_li1,
        "mid_po_y0": mid_li0 - D(R["licon.8"]), "mid_po_y1": mid_li1 + D(R["licon.8"]),
        "ndrain_c0": drain, "pdrain_c1": D(t.height) - drain,
    }
    return row


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Validate rules/rows.yaml against the kit")
    ap.add_argument("yaml", nargs="?", default=None)
    ap.add_argument("--tech", default=None)
    ap.add_argument("--tcl", metavar="ROW", help="print the row as a Tcl 'array set row'")
    a = ap.parse_args(argv)
    try:
        t = check(a.yaml, a.tech)
    except RuleError as e:
        print(f"RuleError: {e}", file=sys.stderr)
        return 1
    if a.tcl:
        row = magic_row(t, a.tcl)
        print("array set row {" + " ".join(f"{k} {v}" for k, v in row.items()) + "}")
        return 0
    for name, v in t.rules.items():
        k = t.kit.get(name)
        print(f"{name:18s} {v:<8g} kit {str(k.value) if k else '-':<8s} {k.where if k else 'manual'}")
    for r in t.templates.values():
        print(f"{r.name}: h {r.height} site {r.site_name} {r.site_width}x{r.site_height} "
              f"met1 {r.met1_tracks}x{r.met1_pitch} nwell {r.nwell_bottom} nsdm<{r.nsdm_top} psdm>{r.psdm_bottom} "
              f"ndiff {r.ndiff_bottom}-{r.ndiff_top_max} pdiff {r.pdiff_bottom_min}-{r.pdiff_top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
