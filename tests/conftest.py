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


@pytest.fixture
def edit(tmp_path):
    def _edit(lib, name, tcl):
        return magic_edit(cell(lib, name), tmp_path, tcl)
    return _edit
