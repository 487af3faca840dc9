"""measure.loop: phase errors, lock figures and the closed-loop command line."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import (
    cycle_mean, lock_figures, main, phase_errors, ripple_spur_dbc, settling_residual, start_error_pct,
    step_settling,
)
from measure.waves import MeasureError, edges

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wrdata"
T_REF = 40e-9
PS = 1e-12


def ref_train(n, t0=1e-9):
    return t0 + T_REF * np.arange(n)


def loop_with(err_ps):
    """Reference edges each T_REF and feedback edges err_ps late (negative: early), with one
    feedback edge more a period before and after, so that every reference edge is paired."""
    err = np.asarray(err_ps, dtype=float) * PS
    ref = ref_train(err.size)
    fb = np.concatenate(([ref[0] - T_REF], ref + err, [ref[-1] + T_REF]))
    return ref, fb


# --- phase errors and lock figures ---------------------------------------------------------

def test_feedback_late_by_150_ps():
    ref = ref_train(30)
    fb = ref + 150 * PS
    t_ref, e, j = phase_errors(ref, fb)
    # the first reference edge lies before any feedback edge and is left out
    assert t_ref.size == 29 and np.array_equal(j, np.arange(1, 30))
    assert e == pytest.approx(np.full(29, 150 * PS), rel=1e-6, abs=0)
    lock, static = lock_figures(ref, fb, last=20)
    assert lock == pytest.approx(150 * PS, rel=1e-6, abs=0)
    assert static == pytest.approx(150 * PS, rel=1e-6, abs=0)


def test_feedback_early_is_negative():
    ref = ref_train(30)
    lock, static = lock_figures(ref, ref - 80 * PS, last=20)
    assert lock == pytest.approx(80 * PS, rel=1e-6, abs=0)
    assert static == pytest.approx(-80 * PS, rel=1e-6, abs=0)


def test_150_ps_then_mixed():
    # 20 cycles 150 ps late, then 20 mixed: the final 20 are the mixed ones
    mixed = [150] * 10 + [-200, 50, 0, 100, -50, 20, -20, 10, 30, 60]
    ref, fb = loop_with([150] * 20 + mixed)
    assert phase_errors(ref, fb)[1].size == 40
    lock, static = lock_figures(ref, fb, last=20)
    assert lock == pytest.approx(200 * PS, rel=1e-6, abs=0)
    assert static == pytest.approx(75 * PS, rel=1e-6, abs=0)  # 1500 ps / 20
    # the last 21 would take one more 150: mean (1500 + 150) / 21
    assert lock_figures(ref, fb, last=21)[1] == pytest.approx(1650 / 21 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "worst, other",
    [(300, -250), (-300, 250)],
    ids=["largest positive", "largest negative"],
)
def test_worst_is_the_largest_magnitude_in_either_order(worst, other):
    base = [10] * 18
    for pair in ([worst, other], [other, worst]):
        ref, fb = loop_with(base[:9] + pair + base[9:])
        lock, static = lock_figures(ref, fb, last=20)
        assert lock == pytest.approx(300 * PS, rel=1e-6, abs=0)
        assert static == pytest.approx((180 + worst + other) / 20 * PS, rel=1e-6, abs=0)


def test_rising_edges_of_unequal_duty_are_paired():
    # a 25%-duty reference and a 75%-duty feedback, rising edges 150 ps apart: a falling edge
    # taken for a rising one would read 10 ns or 30 ns, not 150 ps (the edges come from samples)
    t = np.arange(0.0, 30 * T_REF, 10 * PS)

    def pulses(t_rise, duty):
        phase = ((t - t_rise) % T_REF) / T_REF
        return np.where(phase < duty, 1.8, 0.0)

    ref_v = pulses(1e-9, 0.25)
    fb_v = pulses(1e-9 + 150 * PS, 0.75)
    lock, static = lock_figures(edges(t, ref_v, 0.9), edges(t, fb_v, 0.9), last=20)
    # square edges on a 10 ps grid: each crossing lies within one step of the true one
    assert lock == pytest.approx(150 * PS, abs=10 * PS)
    assert static == pytest.approx(150 * PS, abs=10 * PS)


def test_fewer_than_k_pairs_is_refused():
    ref = ref_train(20)
    with pytest.raises(MeasureError, match="only 19"):
        lock_figures(ref, ref + 150 * PS, last=20)
    with pytest.raises(MeasureError, match="after"):
        lock_figures(ref_train(40), ref_train(40) + 150 * PS, last=20, t_from=25 * T_REF)


def test_a_feedback_at_twice_or_half_the_rate_is_refused():
    ref = ref_train(30)
    fast = np.sort(np.concatenate((ref, ref + T_REF / 2))) + 150 * PS
    with pytest.raises(MeasureError, match="not one a cycle"):
        lock_figures(ref, fast, last=20)
    slow = ref[::2] + 150 * PS
    with pytest.raises(MeasureError, match="not one a cycle"):
        lock_figures(ref, slow, last=20)


def test_phase_errors_refuse_bad_trains():
    with pytest.raises(MeasureError):
        phase_errors(ref_train(5), [])
    with pytest.raises(MeasureError):
        phase_errors([2e-9, 1e-9], ref_train(5))
    with pytest.raises(MeasureError):
        lock_figures(ref_train(30), ref_train(30), last=0)


# --- the command line ----------------------------------------------------------------------

F_OUT = 800e6
BETA = 0.02


def closed_loop_table(path, t_stop=1.0e-6, step=10 * PS):
    """A table in ngspice's single-scale named form: a 25%-duty reference at 25 MHz, the feedback
    150 ps late at 75% duty, an 800 MHz output whose phase carries beta = 0.02 rad at 25 MHz,
    and a supply that delivers 10 mA for a tenth of each reference cycle (1.8 mW at 1.8 V)."""
    t = np.arange(0.0, t_stop, step)

    def pulses(t_rise, duty, edge=50 * PS):
        """Trapezoids, 50 ps ramps centred on t_rise + k T_REF and t_rise + (k + duty) T_REF."""
        knots_t, knots_v = [0.0], [0.0]
        for k in range(int(t_stop / T_REF) + 1):
            for tc, v0, v1 in ((t_rise, 0.0, 1.8), (t_rise + duty * T_REF, 1.8, 0.0)):
                knots_t += [tc + k * T_REF - edge / 2, tc + k * T_REF + edge / 2]
                knots_v += [v0, v1]
        return np.interp(t, knots_t, knots_v)

    ref = pulses(1e-9, 0.25)
    fb = pulses(1e-9 + 150 * PS, 0.75)
    theta = 2 * math.pi * F_OUT * t + BETA * np.sin(2 * math.pi * 25e6 * t)
    out = 0.9 * (1 + np.tanh(4 * np.sin(theta)))
    x = (t % T_REF) / T_REF
    isup = -10e-3 * np.clip(np.minimum(x / 0.01, (0.11 - x) / 0.01), 0, 1)
    with open(path, "w") as f:
        f.write("".join(f" {n:<15}" for n in ("time", "v(ref)", "v(fb)", "v(out)", "i(vsupply)"))
                + "\n")
        for row in zip(t, ref, fb, out, isup):
            f.write("".join(f"{x: .8e} " for x in row) + "\n")
    return path


ARGS = ["--ref", "v(ref)", "--fb", "v(fb)", "--out", "v(out)", "--isup", "i(vsupply)",
        "--vdd", "1.8", "--vlevel", "0.9", "--fref", "25e6", "--last", "20",
        "--settle-from", "0.2e-6"]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return closed_loop_table(tmp_path_factory.mktemp("loop") / "loop.txt")


def figures_of(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "lock_error_ps", "static_phase_error_ps", "ref_spur_dbc", "power_mw"]
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def test_command_line_on_a_known_loop(table, capsys):
    assert main([str(table)] + ARGS) == 0
    got = figures_of(capsys.readouterr().out)
    assert got["lock_error_ps"] == pytest.approx(150, abs=0.01)
    assert got["static_phase_error_ps"] == pytest.approx(150, abs=0.01)
    assert got["ref_spur_dbc"] == pytest.approx(20 * math.log10(BETA / 2), abs=0.2)
    assert got["power_mw"] == pytest.approx(1.8, rel=5e-3)


def test_command_line_as_a_module(table):
    run = subprocess.run(
        [sys.executable, "-m", "measure.loop", str(table)] + ARGS,
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert figures_of(run.stdout)["lock_error_ps"] == pytest.approx(150, abs=0.01)


@pytest.mark.parametrize(
    "name, words",
    [("not_there.txt", "no such file"), ("empty.txt", "empty"), ("header_only.txt", "no vector")],
)
def test_command_line_refuses_bad_files(name, words, capsys):
    assert main([str(CASES / name)] + ARGS) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "error" in err and words in err


def test_command_line_refuses_a_garbled_line(table, tmp_path, capsys):
    lines = table.read_text().splitlines(keepends=True)
    fields = lines[50000].split()
    fields[2] = fields[2].replace("e", "x", 1)
    lines[50000] = " ".join(fields) + "\n"
    bad = tmp_path / "garbled.txt"
    bad.write_text("".join(lines))
    assert main([str(bad)] + ARGS) != 0
    out, err = capsys.readouterr()
    assert out == "" and ":50001: not a number" in err


def test_command_line_refuses_a_missing_vector(table, capsys):
    args = list(ARGS)
    args[args.index("v(out)")] = "v(clkout)"
    assert main([str(table)] + args) != 0
    out, err = capsys.readouterr()
    assert out == "" and "no vector v(clkout)" in err


def test_command_line_refuses_too_late_a_settling_time(table, capsys):
    args = list(ARGS)
    args[-1] = "0.5e-6"  # leaves 12 reference cycles, 20 needed
    assert main([str(table)] + args) != 0
    out, err = capsys.readouterr()
    assert out == "" and "20 needed" in err


def test_command_line_refuses_a_missing_option():
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "good.txt")] + ARGS[:-2])
    assert stop.value.code != 0


# --- the transistor run's start, held means and ripple spur --------------------------------

def test_start_error_known_answers():
    assert start_error_pct(-380 * PS, -400 * PS) == pytest.approx(5.0, abs=1e-9)
    assert start_error_pct(-400 * PS, -400 * PS) == pytest.approx(0.0, abs=1e-9)
    # twice the step, and the step with its sign swapped
    assert start_error_pct(-800 * PS, -400 * PS) == pytest.approx(100.0, abs=1e-9)
    assert start_error_pct(400 * PS, -400 * PS) == pytest.approx(200.0, abs=1e-9)


def test_start_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        start_error_pct(-380 * PS, 0.0)
    with pytest.raises(MeasureError):
        start_error_pct(float("nan"), -400 * PS)


F_RING = 800e6


def ring_clock(t_stop, t0=0.13e-9):
    return t0 + np.arange(int(t_stop * F_RING) - 1) / F_RING


def test_cycle_mean_removes_the_ring_ripple():
    t = np.arange(0.0, 40e-9, 1e-12)
    v = 0.75 + 0.02 * np.sin(2 * np.pi * F_RING * (t - 0.13e-9)) ** 2 - 0.01
    clock = ring_clock(40e-9)
    # 0.02 sin^2 averages to 0.01 over whole periods; a window of 7.3 periods would not
    assert cycle_mean(t, v, clock, 3.3e-9, 12.4e-9) == pytest.approx(0.75, abs=1e-7)


def test_cycle_mean_reads_a_level_change():
    t = np.arange(0.0, 40e-9, 1e-12)
    v = np.where(t < 20e-9, 0.70, 0.72)
    clock = ring_clock(40e-9)
    assert cycle_mean(t, v, clock, 1e-9, 15e-9) == pytest.approx(0.70, abs=1e-9)
    assert cycle_mean(t, v, clock, 25e-9, 39e-9) == pytest.approx(0.72, abs=1e-9)


def test_cycle_mean_refuses_bad_input():
    t = np.arange(0.0, 40e-9, 1e-12)
    v = np.full_like(t, 0.7)
    clock = ring_clock(40e-9)
    with pytest.raises(MeasureError, match="no whole clock period"):
        cycle_mean(t, v, clock, 10e-9, 10.5e-9)
    with pytest.raises(MeasureError):
        cycle_mean(t, v[:-1], clock, 1e-9, 15e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        cycle_mean(t, bad, clock, 1e-9, 15e-9)
    with pytest.raises(MeasureError):
        cycle_mean(t, v, clock[::-1], 1e-9, 15e-9)


F_REF = 25e6
KVCO = 1.25e9
T_CYCLE = 1 / F_REF
RING = 1 / F_RING


def centres(n):
    return (np.arange(n) + 1.5) * T_CYCLE


def ripple_table(ac, ar, seed=None, cycles=10):
    """vctrl and vreg over `cycles` reference cycles: a settling ramp, ring ripple at 800 MHz and
    tones of ac and ar volts (cosine from t = 0) at 25 MHz; random steps when seeded. With one
    amplitude a cycle, vctrl's tone is a sine, so that it changes at a zero crossing."""
    if seed is None:
        t = np.arange(0.0, cycles * T_CYCLE + 1e-12, 2e-12)
    else:
        steps = np.random.default_rng(seed).uniform(0.5e-12, 20e-12, int(cycles * T_CYCLE / 8e-12))
        t = np.concatenate(([0.0], np.cumsum(steps)))
    x = 2 * np.pi * F_REF * t
    amp = np.asarray(ac, dtype=float)
    if amp.ndim:
        tone = amp[np.minimum((t * F_REF).astype(int), amp.size - 1)] * np.sin(x)
    else:
        tone = amp * np.cos(x)
    vctrl = 0.75 - 3e-3 * t / t[-1] + tone + 5e-3 * np.sin(2 * np.pi * F_RING * t)
    vreg = 1.45 + 1e-3 * t / t[-1] + ar * np.cos(x) + 20e-3 * np.sin(2 * np.pi * F_RING * t + 1)
    return t, vctrl, vreg


def dbc(beta):
    return 20 * math.log10(beta / 2)


def test_ripple_spur_known_answer():
    # 1 mV at 1.25 GHz/V: beta = 1.25 MHz / 25 MHz = 0.05 rad, -32.04 dBc
    t, vc, vr = ripple_table(1e-3, 0.0)
    spur, _, a_c, a_r = ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(8), RING)
    assert spur == pytest.approx(dbc(0.05), abs=0.02)
    assert abs(a_c) == pytest.approx(1e-3, rel=0.005) and abs(a_r) < 1e-5
    # twice the ripple reads 6 dB higher
    t, vc, vr = ripple_table(2e-3, 0.0)
    assert ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(8), RING)[0] == pytest.approx(
        dbc(0.1), abs=0.02)


def test_ripple_spur_rail_and_its_sign():
    # rail alone: 1 mV at 1 GHz/V gives beta 0.04
    t, vc, vr = ripple_table(0.0, 1e-3)
    assert ripple_spur_dbc(t, vc, vr, KVCO, 1e9, F_REF, centres(8), RING)[0] == pytest.approx(
        dbc(0.04), abs=0.02)
    # in phase the two add (beta 0.075), in opposition they cancel down to beta 0.025
    t, vc, vr = ripple_table(1e-3, 0.5e-3)
    assert ripple_spur_dbc(t, vc, vr, KVCO, KVCO, F_REF, centres(8), RING)[0] == pytest.approx(
        dbc(0.075), abs=0.02)
    t, vc, vr = ripple_table(1e-3, -0.5e-3)
    assert ripple_spur_dbc(t, vc, vr, KVCO, KVCO, F_REF, centres(8), RING)[0] == pytest.approx(
        dbc(0.025), abs=0.02)


def test_ripple_spur_of_a_staircase():
    # vctrl steps 0.5 mV at each cycle's centre and holds: the repeated staircase is a sawtooth
    # whose fundamental is 0.5 mV / pi, beta = Kvco 0.5 mV / (pi f_ref) = 0.00796 rad
    t = np.arange(0.0, 11 * T_CYCLE, 2e-12)
    vc = 0.75 + 0.5e-3 * np.floor(t * F_REF + 0.5)
    vr = np.full_like(t, 1.45)
    spur = ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(9)[1:], RING)[0]
    assert spur == pytest.approx(dbc(KVCO * 0.5e-3 / (math.pi * F_REF)), abs=0.05)


@pytest.mark.parametrize("amps, worst", [([0.2e-3, 0.5e-3, 1e-3], 2), ([1e-3, 0.5e-3, 0.2e-3], 0)])
def test_ripple_spur_takes_the_worst_cycle_in_either_order(amps, worst):
    t, vc, vr = ripple_table([0.0] + amps + amps[-1:], 0.0, cycles=5)
    spur, k, _, _ = ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(3), RING)
    assert k == worst
    # the change of amplitude at the window's ends moves the read by a few tenths of a dB
    assert spur == pytest.approx(dbc(0.05), abs=0.3)


def test_ripple_spur_of_a_ripple_that_turns_over():
    # +1 mV for four cycles, then -1 mV: one fit over all eight would read almost nothing
    t, vc, vr = ripple_table([0.0] + [1e-3] * 4 + [-1e-3] * 5, 0.0, cycles=10)
    assert ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(8), RING)[0] == pytest.approx(
        dbc(0.05), abs=0.02)


def test_ripple_spur_on_uneven_steps():
    t, vc, vr = ripple_table(1e-3, 0.0, seed=7)
    spur = ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(8), RING)[0]
    assert spur == pytest.approx(dbc(0.05), abs=0.05)


def test_ripple_spur_refuses_bad_input():
    t, vc, vr = ripple_table(1e-3, 0.0)
    with pytest.raises(MeasureError, match="span"):
        ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(11), RING)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, vc, vr[:-1], KVCO, 900e6, F_REF, centres(8), RING)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, vc, vr, -KVCO, 900e6, F_REF, centres(8), RING)
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, vc, vr, KVCO, 900e6, F_REF, centres(8)[::-1], RING)
    with pytest.raises(MeasureError, match="16 samples"):
        ripple_spur_dbc(t[::2000], vc[::2000], vr[::2000], KVCO, 900e6, F_REF, centres(8), RING)
    bad = vc.copy()
    bad[5000] = np.inf
    with pytest.raises(MeasureError):
        ripple_spur_dbc(t, bad, vr, KVCO, 900e6, F_REF, centres(8), RING)
    # a settling ramp alone carries no ripple
    ramp = 0.75 - 3e-3 * t / t[-1]
    with pytest.raises(MeasureError, match="beta = 0"):
        ripple_spur_dbc(t, ramp, np.full_like(t, 1.45), KVCO, 900e6, F_REF, centres(8), RING)


def settling_edges(f0, df, tau, t_step, t_stop, dt=1e-13):
    """Rising edges of a clock at f0 that steps by df at t_step and settles with tau."""
    t = np.arange(0.0, t_stop, dt)
    f = f0 + df * (1 - np.exp(-np.clip(t - t_step, 0, None) / tau))
    phase = np.cumsum(f) * dt
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, t)


@pytest.mark.parametrize("df", [60e6, -60e6])
def test_step_settling_known_answer_both_signs(df):
    e = settling_edges(700e6, df, 8e-9, 10e-9, 60e-9)
    f_inf, amp, tau = step_settling(e, 10e-9, 11.5e-9, 60e-9)
    assert tau == pytest.approx(8e-9, rel=0.02)
    assert f_inf == pytest.approx(700e6 + df, rel=1e-4)
    assert amp == pytest.approx(-df, rel=0.03)


def test_step_settling_tells_fast_from_slow():
    fast = step_settling(settling_edges(800e6, 40e6, 3e-9, 10e-9, 50e-9), 10e-9, 11.5e-9, 50e-9)[2]
    slow = step_settling(settling_edges(800e6, 40e6, 6e-9, 10e-9, 50e-9), 10e-9, 11.5e-9, 50e-9)[2]
    assert fast == pytest.approx(3e-9, rel=0.03) and slow == pytest.approx(6e-9, rel=0.03)


def test_step_settling_refuses_bad_input():
    e = settling_edges(700e6, 60e6, 8e-9, 10e-9, 60e-9)
    with pytest.raises(MeasureError, match="edges"):
        step_settling(e, 10e-9, 55e-9, 60e-9)
    with pytest.raises(MeasureError, match="window"):
        step_settling(e, 20e-9, 11.5e-9, 60e-9)
    with pytest.raises(MeasureError):
        step_settling(e[::-1], 10e-9, 11.5e-9, 60e-9)
    flat = settling_edges(700e6, 0.0, 8e-9, 10e-9, 60e-9)
    with pytest.raises(MeasureError):
        step_settling(flat, 10e-9, 11.5e-9, 60e-9)


def test_settling_residual_known_answer():
    # tau 8 ns, read 32 .. 44 ns after the step: (8 / 12) (exp(-4) - exp(-5.5)) = 0.95 %
    left = settling_residual(-60e6, 8e-9, 0.0, 32e-9, 44e-9)
    assert left == pytest.approx(8 / 12 * (math.exp(-4) - math.exp(-5.5)), rel=1e-9)
    assert settling_residual(60e6, 4e-9, 0.0, 32e-9, 44e-9) < left / 10
    with pytest.raises(MeasureError):
        settling_residual(0.0, 8e-9, 0.0, 32e-9, 44e-9)
    with pytest.raises(MeasureError):
        settling_residual(1e6, -8e-9, 0.0, 32e-9, 44e-9)
    with pytest.raises(MeasureError):
        settling_residual(1e6, 8e-9, 40e-9, 32e-9, 44e-9)
