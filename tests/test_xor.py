"""Kit-XOR check: planted kit copies must be caught, near misses must not.

The planted faults copy kit geometry into tmp_path only (never committed):
that is the fault the check exists to catch.
"""
import random
import time

import klayout.db as db
import pytest

from urowlift import xor

HD, HS = xor.kit_gds_paths()
# the kit's GDS is part of the machine: without it these tests fail, never skip
assert HD.exists() and HS.exists(), f"kit GDS missing: {HD} {HS}"

_SRC = {}


def _kit_layout(path):
    if path not in _SRC:
        ly = db.Layout()
        ly.read(str(path))
        _SRC[path] = ly
    return _SRC[path]


def _plant(tmp_path, kit_path, kit_cell, name, trans=None, edit=None):
    """Write kit_cell's shapes (all layers) as top cell `name`, transformed."""
    src = _kit_layout(kit_path)
    sc = src.cell(kit_cell)
    out = db.Layout()
    out.dbu = src.dbu
    c = out.create_cell(name)
    for i in src.layer_indexes():
        info = src.get_info(i)
        r = db.Region(sc.begin_shapes_rec(i))
        if r.is_empty():
            continue
        if edit is not None:
            r = edit(info, r)
        if trans is not None:
            r = r.transformed(trans)
        c.shapes(out.layer(info)).insert(r)
    p = tmp_path / f"{name}.gds"
    out.write(str(p))
    return p


def test_planted_kit_copy_is_equal(tmp_path):
    plain = _plant(tmp_path, HD, "sky130_fd_sc_hd__inv_1", "urow272__inv_1")
    sub = tmp_path / "mx"
    sub.mkdir()
    # mirrored in X and moved off the origin: alignment must still find it
    mirrored = _plant(sub, HD, "sky130_fd_sc_hd__inv_1", "urow272__inv_1",
                      trans=db.Trans(db.Trans.M0, db.Vector(7000, 13000)))
    sub2 = tmp_path / "my"
    sub2.mkdir()
    hs_copy = _plant(sub2, HS, "sky130_fd_sc_hs__nand2_1", "urow333__nand2_1",
                     trans=db.Trans(db.Trans.M90))
    res = xor.compare([plain, mirrored, hs_copy])
    assert [r.equal for r in res] == [True, True, True]
    assert ("sky130_fd_sc_hd__inv_1", "R0") in res[0].equal_to
    assert ("sky130_fd_sc_hd__inv_1", "MX") in res[1].equal_to
    assert ("sky130_fd_sc_hs__nand2_1", "MY") in res[2].equal_to
    assert res[0].score == 0.0


def test_cli_fails_and_names_kit_cell(tmp_path, capsys):
    p = _plant(tmp_path, HD, "sky130_fd_sc_hd__inv_1", "urow272__inv_1")
    report = tmp_path / "xor.txt"
    assert xor.main([str(p), "--report", str(report)]) != 0
    assert "sky130_fd_sc_hd__inv_1" in capsys.readouterr().err
    assert "YES" in report.read_text()


def _move_one_li(info, r, dx=5):
    """Move one li1 polygon (not touching the cell bbox) by dx nm."""
    if (info.layer, info.datatype) != xor.LAYERS["li1"]:
        return r
    bb = r.bbox()
    polys = list(r.each())
    inner = [p for p in polys if p.bbox().left > bb.left and p.bbox().right < bb.right
             and p.bbox().bottom > bb.bottom and p.bbox().top < bb.top]
    victim = inner[0]
    rest = db.Region([p for p in polys if p is not victim])
    return rest + db.Region(victim.moved(dx, 0))


def test_near_miss_not_equal_but_nearest(tmp_path):
    p = _plant(tmp_path, HD, "sky130_fd_sc_hd__inv_1", "urow272__inv_1",
               edit=_move_one_li)
    (r,) = xor.compare([p])
    assert not r.equal
    assert r.nearest == "sky130_fd_sc_hd__inv_1"
    assert r.orientation == "R0"
    assert 0 < r.score < 0.01
    assert xor.main([str(p), "--report", str(tmp_path / "x.txt")]) == 0


def test_20_planted_cells(tmp_path):
    """20 cells, half novel (no close kit match: the search cannot stop early), none
    equal; how long it takes is the benchmark's (bench/xor_speed.py), not a test's."""
    src = _kit_layout(HD)
    names = sorted(c.name for c in src.each_cell() if c.name.startswith("sky130_fd_sc_hd__"))
    rng = random.Random(7)
    paths = []
    for n, kc in enumerate(rng.sample(names, 20)):
        if n % 2:
            edit = _stretch  # no close kit match: search cannot stop early
        else:
            edit = lambda info, r: r.moved(5, 0) if info.layer == 67 else r  # noqa: E731
        paths.append(_plant(tmp_path, HD, kc, f"urow272__t{n}", edit=edit))
    xor._KIT_CACHE.clear()
    t0 = time.perf_counter()
    res = xor.compare(paths)
    dt = time.perf_counter() - t0
    print(f"kit-XOR: 20 cells incl. kit load {dt:.2f} s")
    assert not any(r.equal for r in res)
    assert all(r.score > 0 for r in res)


def _stretch(info, r):
    f = 1.1 if info.layer in (66, 67) else 0.95
    return r.transformed(db.ICplxTrans(f))
