# ------------------------------------------------------------------------------------------------
# test_measure_split.py: phase edges, division count, correction, settling figures
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.loop import (
    correction_pct, correction_sign, count_errors, error_spread, phase_edges, settling_figures,
)
from measure.waves import MeasureError

PS = 1e-12
T_REF = 40e-9


# phase edges
def test_phase_ramp_gives_edges_each_period():
    t = np.linspace(0, 10.2e-9, 29)
    got = phase_edges(t, 1e9 * t)
    assert got == pytest.approx(np.arange(0, 11) * 1e-9, abs=1e-18)


def test_phase_at_twice_the_rate_gives_half_the_period():
    t = np.linspace(0, 5e-9, 101)
    got = phase_edges(t, 2e9 * t + 0.25)
    # 0.25 cycle ahead: the first whole number (1) at 0.375 ns, then every 0.5 ns
    assert got[0] == pytest.approx(0.375e-9, abs=1e-18)
    assert np.diff(got) == pytest.approx(np.full(got.size - 1, 0.5e-9), abs=1e-18)


@pytest.mark.parametrize("cycles", [
    np.array([0.0, 1.0, 0.5, 2.0, 3.0]),        # falls
    np.array([0.0, 1.0, np.nan, 2.0, 3.0]),     # garbled
    np.array([0.1, 0.2, 0.3, 0.4, 0.5]),        # no whole cycle
])
def test_phase_edges_refuse_bad_input(cycles):
    with pytest.raises(MeasureError):
        phase_edges(np.arange(5) * 1e-9, cycles)


def test_phase_edges_refuse_unequal_lengths():
    with pytest.raises(MeasureError):
        phase_edges(np.arange(5) * 1e-9, np.arange(4.0))


# division count
def out_and_fb(per_fb):
    """Output edges each 1.25 ns with per_fb[i] of them in feedback period i."""
    out, fb, t = [], [0.1e-9], 0.0
    for n in per_fb:
        out += [t + k * 1.25e-9 for k in range(n)]
        t += n * 1.25e-9
        fb.append(t + 0.1e-9)
    out += [t, t + 1.25e-9]
    return np.array(fb), np.array(out)


def test_right_count_has_no_error():
    fb, out = out_and_fb([32] * 10)
    assert count_errors(fb, out, 32) == 0


@pytest.mark.parametrize("per_fb", [[32, 33, 32, 32], [32, 32, 31, 32], [33, 31, 32, 32]])
def test_a_wrong_count_is_counted(per_fb):
    fb, out = out_and_fb(per_fb)
    assert count_errors(fb, out, 32) == sum(n != 32 for n in per_fb)


def test_count_refuses_output_that_does_not_span():
    fb, out = out_and_fb([32] * 4)
    with pytest.raises(MeasureError):
        count_errors(fb, out[out < fb[-1] - 1e-9], 32)
    with pytest.raises(MeasureError):
        count_errors(fb[:1], out, 32)
    with pytest.raises(MeasureError):
        count_errors(fb, out, 0)


# correction
def paired(err_ps):
    err = np.asarray(err_ps, dtype=float) * PS
    ref = 1e-9 + T_REF * np.arange(err.size)
    fb = np.concatenate(([ref[0] - T_REF], ref + err, [ref[-1] + T_REF]))
    return ref, fb


def test_correction_known_answer_feedback_early():
    ref, fb = paired([-200, -160, -120, -100, -80, -60, -50, -40])
    pull, e0, end = correction_pct(ref, fb)
    assert e0 == pytest.approx(-200 * PS, rel=1e-9)
    assert end == pytest.approx(-50 * PS, rel=1e-9)
    assert pull == pytest.approx(75.0, rel=1e-9)


def test_correction_known_answer_feedback_late():
    ref, fb = paired([100, 90, 70, 60, 40, 30, 20, 10])
    assert correction_pct(ref, fb)[0] == pytest.approx(80.0, rel=1e-9)


def test_a_growing_error_is_a_negative_correction():
    ref, fb = paired([-100, -120, -150, -180, -200, -220, -240, -260])
    assert correction_pct(ref, fb)[0] == pytest.approx(-140.0, rel=1e-9)


def test_an_overshoot_past_zero_counts_by_magnitude():
    # -200 to about +100: the error crossed zero and half of it is left, of the other sign
    ref, fb = paired([-200, -100, 0, 50, 90, 100, 100, 100])
    assert correction_pct(ref, fb)[0] == pytest.approx(50.0, rel=1e-9)


def test_correction_refuses_too_few_cycles_or_no_error():
    ref, fb = paired([-100, -50, -20])
    with pytest.raises(MeasureError):
        correction_pct(ref, fb)
    ref, fb = paired([0, 10, 10, 10, 10])
    with pytest.raises(MeasureError):
        correction_pct(ref, fb)


# settling figures from a phase
def settled_run(err_ps, beta, f_out=800e6, dt=20e-12, cycles=30):
    """ref and fb clocks with 130 ps edges (fb err_ps late), and an output phase with a 25 MHz tone of peak
    deviation beta rad."""
    t = np.arange(0, cycles * T_REF, dt)
    ref = 0.9 + 0.9 * np.tanh(50 * np.sin(2 * math.pi * (t - 1e-9) / T_REF))
    fb = 0.9 + 0.9 * np.tanh(50 * np.sin(2 * math.pi * (t - 1e-9 - err_ps * PS) / T_REF))
    phi = f_out * t + beta / (2 * math.pi) * np.sin(2 * math.pi * 25e6 * t)
    return t, ref, fb, phi


@pytest.mark.parametrize("err", [30.0, -30.0])
def test_settling_figures_known_answer(err):
    beta = 2e-3
    t, ref, fb, phi = settled_run(err, beta)
    got = settling_figures(t, ref, fb, phi, 0.9, 25e6, 20, 8 * T_REF)
    assert got["lock_error_ps"] == pytest.approx(30.0, abs=0.5)
    assert got["static_phase_error_ps"] == pytest.approx(err, abs=0.5)
    assert got["ref_spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


# spread of the final errors
@pytest.mark.parametrize("errs, spread", [
    ([10, -30, 10, -30, 10, -30], 40),     # alternating: max 10, min -30
    ([-30, 10, -30, 10, -30, 10], 40),     # the same values in the other order
    ([50, 50, 50, 50, 50, 50], 0),         # constant error: no spread
    ([0, 0, 0, 0, 0, 90], 90),             # one late cycle, the last
])
def test_error_spread_known_answer(errs, spread):
    ref, fb = paired(errs)
    assert error_spread(ref, fb, last=6) == pytest.approx(spread * PS, abs=1e-15)


def test_error_spread_counts_only_the_final_cycles():
    ref, fb = paired([200, -200, 5, -5, 5, -5])
    assert error_spread(ref, fb, last=4) == pytest.approx(10 * PS, abs=1e-15)


def test_error_spread_refuses_too_few_cycles():
    ref, fb = paired([1, 2, 3])
    with pytest.raises(MeasureError):
        error_spread(ref, fb, last=6)


def test_settling_spread_of_a_steady_run_is_small():
    got = settling_figures(*settled_run(30.0, 2e-3), 0.9, 25e6, 20, 8 * T_REF)
    assert 0 <= got["spread_pp_ps"] < 1.0


def test_settling_spur_follows_beta():
    a = settling_figures(*settled_run(0, 2e-3), 0.9, 25e6, 20, 8 * T_REF)["ref_spur_dbc"]
    b = settling_figures(*settled_run(0, 4e-3), 0.9, 25e6, 20, 8 * T_REF)["ref_spur_dbc"]
    assert b - a == pytest.approx(20 * math.log10(2), abs=0.05)


def test_settling_figures_refuse_too_late_a_start():
    t, ref, fb, phi = settled_run(0, 2e-3, cycles=20)
    with pytest.raises(MeasureError):
        settling_figures(t, ref, fb, phi, 0.9, 25e6, 20, 8 * T_REF)


# sign of the correction
def ramp(v0, v1, n=400):
    t = np.linspace(-5e-9, 12 * T_REF, n)
    return t, v0 + (v1 - v0) * (t - t[0]) / (t[-1] - t[0])


@pytest.mark.parametrize("err, v1, wrong", [
    (-200, 0.740, 0),   # feedback early, vctrl falls: right
    (200, 0.750, 0),    # feedback late, vctrl rises: right
    (-200, 0.750, 1),   # feedback early, vctrl rises: wrong
    (200, 0.740, 1),    # feedback late, vctrl falls: wrong
    (200, 0.745, 1),    # no change: no correction
])
def test_correction_sign(err, v1, wrong):
    ref, fb = paired([err] * 10)
    t, v = ramp(0.745, v1)
    got, dv, e = correction_sign(ref, fb, t, v)
    assert got == wrong
    assert e == pytest.approx(err * PS, rel=1e-9)
    # vctrl read 2 ns before the first and the last reference edge: 9 periods of the ramp
    assert dv == pytest.approx((v1 - 0.745) * 9 * T_REF / (t[-1] - t[0]), rel=1e-6, abs=1e-12)


def test_correction_sign_refuses_short_or_garbled_input():
    ref, fb = paired([-200] * 10)
    t, v = ramp(0.745, 0.74)
    with pytest.raises(MeasureError):
        correction_sign(ref, fb, t[:50], v[:50])
    v[3] = np.nan
    with pytest.raises(MeasureError):
        correction_sign(ref, fb, t, v)
