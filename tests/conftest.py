import os
import shutil
import subprocess
from pathlib import Path

import pytest

from urowlift import ROOT
from urowlift.signoff import MAGICRC, cell

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def magic_edit(src_cell, tmp: Path, tcl: str):
    """Copy a cell into tmp, apply Magic commands to the copy, return the copy's Cell.
    Faults are planted in copies only: nothing broken is ever committed."""
    dst = tmp / "cells" / src_cell.lib / src_cell.name
    shutil.copytree(src_cell.src, dst)
    script = tmp / "edit.tcl"
    script.write_text(f"load {src_cell.full} -silent\n{tcl}\nsave {src_cell.full}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                   cwd=dst, check=True, capture_output=True, timeout=120)
    return cell(src_cell.lib, src_cell.name, src=dst, build=tmp / "build" / src_cell.lib)


TOOLS = ("magic", "netgen", "ngspice", "klayout", "xschem", "openroad", "sta", "yosys", "iverilog", "vvp")


@pytest.fixture(scope="session")
def tools():
    """The EDA tools are part of the machine CI runs on: a missing one fails the tests
    that need it (no skip can hide a check that did not run)."""
    missing = [t for t in TOOLS if shutil.which(t) is None]
    assert not missing, f"tools missing: {missing}"


@pytest.fixture
def edit(tmp_path):
    def _edit(lib, name, tcl):
        return magic_edit(cell(lib, name), tmp_path, tcl)
    return _edit


# ---------------------------------------------------------------- damage suite
# A planted-fault test carries @pytest.mark.damage("what was damaged", "the check
# that must catch it").  The session ends with one table of them: caught means
# the test passed, i.e. the named check failed on the damaged copy.
DAMAGE_REPORT = ROOT / "build" / "damage.md"
_damage: list[tuple[str, str, str, str]] = []


def pytest_runtest_setup(item):
    m = item.get_closest_marker("damage")
    if m:
        item.user_properties.append(("damage", (m.args[0], m.args[1])))


def pytest_runtest_logreport(report):
    for key, val in getattr(report, "user_properties", []):
        if key != "damage":
            continue
        if report.when == "call" or (report.when == "setup" and not report.passed):
            verdict = "caught" if report.passed else ("skipped" if report.skipped else "NOT CAUGHT")
            _damage.append((val[0], val[1], verdict, report.nodeid.split("::", 1)[1]))


def pytest_terminal_summary(terminalreporter):
    if not _damage:
        return
    rows = sorted(set(_damage))
    lines = ["| damaged copy | check | result | test |", "|---|---|---|---|"]
    lines += [f"| {d} | {c} | {v} | `{t}` |" for d, c, v, t in rows]
    DAMAGE_REPORT.parent.mkdir(parents=True, exist_ok=True)
    DAMAGE_REPORT.write_text("# Damage suite\n\n" + "\n".join(lines) + "\n")
    terminalreporter.write_sep("-", f"damage suite: {sum(r[2] == 'caught' for r in rows)} of "
                                    f"{len(rows)} damaged copies caught ({DAMAGE_REPORT})")
    for line in lines:
        terminalreporter.write_line(line)
