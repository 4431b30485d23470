"""The documented `urowlift` command (pyproject's console script)."""
import shutil
import subprocess
from pathlib import Path

import pytest

from urowlift import ROOT
from urowlift.cli import COMMANDS

EXE = ROOT / ".venv" / "bin" / "urowlift"


def run(*args, **kw):
    return subprocess.run([str(EXE), *args], capture_output=True, text=True, cwd=ROOT, timeout=600, **kw)


def test_the_console_script_is_installed():
    assert EXE.is_file(), "make setup installs it (pyproject [project.scripts])"
    r = run("--help")
    assert r.returncode == 0
    for cmd in ("retarget", "signoff", "characterize", "block", "unmet"):
        assert cmd in r.stdout
    assert run("nonsense").returncode == 2


@pytest.mark.parametrize("cmd", sorted(COMMANDS))
def test_each_subcommand_has_help(cmd):
    r = run(cmd, "--help")
    assert r.returncode == 0, r.stderr
    assert r.stdout.startswith("usage:"), r.stdout[:200]


def test_retarget_for_real(tmp_path):
    r = run("retarget", "inv_1", "--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert "ok   retarget urow333__inv_1" in r.stdout
    assert (tmp_path / "cells" / "inv_1" / "urow333__inv_1.mag").is_file()


def test_unmet_for_real(tmp_path):
    r = run("unmet", "--all", "--only", "vs-hs/area/urow333/inv_1", "--report", str(tmp_path / "u.md"))
    assert r.returncode == 0, r.stderr
    assert "| vs-hs/area/urow333/inv_1" in r.stdout


def test_signoff_usage_error_is_an_error():
    assert run("signoff", "nostep").returncode == 2
