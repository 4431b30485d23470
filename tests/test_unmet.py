"""The targets file and the unmet table (make unmet, make release)."""
import subprocess
import sys

import pytest
import yaml

from urowlift import ROOT, unmet

LIBCELLS = {"urow333": ["inv_1", "buf_8", "dlclkp_4", "conb_1", "domor8_cd_1", "domor8_cdf_2"],
            "urow272": ["inv_1", "conb_1", "domor8_cd_1"]}


def test_targets_file_holds_every_promise():
    rows = unmet.expand(unmet.load())
    ids = {r.target for r in rows}
    for want in ["speed/urow333/inv_1", "speed/urow333/buf_8", "speed/urow333/dlxtp_1/D-Q",
                 "speed/urow333/dlclkp_1", "speed/urow333/dlclkp_4@40fF", "domino-race/urow333/tt",
                 "domino-race/urow333/ss", "domino-iso/urow272", "domino-iso/urow333",
                 "vs-hs/area/urow333/inv_1", "vs-hs/delay/urow333/inv_1", "vs-hs/d-q/urow333/dlxtp_1",
                 "vs-hs/setup/urow333/dlxtp_1", "vs-hs/hold/urow333/dlxtp_1",
                 "vs-hs/gate-setup/urow333/dlclkp_1", "vs-hs/clk-gclk/urow333/dlclkp_1",
                 "tie/urow333/conb_1/HI/tt", "tie/urow333/conb_1/LO/ss",
                 "time/characterisation", "time/ci"]:
        assert want in ids, want
    data = unmet.load()
    assert any(t["cells"] == "reduced_swing" for t in data["targets"] if "cells" in t)
    for r in rows:
        assert r.command and (r.bound is not None or r.limit == "stated")


def test_new_cells_get_targets_from_their_family():
    """A new gate or flop with an hs twin is held to it without a line of code."""
    data = unmet.load()
    cells = {"urow333": ["inv_1", "nand2_1", "dfxtp_1", "domor8_xx_1", "domor8_cd_1"], "urow272": ["domor8_cd_1"]}
    rows = {r.target: r for r in unmet.expand(data, cells)}
    assert rows["vs-hs/delay/urow333/nand2_1"].limit == "<= 1 x hs"
    assert rows["vs-hs/area/urow333/nand2_1"].limit == "<= 1.2 x hs"
    assert rows["vs-hs/clk-q/urow333/dfxtp_1"].limit == "<= 0.8 x hs"
    assert "vs-hs/delay/urow333/dfxtp_1" not in rows
    iso = rows["domino-iso/urow333"]
    assert {k[2] for k in iso.key} == {"domor8_xx_1", "domor8_cd_1"}


def test_stage_times(monkeypatch):
    monkeypatch.setattr(unmet, "STAGE_TIMES", ROOT / "tests/cases/stage_times.txt")
    assert unmet.m_stage_time(("lib",), 2) == {"ours": 893}
    assert unmet.m_stage_time(("signoff", "lib", "block", "tests"), 2) == {"ours": 610 + 893 + 402 + 330}
    with pytest.raises(unmet.NotMeasured, match="measured on 2 cores, the target is for 4"):
        unmet.m_stage_time(("lib",), 4)


def _run(tmp_path, targets, *extra):
    path = tmp_path / "targets.yaml"
    path.write_text(yaml.safe_dump(targets))
    return subprocess.run([sys.executable, "-m", "urowlift.unmet", "--targets", str(path), "-j", "2",
                           "--report", str(tmp_path / "unmet.md"), *extra],
                          capture_output=True, text=True, cwd=ROOT)


AREA = {"id": "area/{lib}/{cell}", "what": "{cell} area", "measure": {"kind": "area"},
        "cells": ["inv_1"], "vs": "hs", "unit": "um^2", "command": "python -m urowlift.kitref area {cell}"}


def test_met_target_leaves_the_table_empty(tmp_path):
    r = _run(tmp_path, {"targets": [{**AREA, "max": 10.0}]}, "--strict")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unmet targets: 0 of 1 rows (1 met" in r.stdout
    assert "area/urow333/inv_1" not in r.stdout.split("|---|", 1)[1]


@pytest.mark.damage("a target the build misses (inv_1 area <= 0.5 x hs)", "make unmet table / make release refusal")
def test_missed_target_is_a_row_and_release_refuses(tmp_path):
    r = _run(tmp_path, {"targets": [{**AREA, "max": 0.5}]})
    assert r.returncode == 0, r.stderr          # make unmet: prints, does not fail
    row = [l for l in r.stdout.splitlines() if l.startswith("| area/urow333/inv_1")]
    assert row and "<= 0.5 x hs" in row[0] and "`python -m urowlift.kitref area inv_1`" in row[0]
    margin = float(row[0].split("|")[4].split()[0])
    assert margin < 0
    assert _run(tmp_path, {"targets": [{**AREA, "max": 0.5}]}, "--strict").returncode == 1


@pytest.mark.damage("a target that cannot be measured (stage times missing)", "make unmet table")
def test_unmeasurable_target_is_a_row(tmp_path, monkeypatch):
    monkeypatch.setattr(unmet, "STAGE_TIMES", tmp_path / "none.txt")
    data = {"targets": [{"id": "time/x", "what": "x", "measure": {"kind": "stage_time", "stages": ["lib"],
                                                                     "cores": 2}, "max": 900, "unit": "s",
                         "command": "make check"}]}
    rows = unmet.expand(data)
    unmet.measure_all(rows, jobs=1)
    assert rows[0].status == "unmet" and "not measured" in rows[0].note
    assert "| time/x: x | <= 900 s | not measured" in unmet.table(rows)


def test_make_release_refuses_while_the_table_has_rows():
    r = subprocess.run(["make", "-n", "release"], capture_output=True, text=True, cwd=ROOT)
    assert "urowlift.unmet" in r.stdout and "--strict" in r.stdout
    # (make -n check would run it: its recipe calls $(MAKE)); the recipe ends with the table
    mk = (ROOT / "Makefile").read_text()
    check = mk.split("\ncheck: setup\n", 1)[1].split("\n\n", 1)[0]
    assert "$(MAKE) --no-print-directory unmet" in check.splitlines()[-2]
