"""Docs regenerate, never retype: every generated region in docs/*.md equals what
`python -m urowlift.docgen` makes from this build."""
import re

import pytest

from urowlift import ROOT, docgen

DOCS = sorted((ROOT / "docs").glob("*.md"))
CHEAP = set(docgen.GENERATORS) - {"speed-targets"}


def test_generated_regions_are_named_and_known():
    names = [n for f in DOCS for n in docgen.regions(f.read_text())]
    assert {"signoff-urow272", "special-urow272", "signoff-summary", "retarget-cells",
            "speed-targets"} <= set(names)
    assert set(names) <= set(docgen.GENERATORS)


def test_build_tables_in_docs_are_up_to_date():
    assert docgen.stale(DOCS, CHEAP) == [], "run python -m urowlift.docgen and commit docs/"


def test_speed_targets_in_docs_are_up_to_date():
    """The measured speed targets in docs/retarget.md (simulated again here)."""
    assert docgen.stale([ROOT / "docs" / "retarget.md"], {"speed-targets"}) == [], \
        "run python -m urowlift.docgen and commit docs/"


@pytest.mark.damage("a figure retyped in a generated table (docs/foundation.md, conb_1 HI)", "docgen --check")
def test_a_retyped_figure_is_out_of_date(tmp_path):
    text = (ROOT / "docs" / "foundation.md").read_text()
    bad = re.sub(r"(HI/LO tt )(\d\.\d+)", lambda m: m.group(1) + "1.800", text, count=1)
    assert bad != text
    p = tmp_path / "foundation.md"
    p.write_text(bad)
    assert docgen.stale([p], {"special-urow272"}) == [f"{p}: special-urow272"]
    assert docgen.main([str(p), "--check", "--only", "special-urow272"]) == 1
