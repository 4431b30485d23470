"""The re-simulation check of a Liberty file (urowlift.arccheck) on real files,
and the halved delay planted in a copy of a real Liberty file."""
import re

import pytest

from urowlift import ROOT, arccheck
from urowlift.compare_rows import measure

LIB = "urow333"
REAL = ROOT / "lib" / LIB / f"{LIB}__tt_025C_1v80.lib"
CELLS = ["inv_1", "buf_2", "dlxtp_1", "domor8_cd_1"]


@pytest.fixture(scope="module")
def measured():
    return {n: measure(LIB, n) for n in CELLS}


def _halve(text: str, cell: str, pin: str, related: str, table: str) -> str:
    """The file with one arc's table values halved (that arc only)."""
    start = text.index(f'cell ("{cell}")')
    pin_at = text.index(f'pin ("{pin}")', start)
    rel = re.compile(rf'related_pin\s*:\s*"{related}"\s*;').search(text, pin_at)
    tab = text.index(f"{table} (", rel.end())
    vals = text.index("values(", tab)
    end = text.index(");", vals)
    block = text[vals:end]
    halved = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) / 2:.6f}", block)
    assert halved != block
    return text[:vals] + halved + text[end:]


def test_real_liberty_passes(measured):
    failures, lines = arccheck.check(REAL, LIB, CELLS, measured=measured)
    assert failures == [], "\n".join(lines)
    assert len(lines) == 7      # inv/buf/latch rise and fall, domino rise only


@pytest.mark.damage("Liberty copy with one arc's cell_rise halved (urow333 inv_1 A->Y)",
                    "re-simulation check of the Liberty file (arccheck)")
def test_halved_delay_in_a_real_liberty_copy_is_reported(measured, tmp_path):
    bad = tmp_path / REAL.name
    bad.write_text(_halve(REAL.read_text(), f"{LIB}__inv_1", "Y", "A", "cell_rise"))
    failures, lines = arccheck.check(bad, LIB, CELLS, measured=measured)
    assert failures == [f"{LIB}__inv_1 A->Y cell_rise"], "\n".join(lines)


@pytest.mark.damage("Liberty copy with one arc's cell_fall halved (urow333 dlxtp_1 D->Q)",
                    "re-simulation check of the Liberty file (arccheck)")
def test_halved_latch_delay_is_reported_from_the_command_line(tmp_path):
    bad = tmp_path / REAL.name
    bad.write_text(_halve(REAL.read_text(), f"{LIB}__dlxtp_1", "Q", "D", "cell_fall"))
    rc = arccheck.main([str(bad), "--cells", "dlxtp_1", "-j", "1"])
    assert rc == 1
