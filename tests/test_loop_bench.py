"""The loop bench's own measurements (bench/loop.py): window frequencies, code choice, vpre."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def square_table(path, freqs, t_seg, dt=2e-12, vdd=1.8, t_start=loop.T_START):
    """A wrdata table of v(clk_out): a square wave whose frequency is freqs[k] in window k, the
    windows starting at t_start (the first frequency before it)."""
    t = np.arange(0.0, t_start + len(freqs) * t_seg, dt)
    k = np.clip(((t - t_start) // t_seg).astype(int), 0, len(freqs) - 1)
    f = np.array(freqs)[k]
    phase = np.cumsum(f) * dt
    v = np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)
    lines = ["time v(clk_out)"] + [f"{a:.10e} {b:.6e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_window_frequencies_known_answer(tmp_path):
    freqs = [500e6, 800e6, 650e6]
    square_table(tmp_path / "w.txt", freqs, loop.T_SEG)
    got = loop.window_frequencies(tmp_path / "w.txt", "v(clk_out)", 0.9, 3, loop.T_SEG)
    assert got == pytest.approx(freqs, rel=2e-3)


def test_band_windows_read_280_mhz(tmp_path):
    freqs = [280e6, 800e6]
    square_table(tmp_path / "w.txt", freqs, loop.T_BAND)
    got = loop.window_frequencies(tmp_path / "w.txt", "v(clk_out)", 0.9, 2, loop.T_BAND)
    assert got == pytest.approx(freqs, rel=2e-3)



def test_window_without_edges_fails(tmp_path):
    square_table(tmp_path / "w.txt", [800e6, 1.0], loop.T_SEG)
    with pytest.raises(MeasureError, match="window 1"):
        loop.window_frequencies(tmp_path / "w.txt", "v(clk_out)", 0.9, 2, loop.T_SEG)


def test_window_frequencies_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        loop.window_frequencies(tmp_path / "none.txt", "v(clk_out)", 0.9, 1, loop.T_SEG)


def test_nearest_index_both_orders():
    assert loop.nearest_index([700e6, 790e6, 815e6], 800e6) == 1
    assert loop.nearest_index([815e6, 790e6, 700e6], 800e6) == 1
    assert loop.nearest_index([805e6, 795e6], 800e6) == 0  # a tie takes the lower code
    with pytest.raises(MeasureError):
        loop.nearest_index([], 800e6)


def test_crossing_known_line():
    xs = [0.55, 0.65, 0.75, 0.85, 0.95]
    ys = [700e6 + 500e6 * (x - 0.55) for x in xs]  # 500 MHz/V, 800 MHz at 0.75 V
    v, slope = loop.crossing(xs, ys, 800e6)
    assert v == pytest.approx(0.75, abs=1e-9)
    assert slope == pytest.approx(500e6, rel=1e-9)


def test_crossing_outside_or_falling_fails():
    xs = [0.55, 0.65, 0.75]
    with pytest.raises(MeasureError, match="outside"):
        loop.crossing(xs, [600e6, 650e6, 700e6], 800e6)
    with pytest.raises(MeasureError):
        loop.crossing(xs, [900e6, 800e6 - 1, 700e6], 800e6 + 10)


def test_window_means_known_answer(tmp_path):
    # i(vim) = 2 mA in window 0 and 3 mA in window 1, with a spike inside the settling time
    t = np.arange(0.0, loop.T_START + 2 * loop.T_SEG, 10e-12)
    k = np.clip(((t - loop.T_START) // loop.T_SEG).astype(int), 0, 1)
    i = np.where(k == 0, 2e-3, 3e-3)
    i[(t > loop.T_START + loop.T_SEG) & (t < loop.T_START + loop.T_SEG + 1e-9)] = 50e-3
    lines = ["time i(vim)"] + [f"{a:.10e} {b:.6e}" for a, b in zip(t, i)]
    (tmp_path / "i.txt").write_text("\n".join(lines) + "\n")
    got = loop.window_means(tmp_path / "i.txt", "i(vim)", 2, loop.T_SEG)
    assert got == pytest.approx([2e-3, 3e-3], rel=1e-6)


def test_window_means_refuses_a_missing_vector(tmp_path):
    (tmp_path / "i.txt").write_text("time v(x)\n0 1\n1e-6 1\n")
    with pytest.raises(MeasureError):
        loop.window_means(tmp_path / "i.txt", "i(vim)", 1, loop.T_SEG)


def test_tuning_table_extends_the_end_slopes():
    xs = [0.55, 0.65, 0.75, 0.85, 0.95]
    ys = [700e6, 750e6, 800e6, 840e6, 870e6]
    got = loop.tuning_table(xs, ys)
    assert [got[f"va{k}"] for k in range(7)] == pytest.approx([-0.45] + xs + [1.95])
    # 500 MHz/V below the first step, 300 MHz/V above the last, 1 V beyond
    assert got["fa0"] == pytest.approx(200e6) and got["fa6"] == pytest.approx(1170e6)
    assert [got[f"fa{k}"] for k in range(1, 6)] == pytest.approx(ys)


def test_tuning_table_refuses_a_falling_curve():
    with pytest.raises(MeasureError):
        loop.tuning_table([0.55, 0.65, 0.75, 0.85, 0.95], [700e6, 750e6, 740e6, 840e6, 870e6])
    with pytest.raises(MeasureError):
        loop.tuning_table([0.55, 0.65], [700e6, 750e6])


def edge_table(path, t_edges, t_stop, vdd=1.8, dt=5e-12):
    """A wrdata table of v(ck) that rises at each given time (100 ps high pulses)."""
    t = np.arange(0.0, t_stop, dt)
    v = np.zeros_like(t)
    for e in t_edges:
        v[(t >= e) & (t < e + 100e-12)] = vdd
    lines = ["time v(ck)"] + [f"{a:.10e} {b:.6e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_band_bounds_give_the_slow_bands_their_edges():
    bounds = loop.band_bounds()
    widths = np.diff(bounds)
    assert len(bounds) == 9 and bounds[0] == loop.T_START
    # band 0: five periods of 100 MHz after the settling time; the fast bands the least read
    assert widths[0] == pytest.approx(loop.SETTLE + 50e-9)
    assert widths[-1] == pytest.approx(loop.SETTLE + loop.T_BAND_READ)
    for w, f in zip(widths, loop.F_BAND_SLOW):
        assert (w - loop.SETTLE) * f >= loop.MIN_EDGES - 1e-9


def test_bounds_frequencies_on_unequal_windows(tmp_path):
    # 120 MHz in a 56 ns window (ss's band 0: four edges in the old 30 ns read), 800 MHz in a 36 ns one
    bounds = [20e-9, 76e-9, 112e-9]
    t_edges = list(np.arange(20.5e-9, 76e-9, 1 / 120e6)) + list(np.arange(76.3e-9, 112e-9, 1 / 800e6))
    edge_table(tmp_path / "c.txt", t_edges, 113e-9)
    got = loop.bounds_frequencies(tmp_path / "c.txt", "v(ck)", 0.9, bounds)
    assert got == pytest.approx([120e6, 800e6], rel=2e-3)
    with pytest.raises(MeasureError, match="window 0 holds 4 edges"):
        loop.bounds_frequencies(tmp_path / "c.txt", "v(ck)", 0.9, [20e-9, 56e-9, 112e-9])
    with pytest.raises(MeasureError):
        loop.bounds_frequencies(tmp_path / "c.txt", "v(ck)", 0.9, [76e-9, 20e-9])


def test_control_settling_reads_tau_and_what_is_left(tmp_path):
    # one step of +40 MHz at 20 ns + 44 ns settling with 6 ns, then one of -30 MHz with 3 ns
    t_seg, t0 = 44e-9, loop.T_START
    dt = 1e-13
    t = np.arange(0.0, t0 + 3 * t_seg, dt)
    a, b = t0 + t_seg, t0 + 2 * t_seg
    f = (700e6 + 40e6 * (1 - np.exp(-np.clip(t - a, 0, None) / 6e-9))
         - 30e6 * (1 - np.exp(-np.clip(t - b, 0, None) / 3e-9)))
    phase = np.cumsum(f) * dt
    t_edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    edge_table(tmp_path / "v.txt", t_edges, t[-1])
    got = loop.control_settling(tmp_path / "v.txt", "v(ck)", 0.9, 3, t_seg, 32e-9)
    (tau1, amp1, left1), (tau2, amp2, left2) = got
    assert tau1 == pytest.approx(6e-9, rel=0.05) and amp1 < 0
    assert tau2 == pytest.approx(3e-9, rel=0.05) and amp2 > 0
    assert left1 == pytest.approx(0.5 * (math.exp(-32 / 6) - math.exp(-44 / 6)), rel=0.1)
    assert left2 < left1


def chirp_edges(f_start, f_stop, t0, t1):
    """Rising edges of a clock whose frequency runs linearly from f_start at t0 to f_stop at t1."""
    t = np.linspace(t0, t1, 200001)
    f = f_start + (f_stop - f_start) * (t - t0) / (t1 - t0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_edge_frequency_known_answer():
    rise = 1e-9 + np.arange(40) / 800e6
    assert loop.edge_frequency(rise, 0, 1e-6) == pytest.approx(800e6, rel=1e-9)
    # only the edges inside the window: a slower train before it is left out
    rise = np.concatenate([np.arange(10) / 400e6, 30e-9 + np.arange(20) / 800e6])
    assert loop.edge_frequency(rise, 29e-9, 60e-9) == pytest.approx(800e6, rel=1e-9)


def test_edge_frequency_refuses_few_edges_and_bad_input():
    rise = np.arange(5) / 800e6
    with pytest.raises(MeasureError, match="5 edges"):
        loop.edge_frequency(rise, 0, 1e-6)
    with pytest.raises(MeasureError):
        loop.edge_frequency(np.arange(20) / 800e6, 20e-9, 10e-9)
    with pytest.raises(MeasureError):
        loop.edge_frequency(np.array([0.0, np.nan] * 10), 0, 1e-6)


def test_held_drift_reads_both_signs():
    # 799 -> 801 MHz over 20 ns: the halves' means are 799.5 and 800.5 MHz
    up = chirp_edges(799e6, 801e6, 134e-9, 164e-9)
    down = chirp_edges(801e6, 799e6, 134e-9, 164e-9)
    start, stop = 139e-9, 159e-9
    assert loop.held_drift(up, start, stop) == pytest.approx(2e6 * 10 / 30, rel=0.02)
    assert loop.held_drift(down, start, stop) == pytest.approx(-2e6 * 10 / 30, rel=0.02)
    flat = 134e-9 + np.arange(30) / 800e6
    assert abs(loop.held_drift(flat, start, stop)) < 1.0


def test_the_transistor_run_opens_after_the_held_ring_settles():
    # the held ring at ss settles within 40 kHz by 154 ns after its start (doc/notes/loop.md):
    # its read ends at the opening, after the held1 secant's
    assert loop.T_OPEN_RUN - loop.T_READ >= 140e-9
    assert loop.T_OPEN_RUN > loop.T_OPEN
    assert loop.T_RST_RUN - loop.T_RST == pytest.approx(loop.T_OPEN_RUN - loop.T_OPEN)
