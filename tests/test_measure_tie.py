"""measure.tie: TIE of an edge train and the reference spur, on phase-modulated clocks."""

import math

import numpy as np
import pytest

from measure.tie import spur_dbc, tie
from measure.waves import MeasureError, edges

F0 = 800e6
FM = 25e6


def clock(phi, t_stop, step=1e-12, vdd=1.8):
    """An 800 MHz clock with fast, finite edges whose phase leads by phi(t):
    v = vdd/2 (1 + tanh(4 sin(2 pi F0 t + phi(t)))), rising where the phase passes 2 pi k."""
    t = np.arange(0.0, t_stop, step)
    v = 0.5 * vdd * (1 + np.tanh(4 * np.sin(2 * math.pi * F0 * t + phi(t))))
    return t, v


def pm_tone(beta, shape=np.sin):
    return lambda t: beta * shape(2 * math.pi * FM * t)


def test_tie_of_a_phase_modulated_tone():
    beta = 0.02
    # a cosine over whole periods has no part along the fitted line, so the TIE keeps its peaks
    # (a sine's would tilt them by 3 / (pi M), 4% over M = 25 periods)
    t, v = clock(pm_tone(beta, np.cos), 1.0e-6)
    e = edges(t, v, 0.9)
    x = tie(e)
    amplitude = 0.5 * (x.max() - x.min())
    # beta / (2 pi f0) = 3.98 ps (abs=0: pytest.approx would else allow 1 ps)
    assert amplitude == pytest.approx(beta / (2 * math.pi * F0), rel=0.02, abs=0)
    # a leading phase is an early edge: TIE = -phi / (2 pi f0), here to 1% of its amplitude
    expected = -pm_tone(beta, np.cos)(e) / (2 * math.pi * F0)
    expected -= np.polyval(np.polyfit(np.arange(e.size), expected, 1), np.arange(e.size))
    assert np.max(np.abs(x - expected)) < 0.01 * beta / (2 * math.pi * F0)


def test_spur_of_a_phase_modulated_tone():
    for beta, shape in ((0.02, np.sin), (0.02, np.cos), (0.04, np.sin)):
        t, v = clock(pm_tone(beta, shape), 1.0e-6)
        e = edges(t, v, 0.9)
        s = spur_dbc(tie(e), e, F0, FM)
        # 20 log10(0.01) = -40 dBc; 0.04 rad gives 6.02 dB more
        assert s == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


def test_tie_sign_with_a_phase_step():
    # the phase steps up by 0.3 rad (a lead) over 50 ns at 0.5 us: later edges come 59.7 ps early
    step = 0.3
    phi = lambda t: step * np.clip((t - 0.5e-6) / 50e-9, 0.0, 1.0)
    t, v = clock(phi, 1.0e-6)
    e = edges(t, v, 0.9)
    x = tie(e)
    expected = -phi(e) / (2 * math.pi * F0)
    k = np.arange(e.size)
    expected -= np.polyval(np.polyfit(k, expected, 1), k)
    assert np.max(np.abs(x - expected)) < 0.5e-12
    # across the step the TIE falls by the step (59.7 ps) less the fitted line's fall over
    # the 60 ns between the two groups (1.5 x 59.7 ps / 1 us x 60 ns): 0.91 x 59.7 ps
    before = x[(e > 0.49e-6) & (e < 0.5e-6)].mean()
    after = x[(e > 0.55e-6) & (e < 0.56e-6)].mean()
    size = step / (2 * math.pi * F0)
    assert after - before == pytest.approx(-0.91 * size, rel=0.02, abs=0)


def test_tie_with_a_given_frequency():
    k = np.arange(100)
    e = 1e-9 + k / F0 + 2e-12 * (k >= 50)
    x = tie(e, f0=F0)
    # with T fixed the line keeps its slope: a 2 ps step of the late half is +-1 ps about the mean
    assert x[:50] == pytest.approx(np.full(50, -1e-12), abs=1e-18)
    assert x[50:] == pytest.approx(np.full(50, 1e-12), abs=1e-18)


def test_spur_reads_a_tie_tone_with_a_residual_line():
    # a TIE of 1 ps at 25 MHz plus what is left of a wrong period, on jittered-free edges
    k = np.arange(800)
    e = k / F0
    x = 1e-12 * np.cos(2 * math.pi * FM * e + 0.7) + 3e-15 * k
    beta = 2 * math.pi * F0 * 1e-12
    assert spur_dbc(x, e, F0, FM) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)


def test_tie_refuses_a_missing_edge():
    e = np.delete(np.arange(50) / F0, 20)
    with pytest.raises(MeasureError, match="missing or extra"):
        tie(e)


def test_tie_and_spur_refuse_bad_input():
    with pytest.raises(MeasureError):
        tie([0.0, 1e-9])
    with pytest.raises(MeasureError):
        tie([0.0, 2e-9, 1e-9, 3e-9])
    e = np.arange(100) / F0
    with pytest.raises(MeasureError, match="one length"):
        spur_dbc(np.zeros(99), e, F0)
    with pytest.raises(MeasureError, match="less than one spur period"):
        spur_dbc(np.zeros(10), e[:10], F0)
    with pytest.raises(MeasureError, match="beta = 0"):
        spur_dbc(np.zeros(100), e, F0)
