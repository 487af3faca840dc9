# ------------------------------------------------------------------------------------------------
# test_model_schedule.py: the model bench's ring windows and their settling
# ------------------------------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
_spec = importlib.util.spec_from_file_location("model_bench", BENCH / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)


def point(band=3, fine=3, vc=0.725, rail=0.0):
    return dict(band=band, fine=fine, vc=vc, rail=rail)


def test_settling_by_step():
    s = mb.Settling(code=19e-9, ctrl=16e-9, tau=5e-9, dv=0.1)
    assert s.after(None, point()) == mb.SETTLE_FIRST
    assert s.after(point(), point(band=4)) == pytest.approx(19e-9)
    assert s.after(point(), point(fine=0)) == pytest.approx(19e-9)
    assert s.after(point(), point(rail=0.05)) == pytest.approx(19e-9)
    assert s.after(point(), point(vc=0.625)) == pytest.approx(16e-9)
    assert s.after(point(), point(vc=0.775)) == pytest.approx(16e-9)
    # four calibration steps: longer by tau ln 4, the same up or down
    assert s.after(point(vc=0.5), point(vc=0.9)) == pytest.approx(16e-9 + 5e-9 * math.log(4))
    assert s.after(point(vc=0.9), point(vc=0.5)) == pytest.approx(16e-9 + 5e-9 * math.log(4))
    # a code and a control step together wait for the longer
    assert s.after(point(vc=0.5), point(band=4, vc=0.95)) == pytest.approx(16e-9 + 5e-9 * math.log(4.5))
    assert s.after(point(), point()) == mb.SETTLE_MIN
    # bands two and four apart: the band step's own lag, ln 2 and ln 4 longer
    b = mb.Settling(code=19e-9, ctrl=16e-9, tau=5e-9, dv=0.1, tau_code=7e-9)
    assert b.after(point(band=4), point(band=3)) == pytest.approx(19e-9)
    assert b.after(point(band=4), point(band=2)) == pytest.approx(19e-9 + 7e-9 * math.log(2))
    assert b.after(point(band=2), point(band=6)) == pytest.approx(19e-9 + 7e-9 * math.log(4))
    assert b.after(point(band=2), point(band=2, fine=7)) == pytest.approx(19e-9)


def test_settling_never_under_the_least():
    s = mb.Settling(code=0.0, ctrl=0.0, tau=0.0)
    assert s.after(point(), point(band=2)) == mb.SETTLE_MIN
    assert s.after(point(), point(vc=0.5)) == mb.SETTLE_MIN


@pytest.mark.parametrize("bands", [[2, 3, 5], [5, 2], [6]])
@pytest.mark.parametrize("skip", [{0.625, 0.725, 0.825}, {0.725}])
def test_grid_reads_each_point_once_with_grid_steps(bands, skip):
    points = mb.grid_schedule(bands, skip)
    want = {(b, v) for b in bands for v in mb.V_GRID if v not in skip}
    got = [(p["band"], p["vc"]) for p in points]
    assert sorted(got) == sorted(want)
    assert all(p["fine"] == 3 and p["rail"] == 0.0 for p in points)
    # a band changes at the same vctrl or a neighbouring grid point; one jump across the skipped
    # middle of the window
    grid = sorted(v for v in mb.V_GRID if v not in skip)
    jumps = 0
    for p, q in zip(points, points[1:]):
        gap = abs(grid.index(q["vc"]) - grid.index(p["vc"]))
        assert gap <= 1
        crosses = min(p["vc"], q["vc"]) < mb.V_SEARCH < max(p["vc"], q["vc"])
        jumps += crosses
        if p["band"] != q["band"]:
            assert p["vc"] == q["vc"]
    assert jumps == 1


def test_first_runs_hold_the_search_point_of_every_band():
    full = mb.ring_schedule(True, 0.35)
    short = mb.ring_schedule(False, 0.35)
    for b in range(8):
        assert point(band=b) in [dict((k, p[k]) for k in ("band", "fine", "vc", "rail")) for p in short]
        vs = sorted(p["vc"] for p in full if p["band"] == b and p["fine"] == 3 and p["rail"] == 0.0)
        assert vs == [0.625, mb.V_SEARCH, 0.825]
    assert sum(p["rail"] == 0.35 for p in full) == 2
    assert sum(p["rail"] == mb.DV for p in short) == 2
