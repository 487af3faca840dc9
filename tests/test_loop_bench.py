"""The loop bench's own measurements (bench/loop.py): window frequencies, code choice, vpre."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def square_table(path, freqs, t_seg, dt=2e-12, vdd=1.8):
    """A wrdata table of v(clk_out): a square wave whose frequency is freqs[k] in window k."""
    t = np.arange(0.0, len(freqs) * t_seg, dt)
    f = np.array(freqs)[np.minimum((t // t_seg).astype(int), len(freqs) - 1)]
    phase = np.cumsum(f) * dt
    v = np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)
    lines = ["time v(clk_out)"] + [f"{a:.10e} {b:.6e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_window_frequencies_known_answer(tmp_path):
    freqs = [500e6, 800e6, 650e6]
    square_table(tmp_path / "w.txt", freqs, loop.T_SEG)
    got = loop.window_frequencies(tmp_path / "w.txt", "v(clk_out)", 0.9, 3)
    assert got == pytest.approx(freqs, rel=2e-3)


def test_window_without_edges_fails(tmp_path):
    square_table(tmp_path / "w.txt", [800e6, 1.0], loop.T_SEG)
    with pytest.raises(MeasureError, match="window 1"):
        loop.window_frequencies(tmp_path / "w.txt", "v(clk_out)", 0.9, 2)


def test_window_frequencies_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        loop.window_frequencies(tmp_path / "none.txt", "v(clk_out)", 0.9, 1)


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
