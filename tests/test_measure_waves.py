"""measure.waves: the wrdata reader, edge times and mean supply power."""

from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError, edges, mean_power, read_wrdata

CASES = Path(__file__).parent / "cases" / "wrdata"
NGSPICE = Path(__file__).parent / "cases" / "ngspice45"


# --- reader ---------------------------------------------------------------------------------

def test_reads_the_table_ngspice_45_writes():
    t, v = read_wrdata(NGSPICE / "wrdata_singlescale_names.txt", ["v(clk)", "v(fb)", "i(vsupply)"])
    assert t.size == 247 and t[0] == 0.0 and t[-1] == pytest.approx(20e-9, abs=1e-21)
    assert np.all(np.diff(t) >= 0)
    # the pulse source: 0 V before 1 ns, 1.8 V on its flat top (1.05 .. 5.05 ns)
    assert np.all(v["v(clk)"][t < 1e-9] == 0.0)
    assert np.allclose(v["v(clk)"][(t > 1.1e-9) & (t < 5e-9)], 1.8)
    # 1.8 V across 1 kOhm: the source delivers 1.8 mA, which ngspice writes as negative
    assert np.allclose(v["i(vsupply)"][t > 1e-9], -1.8e-3, rtol=1e-6)


def test_names_match_without_case():
    t, v = read_wrdata(CASES / "good.txt", ["V(REF)", "i(vsupply)"])
    assert list(v) == ["V(REF)", "i(vsupply)"]
    assert np.array_equal(t, [0.0, 1e-9, 2e-9])
    assert np.array_equal(v["V(REF)"], [0.0, 0.9, 1.8])
    assert np.array_equal(v["i(vsupply)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize(
    "name, words",
    [
        ("empty.txt", "empty"),
        ("blank.txt", "empty"),
        ("garbled.txt", "not a number"),
        ("nan.txt", "not a number"),
        ("short_row.txt", "columns"),
        ("backwards.txt", "backwards"),
        ("header_only.txt", "fewer than two"),
        ("repeated_name.txt", "repeats"),
    ],
)
def test_bad_tables_are_refused(name, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(CASES / name, ["v(ref)"])


def test_missing_file_is_refused():
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(CASES / "not_there.txt", ["v(ref)"])


def test_missing_vector_is_refused():
    with pytest.raises(MeasureError, match=r"no vector v\(out\)"):
        read_wrdata(CASES / "good.txt", ["v(ref)", "v(out)"])


def test_table_without_names_is_refused():
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(NGSPICE / "wrdata_singlescale_nonames.txt", ["v(clk)"])


def test_table_without_single_scale_is_refused():
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(NGSPICE / "wrdata_pairs_names.txt", ["v(clk)"])


def test_measure_error_is_a_value_error():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "empty.txt", ["v(ref)"])


# --- edges ----------------------------------------------------------------------------------

def pulse_train(t_rise, t_fall, period, n, edge=50e-12, vdd=1.8):
    """PWL knots of a pulse train: rising edges at t_rise + k period (ramp centred there),
    falling edges at t_fall + k period."""
    knots_t, knots_v = [0.0], [0.0]
    for k in range(n):
        for tc, v0, v1 in ((t_rise, 0.0, vdd), (t_fall, vdd, 0.0)):
            knots_t += [tc + k * period - edge / 2, tc + k * period + edge / 2]
            knots_v += [v0, v1]
    knots_t.append(n * period + t_rise)
    knots_v.append(0.0)
    return np.array(knots_t), np.array(knots_v)


def sample(knots_t, knots_v, step, t_stop):
    t = np.arange(0.0, t_stop, step)
    return t, np.interp(t, knots_t, knots_v)


def test_edges_of_a_ramp_by_interpolation():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.6, 1.8, 1.8])
    assert edges(t, v, 0.9) == pytest.approx([1.25e-9], abs=1e-21)
    assert edges(t, v, 0.9, rising=False).size == 0
    assert edges(t, v[::-1], 0.9, rising=False) == pytest.approx([1.75e-9], abs=1e-21)
    assert edges(t, v[::-1], 0.9, rising=True).size == 0


def test_rising_and_falling_edges_are_not_swapped():
    # 25% duty: rising at 1 ns, falling at 11 ns, period 40 ns; sampled off the knots
    period, n = 40e-9, 6
    kt, kv = pulse_train(1e-9, 11e-9, period, n)
    t, v = sample(kt, kv, 7e-12, n * period)
    up = edges(t, v, 0.9, rising=True)
    down = edges(t, v, 0.9, rising=False)
    assert up == pytest.approx(1e-9 + period * np.arange(n), abs=1e-15)
    assert down == pytest.approx(11e-9 + period * np.arange(n), abs=1e-15)


def test_edges_refuse_bad_waves():
    with pytest.raises(MeasureError):
        edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        edges([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        edges([1.0, 0.0], [0.0, 1.0], 0.5)


# --- power ----------------------------------------------------------------------------------

def trapezoids(f_ref, n, peak, start, width, ramp=0.01):
    """PWL knots of one trapezoid a reference cycle: from start to start + ramp it rises to peak,
    holds until start + width, falls by start + width + ramp (times in cycles). Each encloses
    exactly peak x width x T."""
    period = 1 / f_ref
    kt, ki = [], []
    for k in range(n):
        for x, y in ((start, 0.0), (start + ramp, peak), (start + width, peak),
                     (start + width + ramp, 0.0)):
            kt.append((k + x) * period)
            ki.append(y)
    return np.array(kt), np.array(ki)


def on_knots(*trains, t_stop):
    """Sum of PWL trains on the union of their knots (where trapezoids are exact)."""
    t = np.union1d(np.concatenate([kt for kt, _ in trains] + [[0.0, t_stop]]), [])
    t = t[t <= t_stop]
    return t, sum(np.interp(t, kt, ki, left=0.0, right=0.0) for kt, ki in trains)


def test_known_mean_power_over_whole_cycles():
    f_ref = 25e6
    period = 1 / f_ref
    # ngspice draws delivered current negative: 10 mA for a tenth of each cycle, 1 mA mean, 1.8 mW
    t, i = on_knots(trapezoids(f_ref, 12, -10e-3, 0.0, 0.1), t_stop=12 * period)
    # 0.3T .. 10.7T holds ten whole cycles; taken whole (10.4 cycles, ten pulses) it would read
    # 1.73 mW, 4% low.
    p = mean_power(t, i, 1.8, 0.3 * period, 10.7 * period, f_ref)
    assert p == pytest.approx(1.8e-3, rel=5e-3, abs=0)
    assert p == pytest.approx(1.8e-3, rel=1e-9, abs=0)  # trapezoids on PWL knots are exact
    # at another supply voltage the power scales with it
    p_half = mean_power(t, i, 0.9, 0.3 * period, 10.7 * period, f_ref)
    assert p_half == pytest.approx(0.9e-3, rel=1e-9, abs=0)


def test_power_counts_returned_charge_against_consumption():
    f_ref = 25e6
    period = 1 / f_ref
    # 1 mA drawn, 0.2 mA handed back (2 mA for a tenth of each cycle): 0.8 mA net, 1.44 mW
    t, i = on_knots(
        trapezoids(f_ref, 4, -10e-3, 0.0, 0.1),
        trapezoids(f_ref, 4, 2e-3, 0.5, 0.1),
        t_stop=4 * period,
    )
    assert np.any(i > 0)
    p = mean_power(t, i, 1.8, 0.0, 4 * period, f_ref)
    assert p == pytest.approx(1.44e-3, rel=1e-9, abs=0)


def test_power_refuses_a_source_that_absorbs():
    t = np.linspace(0, 80e-9, 801)
    with pytest.raises(MeasureError, match="wrong sign"):
        mean_power(t, np.full_like(t, 1e-3), 1.8, 0.0, 80e-9, 25e6)


def test_power_refuses_windows_it_cannot_use():
    t = np.linspace(0, 80e-9, 801)
    i = np.full_like(t, -1e-3)
    assert mean_power(t, i, 1.8, 0.0, 80e-9, 25e6) == pytest.approx(1.8e-3, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="no whole"):
        mean_power(t, i, 1.8, 0.0, 30e-9, 25e6)
    with pytest.raises(MeasureError, match="not inside"):
        mean_power(t, i, 1.8, 0.0, 90e-9, 25e6)
    with pytest.raises(MeasureError, match="positive"):
        mean_power(t, i, 1.8, 0.0, 80e-9, 0.0)
