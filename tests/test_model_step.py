"""The loop's phase-step model (model/step.py) and the step-mismatch measure (measure/loop.py)."""
import math

import numpy as np
import pytest

from measure.loop import phase_errors, step_mismatch_pct
from measure.waves import MeasureError
from model.budget import Loop
from model.step import Filter, step_response

F_REF, N, F0 = 25e6, 32, 800e6


def ref_train(t0, cycles):
    return t0 + np.arange(cycles) / F_REF


def test_open_loop_keeps_the_step_and_the_period():
    loop = Loop(icp=1e-15, r=10e3, c1=50e-12, c2=2e-12, kvco=1e3, n=N)
    ref, fb = step_response(loop, ref_train(16e-9, 40), 15e-9, F0, 0.7)
    assert np.allclose(np.diff(fb), N / F0, rtol=1e-9)
    _, e, _ = phase_errors(ref, fb)
    assert np.allclose(e, -1e-9, atol=1e-15)


def test_filter_charge_and_settled_voltage():
    f = Filter(10e3, 40e-12, 4e-12, 0.7, 0.7)
    f.advance(10e-6, 1e-9)                   # 10 fC
    f.advance(0.0, 1e-3)
    assert f.v2 == pytest.approx(0.7 + 10e-15 / 44e-12, rel=1e-9)
    g = Filter(10e3, 40e-12, 4e-12, 0.7, 0.7)
    assert g.v2_integral(0.0, 1e-6) == pytest.approx(0.7e-6, rel=1e-12)


def test_one_pulse_moves_the_frequency_by_kvco_q_over_ct():
    # fb 1 ns early: DN for 1 ns takes 20 fC from C1 + C2 (R near zero), the ring slows by Kvco dV
    loop = Loop(icp=20e-6, r=1.0, c1=40e-12, c2=4e-12, kvco=1e9, n=N)
    t_fb0 = 15e-9
    _, fb = step_response(loop, [t_fb0 + 1e-9, t_fb0 + 41e-9], t_fb0, F0, 0.7)
    assert fb.size == 2
    df = 1e9 * 20e-6 * 1e-9 / 44e-12
    assert (fb[1] - fb[0]) - N / F0 == pytest.approx(N / (F0 - df) - N / F0, rel=0.03)


def test_closed_loop_pulls_the_step_back_and_the_sign_matters():
    loop = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N)
    ref, fb = step_response(loop, ref_train(16e-9, 125), 15e-9, F0, 0.7)
    _, e, _ = phase_errors(ref, fb)
    assert e[0] == pytest.approx(-1e-9, abs=1e-13)
    assert abs(e[-1]) < 5e-12
    assert e[1] > e[0]                        # fb early: DN slows the ring, the error rises
    # reference early instead: the response mirrors
    ref2, fb2 = step_response(loop, ref_train(14e-9, 125), 15e-9, F0, 0.7)
    _, e2, _ = phase_errors(ref2, fb2)
    assert e2[0] > 0.5e-9
    assert np.allclose(e2[:20], -e[1:21], atol=20e-12)


def test_step_response_refuses_bad_input():
    loop = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N)
    with pytest.raises(MeasureError):
        step_response(loop, [16e-9], 15e-9, F0, 0.7)
    with pytest.raises(MeasureError):
        step_response(loop, [16e-9, 15e-9], 15e-9, F0, 0.7)
    with pytest.raises(MeasureError):
        step_response(loop, ref_train(16e-9, 10), 15e-9, -F0, 0.7)
    with pytest.raises(MeasureError):
        step_response(loop, ref_train(16e-9, 10), math.nan, F0, 0.7)


def edge_pairs(errors, t0=1e-6):
    ref = t0 + np.arange(len(errors)) / F_REF
    return ref, ref + np.asarray(errors)


def test_mismatch_known_answer_and_both_orders():
    a = np.full(30, -1e-9) * np.exp(-np.arange(30) / 5)
    b = a.copy()
    b[7] += 0.3e-9
    ra, fa = edge_pairs(a)
    rb, fb = edge_pairs(b)
    assert step_mismatch_pct(ra, fa, rb, fb, 1e-9) == pytest.approx(30.0, rel=1e-6)
    assert step_mismatch_pct(rb, fb, ra, fa, 1e-9) == pytest.approx(30.0, rel=1e-6)
    assert step_mismatch_pct(ra, fa, rb, fb, 2e-9) == pytest.approx(15.0, rel=1e-6)
    # a sign flip of one run is a large mismatch, not none
    # (the first reference edge, before its feedback partner, has no sure partner: left out)
    rc, fc = edge_pairs(-a)
    assert step_mismatch_pct(ra, fa, rc, fc, 1e-9) == pytest.approx(200.0 * math.exp(-0.2), rel=1e-6)


def test_mismatch_pairs_by_reference_time():
    a = np.linspace(-1e-9, 0, 30)
    ra, fa = edge_pairs(a)
    rb, fb = edge_pairs(a[5:], t0=1e-6 + 5 / F_REF)     # the second run starts 5 cycles later
    assert step_mismatch_pct(ra, fa, rb, fb, 1e-9, least=20) == pytest.approx(0.0, abs=1e-9)


def test_mismatch_refuses_bad_input():
    ra, fa = edge_pairs(np.zeros(30))
    with pytest.raises(MeasureError):
        step_mismatch_pct(ra, fa, ra, fa, 0.0)
    with pytest.raises(MeasureError):
        step_mismatch_pct(ra, fa, ra + 0.5 / F_REF, fa + 0.5 / F_REF, 1e-9)   # nothing pairs
    with pytest.raises(MeasureError):
        step_mismatch_pct(ra[:10], fa[:10], ra[:10], fa[:10], 1e-9)           # too few pairs
    with pytest.raises(MeasureError):
        step_mismatch_pct([], [], ra, fa, 1e-9)
    with pytest.raises(MeasureError):
        step_mismatch_pct(ra, fa[::-1], ra, fa, 1e-9)


# ---- the ring's control lag
def one_pulse_shift(tau_ctrl):
    loop = Loop(icp=20e-6, r=1e-3, c1=40e-12, c2=4e-12, kvco=1e9, n=N, tau_ctrl=tau_ctrl)
    t_fb0 = 15e-9
    _, fb = step_response(loop, [t_fb0 + 1e-9, t_fb0 + 41e-9], t_fb0, F0, 0.7)
    assert fb.size == 2
    return (fb[1] - fb[0]) - N / F0


def lagged_shift_by_hand(tau_ctrl, dt=1e-13):
    """The same pulse on a fine grid: v2 falls by I t / Ct for 1 ns, the frequency follows it
    through the lag; the time to N cycles less N / F0."""
    t = np.arange(0, 45e-9, dt)
    v = -20e-6 * np.minimum(t, 1e-9) / 44e-12
    w = np.zeros_like(v)
    k = math.exp(-dt / tau_ctrl)
    s = np.diff(v) / dt
    for i in range(1, t.size):
        w[i] = v[i] - s[i - 1] * tau_ctrl + (w[i - 1] - v[i - 1] + s[i - 1] * tau_ctrl) * k
    f = F0 + 1e9 * w
    cycles = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * dt)))
    return float(np.interp(N, cycles, t)) - N / F0


def test_a_20_mhz_lag_delays_the_frequency_step_by_the_expected_amount():
    tau = 1 / (2 * math.pi * 20e6)
    plain = one_pulse_shift(0.0)
    lagged = one_pulse_shift(tau)
    assert lagged == pytest.approx(lagged_shift_by_hand(tau), rel=1e-3)
    # the frequency moves only after the lag: the phase lost over 40 ns shrinks by about
    # tau (1 - exp(-39.5 / 7.96)) / 39.5
    assert lagged / plain == pytest.approx(1 - tau * (1 - math.exp(-39.5e-9 / tau)) / 39.5e-9, rel=0.01)


def test_no_lag_steps_as_before():
    loop = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N)
    lag0 = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N, tau_ctrl=0.0)
    _, fb = step_response(loop, ref_train(16e-9, 60), 15e-9, F0, 0.7)
    _, fb0 = step_response(lag0, ref_train(16e-9, 60), 15e-9, F0, 0.7)
    assert np.array_equal(fb, fb0)


def test_the_lag_slows_the_settling_and_keeps_the_sign():
    plain = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N)
    lagged = Loop(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N, tau_ctrl=20e-9)
    ref, fb = step_response(plain, ref_train(16e-9, 125), 15e-9, F0, 0.7)
    ref2, fb2 = step_response(lagged, ref_train(16e-9, 125), 15e-9, F0, 0.7)
    _, e, _ = phase_errors(ref, fb)
    _, e2, _ = phase_errors(ref2, fb2)
    assert e2[1] > e2[0] and abs(e2[-1]) < 5e-12
    assert e2[1] < e[1]                       # the first correction is smaller through the lag


def test_a_lag_equal_to_the_filter_pole_is_continuous():
    base = dict(icp=12.8e-6, r=30e3, c1=48e-12, c2=2e-12, kvco=1e9, n=N)
    tau3 = 30e3 * 48e-12 * 2e-12 / 50e-12
    _, fb = step_response(Loop(**base, tau_ctrl=tau3), ref_train(16e-9, 40), 15e-9, F0, 0.7)
    _, fb2 = step_response(Loop(**base, tau_ctrl=tau3 * (1 + 1e-6)), ref_train(16e-9, 40), 15e-9, F0, 0.7)
    assert np.allclose(fb, fb2, rtol=0, atol=1e-15)
