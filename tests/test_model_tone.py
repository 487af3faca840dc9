# ------------------------------------------------------------------------------------------------
# test_model_tone.py: the tone run's plan, edge file and tone fit
# ------------------------------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.tie import tie
from measure.waves import MeasureError
from model import budget

F0 = 800e6
T_PEAK = 10e-6


def train(tones, span=20e-6):
    """800 MHz edges moved by TIE tones ((f, peak s, phase rad) about T_PEAK)."""
    t = np.arange(int(span * F0)) / F0
    err = sum(a * np.cos(2 * math.pi * f * (t - T_PEAK) + p) for f, a, p in tones)
    return t + err


def test_plan_turns_each_tone_so_that_its_tie_peaks_at_the_peak_time():
    # a TIE phasor of angle 0.7 rad: vdd turned by -0.7; the rail by -0.7 + arg H
    rows = budget.tone_plan([(1e6, 5e-12 * np.exp(0.7j))], 0.01, lambda f: 0.1 * np.exp(-0.4j))
    f, a, p, ar, pr = rows[0]
    assert (f, a) == (1e6, 0.01)
    assert p == pytest.approx(-0.7)
    assert ar == pytest.approx(0.001)
    assert pr == pytest.approx(-1.1)


def test_fit_reads_amplitude_and_phase_of_each_tone():
    tones = [(100e3, 20e-12, 0.0), (1e6, 8e-12, 0.3), (10e6, 3e-12, -1.2)]
    t = train(tones)
    got = budget.tone_fit(t, tie(t, F0), [f for f, _, _ in tones], T_PEAK)
    for (f, a, p), (amp, theta) in zip(tones, got):
        assert amp == pytest.approx(a, rel=1e-3)
        assert theta == pytest.approx(p, abs=1e-3)


def test_fit_tells_a_doubled_or_inverted_tone_apart():
    one = train([(1e6, 5e-12, 0.0)])
    two = train([(1e6, 10e-12, 0.0)])
    inverted = train([(1e6, -5e-12, 0.0)])
    a1, p1 = budget.tone_fit(one, tie(one, F0), [1e6], T_PEAK)[0]
    a2, _ = budget.tone_fit(two, tie(two, F0), [1e6], T_PEAK)[0]
    _, pi = budget.tone_fit(inverted, tie(inverted, F0), [1e6], T_PEAK)[0]
    assert a2 == pytest.approx(2 * a1, rel=1e-3)
    assert abs(p1) < 1e-3 and abs(abs(pi) - math.pi) < 1e-3


def test_fit_in_either_order_of_tones():
    tones = [(100e3, 20e-12, 0.5), (10e6, 3e-12, -0.2)]
    t = train(tones)
    e = tie(t, F0)
    ab = budget.tone_fit(t, e, [100e3, 10e6], T_PEAK)
    ba = budget.tone_fit(t, e, [10e6, 100e3], T_PEAK)
    assert ab[0] == pytest.approx(ba[1]) and ab[1] == pytest.approx(ba[0])
    assert ab[0][0] == pytest.approx(20e-12, rel=1e-3) and ab[1][0] == pytest.approx(3e-12, rel=1e-3)


def test_aligned_tones_give_the_sum_of_their_peaks_to_peak():
    tones = [(100e3, 20e-12, 0.0), (1e6, 8e-12, 0.0), (10e6, 3e-12, 0.0)]
    t = train(tones)
    e = tie(t, F0)
    assert np.max(e) - np.min(e) == pytest.approx(2 * 31e-12, rel=0.02)


def test_fit_refuses_a_short_or_garbled_record():
    t = train([(1e6, 5e-12, 0.0)], span=5e-6)
    e = tie(t, F0)
    with pytest.raises(MeasureError):
        budget.tone_fit(t, e, [100e3], T_PEAK)        # under a period of 100 kHz
    with pytest.raises(MeasureError):
        budget.tone_fit(t, e[:-1], [1e6], T_PEAK)
    with pytest.raises(MeasureError):
        budget.tone_fit(t, np.where(np.arange(e.size) == 5, np.nan, e), [1e6], T_PEAK)
    with pytest.raises(MeasureError):
        budget.tone_fit(t, e, [], T_PEAK)


def test_edge_file_is_read_in_ns(tmp_path):
    f = tmp_path / "edges.txt"
    f.write_text("40000.000000\n40001.250000\n40002.500125\n")
    assert budget.read_edges(f) == pytest.approx([40e-6, 40.00125e-6, 40.002500125e-6], rel=1e-12)


@pytest.mark.parametrize("text", ["", "1.0\n2.0\n", "1.0\nx\n3.0\n", "1.0\n3.0\n2.0\n", "1.0\n2.0\nnan\n"])
def test_edge_file_refuses_a_short_garbled_or_unordered_file(tmp_path, text):
    f = tmp_path / "edges.txt"
    f.write_text(text)
    with pytest.raises(MeasureError):
        budget.read_edges(f)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        budget.read_edges(tmp_path / "none.txt")


# ---- the tone bench on the model: a tone that moves only the output path's delay
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def tone_tb(tmp_path_factory):
    work = tmp_path_factory.mktemp("tone_tb")
    image = work / "tone.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    svh = ROOT / "tests" / "cases" / "model" / "corner_tone.svh"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "model"),
                           "-I", str(ROOT / "bench"), f'-DPLL_CORNER="{svh}"', "-DTONE_KVDD_MHZ_V=1e-6",
                           "-s", "model_tone_tb", *map(str, sources), str(ROOT / "bench" / "model_tone_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    def run(tones, out_kvdd, out_krail):
        (work / "edges.txt").unlink(missing_ok=True)
        (work / "tones.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in tones))
        out = subprocess.run(["vvp", "-n", str(image), f"+tones={work / 'tones.txt'}",
                              f"+edges={work / 'edges.txt'}", "+bypass=0", "+t_peak_ns=32500",
                              "+t_from_ns=30000", "+t_to_ns=35000", "+out_ps=500",
                              f"+out_kvdd_ps_v={out_kvdd}", f"+out_krail_ps_v={out_krail}", "+fb_krail_ps_v=0"],
                             capture_output=True, text=True).stdout
        return out, work / "edges.txt"

    return run


def test_tone_bench_moves_the_output_by_its_vdd_and_rail_gains(tone_tb):
    # 10 mV on vdd x -400 ps/V and 2 mV on the rail, 0.5 rad later, x 1000 ps/V:
    # TIE = -4 ps cos(x) + 2 ps cos(x + 0.5), |.| = 2.441 ps at 156.9 degrees
    out, edges = tone_tb([(1e6, 0.01, 0.0, 0.002, 0.5)], -400, 1000)
    assert "TONE locked=1" in out and "tones=1 edges=4000" in out
    t = budget.read_edges(edges)
    assert t.size == 4000
    amp, theta = budget.tone_fit(t, tie(t, F0), [1e6], 32.5e-6)[0]
    want = -4e-12 + 2e-12 * np.exp(0.5j)
    assert amp == pytest.approx(abs(want), rel=0.03)
    assert math.degrees(theta) == pytest.approx(math.degrees(np.angle(want)), abs=3)


def test_tone_bench_refuses_a_garbled_tone_file(tone_tb):
    out, edges = tone_tb([(1e6, 0.01, 0.0)], -400, 1000)
    assert "ERROR" in out and "TONE" not in out
    with pytest.raises(MeasureError):
        budget.read_edges(edges)


# ---- the logic cases on a fitted file (bench/model.py)
def bench():
    sys.path.insert(0, str(ROOT / "bench"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    return mb


def test_logic_cases_count_and_name_each_failed_check(tmp_path, capsys):
    # the drifting slow file: 800 MHz out of reach at N = 32, so the lock, relock and bypass
    # cases at 32 fail; lock_n16 and lock_n24 pass
    svh = ROOT / "tests" / "cases" / "logic" / "corner_ss_drift.svh"
    times = {}
    failures = bench().run_logic_cases(tmp_path, svh, times)
    err = capsys.readouterr().err
    named = [line for line in err.splitlines() if line.startswith("model: logic case failed: ")]
    assert failures == len(named) > 0
    assert all(name.split(": ")[-1].split("/")[0] in ("lock_n32", "relock_16_32", "bypass_both")
               for name in named)
    assert "logic_cases" in times


def test_logic_cases_without_a_parameter_file_do_not_count(tmp_path, capsys):
    assert bench().run_logic_cases(tmp_path, tmp_path / "none.svh", {}) is None
    assert "did not run" in capsys.readouterr().err
