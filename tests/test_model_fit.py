# ------------------------------------------------------------------------------------------------
# test_model_fit.py: model/fit.py on signals with known answers
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.waves import MeasureError
from model import fit


# ---- frequency and delay
def test_window_frequency_of_a_sine():
    t = np.arange(0, 40e-9, 5e-12)
    x = np.sin(2 * math.pi * 800e6 * t + 0.3)
    assert fit.window_frequency(t, x, 5e-9, 35e-9) == pytest.approx(800e6, rel=1e-4)


def test_window_frequency_needs_two_edges():
    t = np.arange(0, 4e-9, 5e-12)
    assert fit.window_frequency(t, np.sin(2 * math.pi * 300e6 * t), 0.5e-9, 2.5e-9) is None


def square(t, f, delay, vdd=1.8):
    return vdd / 2 * (1 + np.tanh(20 * np.sin(2 * math.pi * f * (t - delay))))


def stepped_wave(f0, f1, t_step, tau=0.0, dead=0.0, stop=120e-9, dt=2e-12):
    """sin of the phase of a frequency that steps from f0 to f1 at t_step + dead through a lag tau."""
    t = np.arange(0, stop, dt)
    u = np.clip(t - t_step - dead, 0, None)
    f = f0 + (f1 - f0) * (1 - (np.exp(-u / tau) if tau > 0 else 0.0)) * (t >= t_step + dead)
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * dt)))
    return t, np.sin(2 * math.pi * phase + 0.4)


@pytest.mark.parametrize("f0, f1", [(800e6, 840e6), (840e6, 800e6)])
def test_control_lag_of_a_first_order_step(f0, f1):
    t, x = stepped_wave(f0, f1, 30e-9, tau=8e-9)
    tau, g0, g1 = fit.control_lag(t, x, 30e-9, 118e-9, 20e-9, 15e-9)
    assert tau == pytest.approx(8e-9, rel=0.01)
    assert g0 == pytest.approx(f0, rel=1e-5) and g1 == pytest.approx(f1, rel=1e-4)
    t, x = stepped_wave(f0, f1, 30e-9, tau=2e-9)
    assert fit.control_lag(t, x, 30e-9, 118e-9, 20e-9, 15e-9)[0] == pytest.approx(2e-9, rel=0.03)


def test_control_lag_of_a_dead_time_and_a_lag():
    t, x = stepped_wave(800e6, 770e6, 30e-9, tau=6e-9, dead=2e-9)
    assert fit.control_lag(t, x, 30e-9, 118e-9, 20e-9, 15e-9)[0] == pytest.approx(8e-9, rel=0.01)


def test_control_lag_refuses_no_step_and_a_stopped_wave():
    t, x = stepped_wave(800e6, 800e6, 30e-9)
    with pytest.raises(MeasureError):
        fit.control_lag(t, x, 30e-9, 118e-9, 20e-9, 15e-9)
    t, x = stepped_wave(800e6, 840e6, 30e-9, tau=8e-9)
    x[t > 80e-9] = 0.3
    with pytest.raises(MeasureError):
        fit.control_lag(t, x, 30e-9, 118e-9, 20e-9, 15e-9)
    with pytest.raises(MeasureError):
        fit.control_lag(t, x, 1e-9, 60e-9, 20e-9, 15e-9)


@pytest.mark.parametrize("f0, f1", [(800e6, 900e6), (900e6, 800e6)])
def test_settling_time_of_a_first_order_step(f0, f1):
    # |f - f1| / f1 = (|f1 - f0| / f1) exp(-t / tau) falls to 0.2 % at tau ln(step / 0.2 %)
    t, x = stepped_wave(f0, f1, 30e-9, tau=5e-9, stop=150e-9)
    got = fit.settling_time(t, x, 30e-9, 148e-9, 15e-9, 0.002)
    expect = 5e-9 * math.log(abs(f1 - f0) / f1 / 0.002)
    assert got == pytest.approx(expect, abs=1.6 / min(f0, f1))
    assert fit.settling_time(t, x, 30e-9, 148e-9, 15e-9, 0.004) < got - 2e-9


def test_settling_time_refuses_a_wave_that_has_not_settled():
    t, x = stepped_wave(800e6, 900e6, 30e-9, tau=40e-9, stop=150e-9)
    with pytest.raises(MeasureError):
        fit.settling_time(t, x, 30e-9, 148e-9, 15e-9, 0.002)
    t, x = stepped_wave(800e6, 900e6, 30e-9, tau=5e-9, stop=150e-9)
    x[t > 100e-9] = 0.2
    with pytest.raises(MeasureError):
        fit.settling_time(t, x, 30e-9, 148e-9, 15e-9, 0.002)


def test_stage_delay_reads_a_known_delay_and_its_change():
    t = np.arange(0, 60e-9, 2e-12)
    src = square(t, 800e6, 0.0) - 0.9
    dst = np.where(t < 30e-9, square(t, 800e6, 150e-12), square(t, 800e6, 170e-12))
    d = fit.stage_delay(t, src, dst, [0.0, 0.0], [0.9, 0.9], [(5e-9, 28e-9), (35e-9, 58e-9)])
    assert d[0] == pytest.approx(150e-12, abs=1e-13)
    assert d[1] - d[0] == pytest.approx(20e-12, abs=2e-13)


def test_stage_delay_takes_the_falling_source_edge_when_nearer():
    t = np.arange(0, 30e-9, 2e-12)
    src = square(t, 800e6, 0.0) - 0.9
    dst = square(t, 800e6, 625e-12 + 100e-12)        # an inverting stage of 100 ps
    d = fit.stage_delay(t, src, dst, [0.0], [0.9], [(5e-9, 28e-9)])
    assert d[0] == pytest.approx(100e-12, abs=1e-13)


def test_edge_delays_refuse_too_few_pairs():
    with pytest.raises(MeasureError):
        fit.edge_delays([1e-9], [2e-9], 0, 3e-9)


# ---- ring
def test_crossing_vctrl_known_line():
    v, slope = fit.crossing_vctrl([0.4, 0.6, 0.8], [600e6, 700e6, 800e6], 650e6)
    assert v == pytest.approx(0.5)
    assert slope == pytest.approx(500e6)
    assert fit.crossing_vctrl([0.4, 0.6, 0.8], [600e6, 700e6, 800e6], 900e6) is None


def test_crossing_vctrl_refuses_unsorted_points():
    with pytest.raises(MeasureError):
        fit.crossing_vctrl([0.6, 0.4], [1, 2], 1.5)


def test_slope_near_uses_only_near_points():
    vs = [0.4, 0.65, 0.75, 0.85, 1.1]
    fs = [0.0, 650.0, 750.0, 850.0, 5000.0]
    assert fit.slope_near(vs, fs, 0.75) == pytest.approx(1000.0)


def test_search_band_nearest_in_both_orders_and_lower_on_a_tie():
    assert fit.search_band([500e6, 790e6, 820e6], 800e6) == 1
    assert fit.search_band([820e6, 790e6, 500e6], 800e6) == 1
    assert fit.search_band([790e6, 810e6], 800e6) == 0
    assert fit.search_band([None, 810e6], 800e6) == 1
    with pytest.raises(MeasureError):
        fit.search_band([None, None], 800e6)


# ---- impulse sensitivity
def kicked_crossings(h_of_phase, q, period=1.25e-9, kicks=20, every=4):
    """Crossings of a clock that each kick moves by -h q period / (2 pi) (a lead for h > 0)."""
    times, shift, t_kicks = [], 0.0, []
    k_next, n_kick = 3, 0
    for n in range(kicks * every + 8):
        if n == k_next and n_kick < kicks:
            phase = (n_kick / kicks) % 1.0
            t_kicks.append(n * period + shift + phase * period)
            times.append(n * period + shift)
            shift += -h_of_phase(phase) * q * period / (2 * math.pi)
            k_next += every
            n_kick += 1
        else:
            times.append(n * period + shift)
    return np.array(times), t_kicks


def test_isf_from_kicks_recovers_sign_and_size():
    h_true = lambda p: 1e12 * (0.2 + math.sin(2 * math.pi * p))  # rad/C
    cross, kicks = kicked_crossings(h_true, 2e-15)
    phase, h = fit.isf_from_kicks(cross, kicks, 2e-15)
    expect = np.array([h_true(p) for p in phase])
    assert np.allclose(h, expect, rtol=1e-6, atol=1e6)
    phase_neg, h_neg = fit.isf_from_kicks(cross, kicks, -2e-15)
    assert np.allclose(h_neg, -expect, rtol=1e-6, atol=1e6)


def test_fourier_round_trip():
    p = np.arange(30) / 30
    y = 1.0 + 0.5 * np.cos(2 * math.pi * p) - 0.25 * np.sin(4 * math.pi * p)
    coef = fit.fourier_fit(p, y, 6)
    assert np.allclose(fit.fourier_eval(coef, np.array([0.1, 0.37])),
                       [1 + 0.5 * math.cos(0.2 * math.pi) - 0.25 * math.sin(0.4 * math.pi),
                        1 + 0.5 * math.cos(0.74 * math.pi) - 0.25 * math.sin(1.48 * math.pi)])
    with pytest.raises(MeasureError):
        fit.fourier_fit(p[:10], y[:10], 6)


def test_white_flicker_known_density():
    f = np.logspace(3, 9, 19)
    w, fl = fit.white_flicker(f, 4e-24 + 2e-18 / f)
    assert w == pytest.approx(4e-24, rel=1e-6)
    assert fl == pytest.approx(2e-18, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.white_flicker(f, -np.ones_like(f))


# ---- filter, window, regulator
def test_lpf_from_impedance_known_filter():
    r, c1, c2 = 28e3, 48e-12, 2e-12

    def z(f):
        s = 2j * math.pi * f
        return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))

    got = fit.lpf_from_impedance(z(1e3), 1e3, z(1e7), 1e7)
    assert got == pytest.approx((r, c1, c2), rel=1e-4)
    with pytest.raises(MeasureError):
        fit.lpf_from_impedance(0j, 1e3, z(1e7), 1e7)


def test_threshold_on_a_ramp():
    t = np.linspace(0, 20e-6, 2001)
    v = 0.2 + 1.1 * t / 20e-6
    wave = np.where(v > 1.1, 1.8, 0.0)
    assert fit.threshold(t, v, wave, 0.9, True, 0, 20e-6) == pytest.approx(1.1, abs=1e-3)
    with pytest.raises(MeasureError):
        fit.threshold(t, v, wave, 0.9, False, 0, 20e-6)


def test_settling_tau_of_an_exponential():
    t = np.linspace(0, 3e-6, 3001)
    v = np.where(t < 0.5e-6, 1.22, 1.45 - 0.23 * np.exp(-(t - 0.5e-6) / 300e-9))
    assert fit.settling_tau(t, v, 0.5e-6) == pytest.approx(300e-9, abs=2e-9)
    with pytest.raises(MeasureError):
        fit.settling_tau(t, np.full_like(t, 1.45), 0.5e-6)


# ---- tables and the parameter file
def test_read_table_and_its_refusals(tmp_path):
    good = tmp_path / "a.txt"
    good.write_text(" frequency hm hp\n 1e3 1.0 0.0\n 1e4 0.5 -0.1\n")
    f, cols = fit.read_table(good, "frequency", ["hm"])
    assert list(f) == [1e3, 1e4] and list(cols["hm"]) == [1.0, 0.5]
    with pytest.raises(MeasureError):
        fit.read_table(good, "time", ["hm"])
    with pytest.raises(MeasureError):
        fit.read_table(good, "frequency", ["v(x)"])
    bad = tmp_path / "b.txt"
    bad.write_text(" frequency hm\n 1e3 nan\n 1e4 1\n")
    with pytest.raises(MeasureError):
        fit.read_table(bad, "frequency", ["hm"])
    with pytest.raises(MeasureError):
        fit.read_table(tmp_path / "none.txt", "frequency", ["hm"])


def test_echo_values():
    log = "x\nldo_vreg3 = 1.45\nldo_byp = 1.77 1.8\n"
    assert fit.echo_values(log, "ldo_byp", 2) == [1.77, 1.8]
    with pytest.raises(MeasureError):
        fit.echo_values(log, "ldo_vreg3", 2)
    with pytest.raises(MeasureError):
        fit.echo_values(log, "ldo_vmid", 1)


def test_parameter_file_round_trip_and_refusals(tmp_path):
    values = {n: float(k) + 0.5 for k, n in enumerate(fit.PARAMETERS)}
    values["CORNER_TEMP_C"] = 27.0
    path = tmp_path / "corner_tt.svh"
    fit.write_parameters(path, "tt", values, ["test"])
    text = path.read_text()
    assert "`define CORNER_TEMP_C          27.0" in text
    assert fit.read_parameters(path) == values
    del values["REG_TAU_NS"]
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "x.svh", "tt", values, [])
    path.write_text(text.replace("`define REG_TAU_NS", "`define REG_TAU_NS garbled"))
    with pytest.raises(MeasureError):
        fit.read_parameters(path)


def test_overlap_of_two_pulses_in_both_orders():
    t = np.linspace(0, 10e-9, 1001)
    a = np.where((t > 2e-9) & (t < 2.4e-9), 1.8, 0.0)
    b = np.where((t > 2.1e-9) & (t < 2.6e-9), 1.8, 0.0)
    assert fit.overlap(t, a, b, 0.9, 1e-9, 5e-9) == pytest.approx(300e-12, abs=11e-12)
    assert fit.overlap(t, b, a, 0.9, 1e-9, 5e-9) == pytest.approx(300e-12, abs=11e-12)
    with pytest.raises(MeasureError):
        fit.overlap(t, a, np.zeros_like(t), 0.9, 1e-9, 5e-9)


# ---- pin capacitance ----------------------------------------------------------------------------
def pin_wave(c_pin, dv, ripple=20e-6, leak=0.0, f_ring=800e6):
    """A ring at f_ring whose control pin of c_pin is stepped by dv at 20 ns in 200 ps; the pin
    current carries a ripple at the ring's frequency and a leakage."""
    t = np.arange(0, 40e-9, 2e-12)
    v = np.clip((t - 20e-9) / 200e-12, 0, 1) * dv
    i = c_pin * np.gradient(v, t) + ripple * np.sin(2 * math.pi * f_ring * t + 0.3) + leak
    x = np.sin(2 * math.pi * f_ring * t)
    return t, i, x


@pytest.mark.parametrize("dv", [0.05, -0.1])
def test_pin_capacitance_known_answer_and_sign(dv):
    t, i, x = pin_wave(0.6e-12, dv)
    c = fit.pin_capacitance(t, i, x, (8e-9, 18e-9), (23e-9, 35e-9), dv)
    assert c == pytest.approx(0.6e-12, rel=0.02)
    t, i, x = pin_wave(1.2e-12, dv)
    assert fit.pin_capacitance(t, i, x, (8e-9, 18e-9), (23e-9, 35e-9), dv) == pytest.approx(1.2e-12, rel=0.02)


def test_pin_capacitance_takes_out_leakage():
    t, i, x = pin_wave(0.6e-12, 0.1, leak=2e-6)
    assert fit.pin_capacitance(t, i, x, (8e-9, 18e-9), (23e-9, 35e-9), 0.1) == pytest.approx(0.6e-12, rel=0.03)


def test_pin_capacitance_refuses_bad_input():
    t, i, x = pin_wave(0.6e-12, 0.1)
    with pytest.raises(MeasureError):
        fit.pin_capacitance(t, i, x, (8e-9, 18e-9), (23e-9, 35e-9), 0.0)
    with pytest.raises(MeasureError):
        fit.pin_capacitance(t, i, x, (8e-9, 8.5e-9), (23e-9, 35e-9), 0.1)
    with pytest.raises(MeasureError):
        fit.pin_capacitance(t, i[:-1], x, (8e-9, 18e-9), (23e-9, 35e-9), 0.1)
    bad = i.copy()
    bad[100] = math.nan
    with pytest.raises(MeasureError):
        fit.pin_capacitance(t, bad, x, (8e-9, 18e-9), (23e-9, 35e-9), 0.1)


# ---- supply gain --------------------------------------------------------------------------------
@pytest.mark.parametrize("gain", [700e6, -350e6])
def test_supply_gain_known_answer_and_sign(gain):
    dv = 0.05
    t = np.arange(0, 30e-9, 2e-12)
    f = np.where(t < 15e-9, 800e6, 800e6 + gain * dv)
    x = np.sin(2 * math.pi * np.cumsum(f) * 2e-12)
    assert fit.supply_gain(t, x, (3e-9, 14e-9), (18e-9, 29e-9), dv) == pytest.approx(gain, rel=0.02)


def test_supply_gain_refuses_a_dead_window_or_no_step():
    t = np.arange(0, 30e-9, 2e-12)
    x = np.where(t < 15e-9, np.sin(2 * math.pi * 800e6 * t), 0.3)
    with pytest.raises(MeasureError):
        fit.supply_gain(t, x, (3e-9, 14e-9), (18e-9, 29e-9), 0.05)
    with pytest.raises(MeasureError):
        fit.supply_gain(t, np.sin(2 * math.pi * 800e6 * t), (3e-9, 14e-9), (18e-9, 29e-9), 0.0)


# ---- window drift -------------------------------------------------------------------------------
@pytest.mark.parametrize("rise", [0.02, -0.03])
def test_window_drift_reads_a_frequency_step_and_its_sign(rise):
    dt = 1e-12
    t = np.arange(0, 20e-9, dt)
    f = np.where(t < 10e-9, 800e6, 800e6 * (1 + rise))
    x = np.sin(2 * math.pi * np.cumsum(f) * dt)
    assert fit.window_drift(t, x, 0.0, 20e-9) == pytest.approx(rise, rel=0.1)
    assert abs(fit.window_drift(t, x, 0.0, 9.9e-9)) < 1e-3


def test_window_drift_refuses_a_dead_half():
    t = np.arange(0, 20e-9, 1e-12)
    x = np.where(t < 10e-9, np.sin(2 * math.pi * 800e6 * t), 0.2)
    with pytest.raises(MeasureError):
        fit.window_drift(t, x, 0.0, 20e-9)
