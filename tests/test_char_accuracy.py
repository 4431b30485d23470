"""The characteriser's time steps against fine ones (urowlift.char_accuracy).

The same session code runs a sample of grid points with the steps make lib uses
(chargrid.FAST) and with 1.9 ps steps (chargrid.FINE); every delay, transition and
bisected constraint of the sample must agree within the bounds below.  Planted fault:
the old settings' steps (50 ps, ngspice's default tolerances) miss them.  A second
check: the netlists with parallel fingers merged (characterize.merge_parallel) simulate
like the extracted ones; planted fault: a merge that drops the multiplier."""
import pytest

from urowlift import char_accuracy as acc
from urowlift import characterize
from urowlift.chargrid import COARSE, FAST, FINE

CORNER = "tt_025C_1v80"
CELLS = ("inv_1", "dlxtp_1")
# slow input into the smallest and the largest load (the hardest points), a middle one,
# and one constraint point (every latch check at 1.5 ns clock / 0.5 ns data transition)
POINTS = {(6, 0), (6, 6), (3, 3), (0, 6)}
CPOINTS = {(2, 1)}
DELAY_BOUND = 0.02           # relative, figures below 20 ps against 20 ps
TRANSITION_BOUND = 0.03
CONSTRAINT_BOUND = 5e-12     # s: about two search resolutions (char_seq.TOL 2 ps; 11 halvings gave 2.44 ps)


@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    return acc.run(CORNER, CELLS, FINE, tmp_path_factory.mktemp("fine"), POINTS, CPOINTS)


def _worst(got, fine):
    worst = acc.compare(got[0], fine[0], fine[1])
    d = max(e for (f, _), (e, _) in worst.items() if f == "d")
    s = max(e for (f, _), (e, _) in worst.items() if f == "s")
    return d, s, worst[("c", None)][0], worst


def test_fast_steps_agree_with_fine_steps(fine, tmp_path):
    d, s, c, worst = _worst(acc.run(CORNER, CELLS, FAST, tmp_path, POINTS, CPOINTS), fine)
    assert d <= DELAY_BOUND and s <= TRANSITION_BOUND and c <= CONSTRAINT_BOUND, worst


def test_coarse_steps_are_caught(fine, tmp_path):
    """Planted fault: 50 ps steps with ngspice's default tolerances."""
    d, s, c, worst = _worst(acc.run(CORNER, CELLS, COARSE, tmp_path, POINTS, CPOINTS), fine)
    assert d > DELAY_BOUND or s > TRANSITION_BOUND or c > CONSTRAINT_BOUND, worst


def _buf8(tmp_path, monkeypatch, merge):
    monkeypatch.setattr(characterize, "merge_parallel", merge)
    res, _ = acc.run(CORNER, ("buf_8",), FINE, tmp_path, {(3, 3), (6, 6)}, set())
    return res["arcs"]["urow272__buf_8"]


def _agree(a, b, bound=0.002):
    """Delays and transitions (d1 d2 s1 s2) of two runs within bound, relative."""
    return all(abs(x[k] / y[k] - 1) <= bound for p in a for x, y in [(a[p], b[p])] for k in range(4))


def test_merged_fingers_simulate_like_the_extracted_netlist(tmp_path, monkeypatch):
    """buf_8 (26 transistors, 12 after the merge) at fine steps: within 0.2 %."""
    merged = _buf8(tmp_path / "m", monkeypatch, characterize.merge_parallel)
    plain = _buf8(tmp_path / "p", monkeypatch, lambda text, symmetric=True: text)
    assert _agree(merged, plain), (merged, plain)


def test_a_merge_without_the_multiplier_is_caught(tmp_path, monkeypatch):
    """Planted fault: the fingers merged but m dropped (one finger left of each set)."""
    good = characterize.merge_parallel
    plain = _buf8(tmp_path / "p", monkeypatch, lambda text, symmetric=True: text)
    broken = _buf8(tmp_path / "b", monkeypatch,
                   lambda text, symmetric=True: "\n".join(l.split(" m=")[0] for l in
                                                          good(text, symmetric).splitlines()) + "\n")
    assert not _agree(broken, plain)
