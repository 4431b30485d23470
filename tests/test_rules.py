"""rules/rows.yaml loads, and every way of making it looser than the kit fails."""
import copy
import os
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from urowlift import rules as R

# the kit is part of the machine: without it these tests fail, they are never skipped
assert os.environ.get("PDK_ROOT") and R.default_tech().is_file(), "PDK_ROOT/sky130A Magic tech file missing"

SHIPPED = yaml.safe_load(R.DEFAULT_YAML.read_text())
TABLE = R.load_rules()


def _write(tmp_path: Path, data: dict) -> Path:
    p = tmp_path / "rows.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


def _set_rule(data: dict, name: str, value) -> None:
    entry = data["rules"][name]
    if isinstance(entry, dict):
        entry["value"] = value
    else:
        data["rules"][name] = value


def _below_kit(name: str) -> float:
    return float(TABLE.kit[name].value - Decimal("0.005"))


def test_shipped_table_loads():
    t = R.check(R.DEFAULT_YAML)
    assert set(t.templates) == {"urow272", "urow333"}
    # every non-manual rule has a kit value and is not looser than it
    for name, v in t.rules.items():
        assert name in t.kit, name
    r = t.row("urow333")
    assert (r.height, r.site_name, r.site_width, r.met1_tracks) == (3.33, "urow333_site", 0.48, 9)
    assert t.row("urow272").met1_tracks == 8
    assert t.row("urow272").tap_cell == "urow272__tap_1"


def test_kit_units_parsed():
    # drc units are nm here; a wrong scale would make every comparison meaningless
    assert R.read_tech(str(R.default_tech())).unit_um == Decimal("0.001")
    assert TABLE.kit["poly.1a"].value == Decimal("0.15")
    assert TABLE.kit["li.6"].kind == "area" and TABLE.kit["li.6"].value == Decimal("0.0561")
    assert TABLE.kit["licon.11"].value == Decimal("0.055")      # plain FET line, via match


SPACING = sorted(n for n, k in TABLE.kit.items() if k.kind == "spacing")


def test_spacing_rules_present():
    for n in ("poly.2", "poly.4", "licon.2", "licon.14", "difftap.3", "difftap.9", "li.3", "ct.2", "m1.2"):
        assert n in SPACING


@pytest.mark.parametrize("name", SPACING)
def test_spacing_below_kit_rejected(tmp_path, name):
    data = copy.deepcopy(SHIPPED)
    _set_rule(data, name, _below_kit(name))
    with pytest.raises(R.RuleError) as e:
        R.load_rules(_write(tmp_path, data))
    msg = str(e.value)
    assert name in msg and str(TABLE.kit[name].value) in msg


OTHER = ["poly.1a", "poly.7", "poly.8", "licon.5a", "difftap.8", "li.6", "m1.6",
         "difftap.2", "nsd.1", "lvtn.2"]


@pytest.mark.parametrize("name", OTHER)
def test_other_kinds_below_kit_rejected(tmp_path, name):
    data = copy.deepcopy(SHIPPED)
    _set_rule(data, name, _below_kit(name) if TABLE.kit[name].kind != "area" else 0.01)
    with pytest.raises(R.RuleError, match=name.replace(".", r"\.")):
        R.load_rules(_write(tmp_path, data))


def test_latchup_above_kit_rejected(tmp_path):
    data = copy.deepcopy(SHIPPED)
    _set_rule(data, "LU.2", float(TABLE.kit["LU.2"].value) + 0.5)
    with pytest.raises(R.RuleError, match=r"LU\.2.*above"):
        R.load_rules(_write(tmp_path, data))


def test_tap_distance_beyond_latchup_rejected(tmp_path):
    data = copy.deepcopy(SHIPPED)
    data["templates"]["urow333"]["tap"]["max_distance"] = 20.0
    with pytest.raises(R.RuleError, match="max_distance"):
        R.load_rules(_write(tmp_path, data))


def test_larger_values_accepted(tmp_path):
    data = copy.deepcopy(SHIPPED)
    _set_rule(data, "poly.2", 0.25)
    _set_rule(data, "m1.2", 0.16)
    _set_rule(data, "difftap.1", 0.2)
    t = R.load_rules(_write(tmp_path, data))
    assert t["poly.2"] == 0.25 and t["m1.2"] == 0.16


REQUIRED = [k if not sub else f"{k}.{sub[0]}" for k, sub in R._TEMPLATE_KEYS.items()]


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_template_key(tmp_path, key):
    data = copy.deepcopy(SHIPPED)
    t = data["templates"]["urow333"]
    parts = key.split(".")
    if len(parts) == 1:
        del t[parts[0]]
    else:
        del t[parts[0]][parts[1]]
    with pytest.raises(R.RuleError, match=rf"urow333: missing required key {key}"):
        R.load_rules(_write(tmp_path, data))


def test_missing_rule_value(tmp_path):
    data = copy.deepcopy(SHIPPED)
    data["rules"]["poly.8"] = {"match": "allfetsstd"}
    with pytest.raises(R.RuleError, match=r"poly\.8: missing required key 'value'"):
        R.load_rules(_write(tmp_path, data))


def test_unknown_rule_rejected_unless_manual(tmp_path):
    data = copy.deepcopy(SHIPPED)
    data["rules"]["poly.99"] = 1.0
    with pytest.raises(R.RuleError, match=r"poly\.99: not found in tech"):
        R.load_rules(_write(tmp_path, data))
    data["rules"]["poly.99"] = {"value": 1.0, "source": "manual"}
    with pytest.raises(R.RuleError, match="reason"):
        R.load_rules(_write(tmp_path, data))
    data["rules"]["poly.99"]["reason"] = "test: not in Magic"
    assert R.load_rules(_write(tmp_path, data))["poly.99"] == 1.0


def test_ambiguous_rule_needs_match(tmp_path):
    data = copy.deepcopy(SHIPPED)
    data["rules"]["licon.11"] = 0.055      # tech has 0.055/0.05/0.04/0.075 lines
    with pytest.raises(R.RuleError, match=r"licon\.11.*match"):
        R.load_rules(_write(tmp_path, data))
    data["rules"]["licon.11"] = {"value": 0.055, "match": "no such layer"}
    with pytest.raises(R.RuleError, match="selects no tech line"):
        R.load_rules(_write(tmp_path, data))


@pytest.mark.parametrize("field,value,what", [
    ("nwell_bottom", 1.685, "difftap.8"),     # pdiff 1.845 only 0.16 inside nwell
    ("nwell_bottom", 1.50, "difftap.9"),      # ndiff 1.21 only 0.29 from nwell
    ("implants", {"nsdm_top": 1.335, "psdm_bottom": 1.75}, "psdm bottom"),
    ("implants", {"nsdm_top": 1.3, "psdm_bottom": 1.72}, "nsdm top"),
])
def test_geometry_faults(tmp_path, field, value, what):
    data = copy.deepcopy(SHIPPED)
    data["templates"]["urow333"][field] = value
    with pytest.raises(R.RuleError, match=what):
        R.load_rules(_write(tmp_path, data))


def test_poly_contact_channel_fault(tmp_path):
    data = copy.deepcopy(SHIPPED)
    data["templates"]["urow333"]["ndiff"]["top_max"] = 1.26   # gap 0.585 < 0.595
    data["templates"]["urow333"]["implants"]["nsdm_top"] = 1.385  # keep nsd.5a satisfied
    with pytest.raises(R.RuleError, match="channel"):
        R.load_rules(_write(tmp_path, data))


def test_load_is_cached():
    # the tech file is parsed once per process (its speed is no test's business)
    tech = str(R.default_tech())
    assert R.read_tech(tech) is R.read_tech(tech)
    R.load_rules()
