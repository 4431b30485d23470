"""The cells written from data (char/chain/gen.py, char/complex/gen.py) are what their
generators write today: a spec edited without regenerating, or a file edited by hand,
fails here.  The drawing and the schematic come from the same numbers; LVS proves they
agree (make lvs)."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(rel):
    spec = importlib.util.spec_from_file_location(rel.replace("/", "_"), ROOT / rel)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


chain = load("char/chain/gen.py")
complex_ = load("char/complex/gen.py")
CHAIN = {k: v for k, v in json.loads((ROOT / "char/chain/specs.json").read_text()).items()
         if not k.startswith("_")}


@pytest.mark.parametrize("cell", sorted(CHAIN))
def test_chain_cell_is_generated(tmp_path, cell):
    chain.write(cell, CHAIN[cell], tmp_path)
    for ext in (".tcl", ".sch", ".v"):
        assert (tmp_path / f"{cell}{ext}").read_text() == \
            (ROOT / "cells/urow272" / cell / f"{cell}{ext}").read_text(), ext


@pytest.mark.parametrize("cell", sorted(complex_.CELLS))
def test_complex_cell_schematic_and_model_are_generated(cell):
    spec = complex_.CELLS[cell]
    d = ROOT / "cells/urow272" / cell
    assert complex_.sch(cell, spec) == (d / f"{cell}.sch").read_text()
    assert complex_.verilog(cell, spec) == (d / f"{cell}.v").read_text()


def test_chain_stage_count_sets_output_pin():
    assert chain.out_pin({"stages": [[2, 0.65, 1.0]]}) == "Y"
    assert chain.out_pin({"stages": [[1, 0.42, 1.0], [2, 0.65, 1.0]]}) == "X"


def test_chain_devices_add_fingers_and_keep_nfn():
    devs = chain.devices({"stages": [[6, 0.65, 1.0, 4]]})
    w = {n: wd for n, _, wd, *_ in devs}
    assert w["MP0"] == pytest.approx(6.0) and w["MN0"] == pytest.approx(2.6)


def test_spec_edit_without_regenerating_is_caught(tmp_path):
    # planted fault: a finger more in the spec than in the committed cell
    spec = dict(CHAIN["inv_8"], stages=[[9, 0.65, 1.0]])
    chain.write("inv_8", spec, tmp_path)
    assert (tmp_path / "inv_8.sch").read_text() != (ROOT / "cells/urow272/inv_8/inv_8.sch").read_text()
