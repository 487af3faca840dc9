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


# ---- sampled loop -------------------------------------------------------------------------------
C3_LOOP = dict(icp=0.4e-6 * 32, r=19.9e3, c1=62.2e-12, c2=2.0e-12, kvco=1310e6, n=32)


def pm_gain(loop, fm, amp=5e-12, f_ref=budget.F_REF):
    """|feedback phase / reference phase| at fm from model/step.py driven by a reference whose
    edges carry amp sin(2 pi fm t), read over whole modulation periods after 100 settling cycles."""
    from model.step import step_response
    t_ref = 1 / f_ref
    settle = 100
    periods = max(4, int(math.ceil(60 * fm * t_ref)))
    count = settle + int(round(periods / (fm * t_ref))) + 2
    k = np.arange(count)
    ref = 16e-9 + k * t_ref + amp * np.sin(2 * math.pi * fm * k * t_ref)
    _, fb = step_response(loop, ref, 16e-9, f_ref * loop.n, 0.7)
    ideal = 16e-9 + np.arange(fb.size) * t_ref
    shift = (fb - ideal)[settle:]
    t = ideal[settle:]
    keep = int(round(periods / (fm * t_ref)))
    shift, t = shift[:keep], t[:keep]
    phasor = 2 * np.mean(shift * np.exp(-2j * math.pi * fm * t))
    return abs(phasor) / amp


def pm_bandwidth(loop, lo, hi):
    """The -3 dB point of pm_gain between lo and hi, by bisection on frequency."""
    for _ in range(12):
        mid = math.sqrt(lo * hi)
        if pm_gain(loop, mid) >= 1 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def test_a_slow_loop_samples_like_the_continuous_one():
    # crossover near 100 kHz, under f_ref / 100
    loop = budget.Loop(icp=0.8e-6, r=80e3, c1=62e-12, c2=2e-12, kvco=500e6, n=32)
    _, fc = budget.phase_margin_deg(loop)
    assert fc < budget.F_REF / 100
    assert budget.sampled_bandwidth(loop) == pytest.approx(budget.bandwidth(loop), rel=0.02)
    assert budget.sampled_peaking_db(loop) == pytest.approx(budget.peaking_db(loop), abs=0.05)
    f = np.logspace(3, 6, 31)
    assert np.allclose(loop.sampled_closed(f), loop.closed(f), rtol=0.02, atol=0.005)


def test_the_review_loop_samples_wider_than_the_continuous_one():
    loop = budget.Loop(**C3_LOOP)
    assert budget.bandwidth(loop) == pytest.approx(2.35e6, rel=0.01)
    assert budget.peaking_db(loop) == pytest.approx(0.61, abs=0.03)
    bw = budget.sampled_bandwidth(loop)
    assert bw == pytest.approx(2.53e6, rel=0.01)
    assert budget.sampled_peaking_db(loop) == pytest.approx(0.63, abs=0.03)


def test_the_z_transfer_agrees_with_the_event_model_on_a_modulated_reference():
    loop = budget.Loop(**C3_LOOP)
    bw = budget.sampled_bandwidth(loop)
    assert pm_bandwidth(loop, 1.5e6, 4e6) == pytest.approx(bw, rel=0.02)
    for fm in (0.5e6, 1.2e6, 4e6):
        assert pm_gain(loop, fm) == pytest.approx(abs(loop.sampled_closed(fm)), rel=0.02)


def test_the_event_model_tells_a_doubled_gain_apart():
    loop = budget.Loop(**C3_LOOP)
    double = budget.Loop(**{**C3_LOOP, "icp": 2 * C3_LOOP["icp"]})
    assert budget.sampled_bandwidth(double) > 1.5 * budget.sampled_bandwidth(loop)
    assert pm_gain(double, 4e6) > 1.3 * pm_gain(loop, 4e6)


def test_the_sampled_loop_refuses_frequencies_outside_its_band():
    loop = budget.Loop(**C3_LOOP)
    for f in (0.0, -1e6, 12.5e6, 20e6, math.nan):
        with pytest.raises(MeasureError):
            loop.sampled_closed(f)
    with pytest.raises(MeasureError):
        loop.sampled_open(1e6, f_ref=0.0)


def test_a_loop_too_fast_for_its_reference_has_no_sampled_bandwidth():
    loop = budget.Loop(**{**C3_LOOP, "icp": 40 * C3_LOOP["icp"]})
    with pytest.raises(MeasureError):
        budget.sampled_bandwidth(loop)


# ---- worst cases --------------------------------------------------------------------------------
def test_worst_cases_in_both_orders():
    a = dict(bw=0.9e6, peaking=1.7, where="a")
    b = dict(bw=2.4e6, peaking=0.4, where="b")
    c = dict(bw=1.5e6, peaking=0.9, where="c")
    for cases in ([a, b, c], [c, b, a], [b, a, c]):
        worst = budget.worst_cases(cases)
        assert worst["bw_min"]["where"] == "a"
        assert worst["bw_max"]["where"] == "b"
        assert worst["peaking"]["where"] == "a"


def test_worst_cases_refuse_missing_or_garbled_cases():
    with pytest.raises(MeasureError):
        budget.worst_cases([])
    with pytest.raises(MeasureError):
        budget.worst_cases([dict(bw=1e6)])
    with pytest.raises(MeasureError):
        budget.worst_cases([dict(bw=math.nan, peaking=1.0)])


# ---- the ring's control lag ---------------------------------------------------------------------
TAU_20M = 1 / (2 * math.pi * 20e6)


def test_no_lag_gives_the_loop_without_it():
    loop = budget.Loop(**C3_LOOP)
    same = budget.Loop(**C3_LOOP, tau_ctrl=0.0)
    assert loop.tau_ctrl == 0.0
    f = np.logspace(3, math.log10(12e6), 41)
    s = 2j * math.pi * f
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    z = (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * cs))
    g = loop.icp / (2 * math.pi) * z * 2 * math.pi * loop.kvco / s / loop.n
    assert np.array_equal(same.open_loop(f), loop.open_loop(f))
    assert np.allclose(same.open_loop(f), g, rtol=1e-12, atol=0)
    assert np.array_equal(same.sampled_open(f), loop.sampled_open(f))
    assert budget.sampled_bandwidth(same) == budget.sampled_bandwidth(loop)
    assert budget.sampled_peaking_db(same) == budget.sampled_peaking_db(loop)


def test_a_20_mhz_lag_turns_a_1_mhz_loop_by_atan_of_0_05():
    # second-order loop whose |G| crosses 1 at 1 MHz (zeta 0.707: fc = 2.058 fn)
    x = math.sqrt(2 * 0.707 ** 2 * 2 + math.sqrt((2 * 0.707 ** 2 * 2) ** 2 + 4)) / math.sqrt(2)
    loop, _ = second_order(0.707, 1e6 / x)
    lag = budget.Loop(**{**loop.__dict__, "tau_ctrl": TAU_20M})
    turn = np.angle(lag.open_loop(1e6) / loop.open_loop(1e6))
    assert turn == pytest.approx(-math.atan(0.05), abs=1e-12)
    assert abs(lag.open_loop(1e6)) == pytest.approx(abs(loop.open_loop(1e6)) / math.sqrt(1.0025), rel=1e-12)
    pm0, fc0 = budget.phase_margin_deg(loop)
    pm1, _ = budget.phase_margin_deg(lag)
    assert fc0 == pytest.approx(1e6, rel=3e-3)
    assert pm0 - pm1 == pytest.approx(math.degrees(math.atan(0.05)), abs=0.06)


def test_the_lag_narrows_the_margin_and_raises_the_peaking():
    loop = budget.Loop(**C3_LOOP)
    lag = budget.Loop(**C3_LOOP, tau_ctrl=16e-9)
    pm0, fc0 = budget.phase_margin_deg(loop)
    pm1, _ = budget.phase_margin_deg(lag)
    assert pm0 - pm1 == pytest.approx(math.degrees(math.atan(2 * math.pi * fc0 * 16e-9)), abs=0.3)
    assert budget.sampled_peaking_db(lag) > budget.sampled_peaking_db(loop) + 0.1
    assert budget.peaking_db(lag) > budget.peaking_db(loop) + 0.1
    assert budget.sampled_bandwidth(lag) > budget.sampled_bandwidth(loop)


def test_the_sampled_lag_is_continuous_through_tau3():
    loop = budget.Loop(**C3_LOOP)
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    tau3 = loop.r * cs
    f = np.array([0.3e6, 2e6, 9e6])
    at = budget.Loop(**C3_LOOP, tau_ctrl=tau3).sampled_open(f)
    near = budget.Loop(**C3_LOOP, tau_ctrl=tau3 * (1 + 1e-5)).sampled_open(f)
    assert np.allclose(at, near, rtol=1e-4)


@pytest.mark.parametrize("tau_ctrl", [0.0, 6e-9, 40e-9])
def test_the_sampled_loop_sums_its_impulse_response(tau_ctrl):
    # |z| > 1 makes the defining sum L(z) = T sum g(nT) z^-n converge; g written out here
    loop = budget.Loop(**C3_LOOP, tau_ctrl=tau_ctrl)
    t = 1 / budget.F_REF
    ct = loop.c1 + loop.c2
    tau2, tau3, tc = loop.r * loop.c1, loop.r * loop.c1 * loop.c2 / ct, tau_ctrl
    a_gain = loop.icp * loop.kvco / (loop.n * ct)
    n = np.arange(1, 6000)
    tn = n * t
    # the filter's voltage after a unit charge, through the lag, integrated by hand on a fine grid
    if tc == 0:
        g = a_gain * (tn + (tau2 - tau3) * (1 - np.exp(-tn / tau3)))
    else:
        g = a_gain * (tn - tc * (1 - np.exp(-tn / tc))
                      + (tau2 - tau3) / (tau3 - tc) * (tau3 * (1 - np.exp(-tn / tau3))
                                                      - tc * (1 - np.exp(-tn / tc))))
    for f in (0.2e6, 1e6, 7e6):
        z = 1.01 * np.exp(2j * math.pi * f * t)
        direct = t * np.sum(g * z ** (-n.astype(float)))
        assert complex(loop.sampled_open_z(z)) == pytest.approx(direct, rel=1e-9)


def test_the_lagged_impulse_response_is_the_filter_voltage_through_the_lag():
    # g'(t) / A, the frequency after a unit charge, against the lag applied numerically to the
    # filter's voltage 1 + (tau2 - tau3) / tau3 exp(-t / tau3)
    tau2, tau3, tc = 1.2e-6, 40e-9, 8e-9
    dt = 1e-12
    t = np.arange(0, 400e-9, dt)
    v = 1 + (tau2 - tau3) / tau3 * np.exp(-t / tau3)
    w = np.zeros_like(v)
    k = math.exp(-dt / tc)
    s = np.diff(v) / dt
    for i in range(1, t.size):
        # exact for v linear over the step
        w[i] = v[i] - s[i - 1] * tc + (w[i - 1] - v[i - 1] + s[i - 1] * tc) * k
    phase = np.concatenate(([0.0], np.cumsum((w[1:] + w[:-1]) / 2 * dt)))
    g = (t - tc * (1 - np.exp(-t / tc))
         + (tau2 - tau3) / (tau3 - tc) * (tau3 * (1 - np.exp(-t / tau3)) - tc * (1 - np.exp(-t / tc))))
    for at in (5e-9, 30e-9, 200e-9, 399e-9):
        i = int(round(at / dt))
        assert phase[i] == pytest.approx(g[i], rel=1e-4)


def test_the_z_transfer_with_a_lag_agrees_with_the_event_model():
    loop = budget.Loop(**C3_LOOP, tau_ctrl=16e-9)
    for fm in (1.2e6, 4e6):
        assert pm_gain(loop, fm) == pytest.approx(abs(loop.sampled_closed(fm)), rel=0.02)
    plain = budget.Loop(**C3_LOOP)
    assert pm_gain(loop, 1.2e6) > 1.05 * abs(plain.sampled_closed(1.2e6))


@pytest.mark.parametrize("tau", [-1e-9, math.nan, math.inf])
def test_a_negative_or_non_finite_lag_fails(tau):
    with pytest.raises(MeasureError):
        budget.Loop(**C3_LOOP, tau_ctrl=tau)
