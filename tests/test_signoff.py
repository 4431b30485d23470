"""Every cell of every library passes every sign-off step.

The steps run under make (make signoff, in parallel); each leaves
build/<lib>/ok/<cell>.<step> only when the cell passed.  A new cell is
checked the day its folder appears: nothing here lists cells by hand."""
import pytest

from urowlift import ROOT
from urowlift.signoff import cells_of

LIBS = ["urow272", "urow333"]
STEPS = ["sch", "drc", "klayout", "ext", "lvs", "sim_tt", "sim_ss", "lef"]
CASES = [(lib, c, s) for lib in LIBS for c in cells_of(lib) for s in STEPS]


@pytest.mark.parametrize("lib,name,step", CASES, ids=[f"{l}__{c}-{s}" for l, c, s in CASES])
def test_cell_step(lib, name, step):
    ok = ROOT / "build" / lib / "ok" / f"{name}.{step}"
    assert ok.exists(), (f"{lib}__{name} did not pass '{step}' "
                         f"(run: make signoff; logs in build/{lib}/log/)")


@pytest.mark.parametrize("lib", LIBS)
def test_no_cell_equals_a_kit_cell(lib):
    ok = ROOT / "build" / lib / "ok" / "xor"
    assert ok.exists(), (ROOT / "build" / lib / "xor.txt").read_text() \
        if (ROOT / "build" / lib / "xor.txt").exists() else "XOR not run"


@pytest.mark.parametrize("lib", LIBS)
def test_library_has_the_template_cells(lib):
    want = {"tap_1", "inv_1", "inv_4", "buf_2", "buf_8", "clkbuf_4", "conb_1",
            "fill_1", "fill_2", "decap_8"}
    assert want <= set(cells_of(lib))


@pytest.mark.parametrize("lib", LIBS)
def test_committed_lef_matches_cells(lib):
    """LEF is committed: every cell has one and its SITE is the row's."""
    for name in cells_of(lib):
        lef = ROOT / "lib" / lib / f"{lib}__{name}.lef"
        text = lef.read_text()
        assert f"SITE {lib}_site ;" in text
        assert f"MACRO {lib}__{name}" in text


def _without_timestamps(text):
    return [l for l in text.splitlines() if not l.startswith("timestamp")]


@pytest.mark.parametrize("lib,name", [(l, c) for l in ["urow272"] for c in cells_of(l)])
def test_committed_mag_is_what_its_script_draws(lib, name, tmp_path):
    """The drawing script and the committed layout never drift apart."""
    import subprocess
    subprocess.run([str(ROOT / "flow/draw.sh"), lib, name, str(tmp_path)], check=True,
                   timeout=120)
    full = f"{lib}__{name}.mag"
    assert _without_timestamps((tmp_path / full).read_text()) == \
        _without_timestamps((ROOT / "cells" / lib / name / full).read_text())


@pytest.mark.parametrize("lib", LIBS)
def test_committed_lef_equals_regenerated(lib):
    """make signoff rewrites lib/<lib>/*.lef from the layouts: git must see no change."""
    import subprocess
    r = subprocess.run(["git", "status", "--porcelain", "--", f"lib/{lib}"], cwd=ROOT,
                       capture_output=True, text=True, check=True)
    assert r.stdout == "", f"regenerated LEF differs from the committed one:\n{r.stdout}"


@pytest.mark.parametrize("lib,name", [(l, c) for l in LIBS for c in cells_of(l)])
def test_gds_has_areaid_standardc_over_the_cell(lib, name):
    """areaid.standardc (81/4) covers exactly the cell's FIXED_BBOX."""
    import klayout.db as db
    from urowlift.signoff import cell, fixed_bbox
    c = cell(lib, name)
    gds = c.out("gds", ".gds")
    assert gds.exists(), "run make signoff first"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(c.full)
    li = layout.find_layer(81, 4)
    assert li is not None, "no 81/4 layer in the GDS"
    region = db.Region(top.begin_shapes_rec(li)).merged()
    x0, y0, x1, y1, s = fixed_bbox(c.mag)
    k = 5 * (2 // s)  # .mag units to nm
    want = db.Region(db.Box(x0 * k, y0 * k, x1 * k, y1 * k))
    assert (region ^ want).is_empty(), f"81/4 is {region.bbox()}, cell is {want.bbox()}"


@pytest.mark.parametrize("name", cells_of("urow333"))
def test_urow333_pins_sit_on_the_site_grid(name):
    """Every signal pin's label is centred on an x track (0.24 + k * 0.48)."""
    from urowlift import magfile
    from urowlift.signoff import cell
    c = cell("urow333", name)
    assert c.mag.exists(), "run make signoff first"
    m = magfile.read(c.mag)
    site = 96  # 0.48 um in 5 nm units
    for lb in m.labels:
        if lb.port and lb.port[2] == "signal":
            cx = (lb.rect[0] + lb.rect[2]) // 2
            assert cx % site == site // 2, f"{lb.text} at x={cx * 0.005:.3f} is off the 0.48 grid"


@pytest.mark.parametrize("lib", ["urow272", "urow333"])
def test_rail_contacts_sit_on_every_site_centre(lib):
    """In a placed block a row shares its rails with the mirrored rows above
    and below at any site offset: rail contacts on the site grid coincide or
    stay apart, anywhere else two mcons overlap partially (Magic: 'can't abut
    or partially overlap between subcells')."""
    from urowlift import magfile
    from urowlift.rules import load_rules
    from urowlift.signoff import cell, fixed_bbox
    t = load_rules().templates[lib]
    site, h = round(t.site_width * 200), round(t.height * 200)
    for name in cells_of(lib):
        c = cell(lib, name)
        assert c.mag.exists(), "run make signoff first"
        m = magfile.read(c.mag)
        w = fixed_bbox(c.mag)[2]
        for yc in (0, h):
            xs = sorted((r[0] + r[2]) // 2 for r in m.rects.get("viali", [])
                        if r[1] + r[3] == 2 * yc)
            if xs:
                assert xs == [i * site + site // 2 for i in range(w // site)], \
                    f"{c.full}: rail contacts at {xs} (y={yc})"


@pytest.mark.parametrize("lib", LIBS)
def test_lef_names_every_mcon_cut(lib):
    """A router that does not know a cell's own li1-met1 cuts drops its mcon half over
    one of them (ct.1 in the routed block): every cut is in the LEF's mcon OBS."""
    from urowlift.signoff import cell, lef_mcon_missing, mcon_rects
    missing = {}
    for name in cells_of(lib):
        c = cell(lib, name)
        lef = (ROOT / "lib" / lib / f"{lib}__{name}.lef").read_text()
        miss = lef_mcon_missing(lef, mcon_rects(c.mag))
        if miss:
            missing[name] = miss[:3]
    assert not missing, missing


@pytest.mark.damage("one mcon cut left out of dfrtp_1's LEF", "LEF names every mcon cut")
def test_lef_without_a_cut_is_caught():
    from urowlift.signoff import cell, lef_mcon_missing, mcon_rects
    c = cell("urow272", "dfrtp_1")
    rects = mcon_rects(c.mag)
    lef = (ROOT / "lib" / "urow272" / "urow272__dfrtp_1.lef").read_text()
    x0, y0, x1, y1 = rects[len(rects) // 2]
    cut = f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n"
    assert cut in lef
    assert lef_mcon_missing(lef.replace(cut, ""), rects) == [rects[len(rects) // 2]]
