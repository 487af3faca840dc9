# ------------------------------------------------------------------------------------------------
# test_model_budget.py: model/budget.py on loops, tones and noise with known answers
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.waves import MeasureError
from model import budget


def second_order(zeta, fn_hz, n=32, c1=48e-12, icp=12.8e-6):
    """A loop whose C2 is negligible: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * math.pi * fn_hz
    kvco = wn ** 2 * n * c1 / icp
    r = 2 * zeta / (wn * c1)
    return budget.Loop(icp=icp, r=r, c1=c1, c2=c1 * 1e-7, kvco=kvco, n=n), wn


def analytic_h(zeta, wn, f):
    s = 2j * math.pi * f
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_bandwidth_and_peaking_of_a_second_order_loop(zeta):
    loop, wn = second_order(zeta, 1e6)
    b = 1 + 2 * zeta ** 2
    bw = wn * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
    assert budget.bandwidth(loop) == pytest.approx(bw, rel=1e-3)
    f = np.logspace(4, 8, 20001)
    peak = 20 * math.log10(np.max(np.abs(analytic_h(zeta, wn, f))))
    assert budget.peaking_db(loop) == pytest.approx(peak, abs=0.01)


def test_bandwidth_scales_with_loop_gain():
    slow, _ = second_order(0.707, 0.5e6)
    fast, _ = second_order(0.707, 1.0e6)
    assert budget.bandwidth(fast) == pytest.approx(2 * budget.bandwidth(slow), rel=1e-3)


def test_error_and_closed_transfers_add_to_one():
    loop, _ = second_order(0.707, 1e6)
    f = np.logspace(3, 8, 11)
    assert np.allclose(loop.closed(f) + loop.error(f), 1)
    assert abs(loop.closed(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(loop.error(1e8)) == pytest.approx(1, abs=1e-3)


def test_loop_refuses_bad_values():
    with pytest.raises(MeasureError):
        budget.Loop(icp=-1e-6, r=28e3, c1=48e-12, c2=2e-12, kvco=5e8, n=32)
    with pytest.raises(MeasureError):
        budget.Loop(icp=1e-6, r=float("nan"), c1=48e-12, c2=2e-12, kvco=5e8, n=32)


def test_phase_margin_of_a_known_loop():
    loop, wn = second_order(0.707, 1e6)
    pm, fc = budget.phase_margin_deg(loop)
    # |G(jw)| = 1 where w^4 = wn^4 (1 + (2 zeta w / wn)^2); phase = atan(2 zeta w / wn)
    x = math.sqrt(2 * 0.707 ** 2 * 2 + math.sqrt((2 * 0.707 ** 2 * 2) ** 2 + 4)) / math.sqrt(2)
    assert fc == pytest.approx(x * wn / (2 * math.pi), rel=3e-3)
    assert pm == pytest.approx(math.degrees(math.atan(2 * 0.707 * x)), abs=0.2)


# ---- noise integration
def test_flat_density_integrates_to_its_level_times_the_band():
    f = np.logspace(3, 8, 51)
    s0 = 1e-14
    assert budget.integrate(f, np.full_like(f, s0), 10e3, 12.5e6) == pytest.approx(s0 * (12.5e6 - 10e3), rel=1e-9)
    rms = budget.jitter_rms(f, np.full_like(f, s0), 800e6)
    assert rms == pytest.approx(math.sqrt(s0 * (12.5e6 - 10e3)) / (2 * math.pi * 800e6), rel=1e-9)
    doubled = budget.jitter_rms(f, np.full_like(f, 2 * s0), 800e6)
    assert doubled / rms == pytest.approx(math.sqrt(2), rel=1e-9)
    assert abs(doubled - rms) > 0.1 * rms


def test_power_law_density_integrates_exactly():
    f = np.logspace(3, 8, 11)
    a = 1e-3
    got = budget.integrate(f, a / f ** 2, 10e3, 12.5e6)
    assert got == pytest.approx(a * (1 / 10e3 - 1 / 12.5e6), rel=1e-9)
    got = budget.integrate(f, a / f, 10e3, 12.5e6)
    assert got == pytest.approx(a * math.log(12.5e6 / 10e3), rel=1e-9)


def test_integrate_refuses_bad_input():
    f = np.logspace(3, 8, 11)
    with pytest.raises(MeasureError):
        budget.integrate(f, np.ones_like(f), 100, 1e6)
    with pytest.raises(MeasureError):
        budget.integrate(f[::-1], np.ones_like(f), 1e4, 1e6)
    with pytest.raises(MeasureError):
        budget.integrate(f, -np.ones_like(f), 1e4, 1e6)
    with pytest.raises(MeasureError):
        budget.integrate(f, np.ones(5), 1e4, 1e6)


def test_ring_phase_noise_of_a_constant_sensitivity():
    f = np.array([1e5, 1e6])
    h = np.full(16, 2e12)
    s = budget.ring_phase_noise(f, h, np.full(16, 1e-23), np.zeros(16))
    assert s == pytest.approx(6 * 4e24 * 1e-23 / (2 * math.pi * f) ** 2, rel=1e-12)
    # flicker only through the mean of h: an odd h cancels it
    odd = np.concatenate((np.full(8, 2e12), np.full(8, -2e12)))
    assert budget.ring_phase_noise(f, odd, np.zeros(16), np.full(16, 1e-16)) == pytest.approx([0, 0], abs=1e-30)
    with pytest.raises(MeasureError):
        budget.ring_phase_noise(f, h, np.ones(15), np.ones(16))


# ---- supply tones
def test_tone_tie_of_one_tone_is_twice_its_amplitude():
    pp, e = budget.tone_tie([(1e6, 20e-12 * np.exp(0.7j))], 800e6, span=5e-6)
    assert pp == pytest.approx(40e-12, rel=1e-3)
    pp2, _ = budget.tone_tie([(1e6, 40e-12)], 800e6, span=5e-6)
    assert pp2 == pytest.approx(2 * pp, rel=1e-3)


def test_tone_phasor_ring_path_size_and_sign():
    loop, _ = second_order(0.707, 1e6)
    flat = lambda f: 1.0 + 0j
    f = 200e6
    p = budget.tone_phasor(f, 0.01, flat, loop, 800e6, 600e6, 0, 0, 0, 0)
    # faster ring while the tone is high: the phase leads a quarter period after the peak
    expect = 600e6 * 0.01 / f / (2 * math.pi * 800e6)
    assert abs(p) == pytest.approx(expect, rel=2e-3)
    assert np.angle(p) == pytest.approx(math.pi / 2, abs=0.01)


def test_tone_phasor_delay_paths_and_their_signs():
    loop, _ = second_order(0.707, 1e6)
    flat = lambda f: 1.0 + 0j
    late_out = budget.tone_phasor(1e3, 0.01, flat, loop, 800e6, 0.0, 100e-12, 0, 0, 0)
    assert late_out == pytest.approx(1e-12, rel=1e-9)
    late_fb = budget.tone_phasor(1e3, 0.01, flat, loop, 800e6, 0.0, 0, 0, 100e-12, 0)
    assert late_fb.real == pytest.approx(-1e-12, rel=1e-3)
    rail = budget.tone_phasor(1e3, 0.01, lambda f: 0.1 + 0j, loop, 800e6, 0.0, 0, 100e-12, 0, 0)
    assert rail == pytest.approx(0.1e-12, rel=1e-9)


def test_transfer_interpolates_and_refuses_outside():
    h = budget.transfer([1e4, 1e6], [0.01, 0.1], [0.0, -math.pi / 2])
    assert abs(h(1e5)) == pytest.approx(math.sqrt(0.001), rel=1e-9)
    with pytest.raises(MeasureError):
        h(1e7)
