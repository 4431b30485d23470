"""No test can be skipped: a shortfall is fixed or a row of the unmet table
(make unmet), never a skip, xfail or importorskip in the suite."""
import re
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
SKIP = re.compile(r"pytest\.skip\s*\(|pytest\.xfail\s*\(|mark\.skip(?:if)?\b|mark\.xfail\b|importorskip\s*\(")


def skips(paths):
    """'file:line: text' for every skip-like call in the given Python files."""
    out = []
    for p in paths:
        for n, line in enumerate(p.read_text().splitlines(), 1):
            code = line.split("#", 1)[0]
            if SKIP.search(code) and "SKIP = re.compile" not in code:
                out.append(f"{p.name}:{n}: {line.strip()}")
    return out


def test_the_suite_has_no_skip():
    assert skips(sorted(p for p in TESTS.glob("*.py") if p.name != Path(__file__).name)) == []


@pytest.mark.damage("a test file with a skipif on a missing tool", "no-skip scan of tests/")
def test_a_planted_skip_is_found(tmp_path):
    p = tmp_path / "test_planted.py"
    p.write_text('import pytest\n\n@pytest.mark.skipif(True, reason="x")\ndef test_x():\n    pass\n'
                 'def test_y():\n    pytest.skip("no tool")\n')
    assert [s.split(":")[1] for s in skips([p])] == ["3", "7"]
