# ------------------------------------------------------------------------------------------------
# test_lpf_budget.py: bench/lpf_budget.py on known filters and loops
# ------------------------------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import pytest

from measure.waves import MeasureError
from model import budget

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import lpf_budget as lb  # noqa: E402

KNOWN = ROOT / "tests/cases/model/lpf_known.spice"
SCRIPT = ROOT / "bench/lpf_budget.py"
TAU = 3e-9


def case(n=32, temp=27.0, kvco=400e6, icp=12e-6, r=43.7e3, c1=39e-12, c2=2e-12, c2_ring=0.3e-12, vc=0.725):
    loop = budget.Loop(icp=icp, r=r, c1=c1, c2=c2 + c2_ring, kvco=kvco, n=n, tau_ctrl=TAU)
    return dict(n=n, temp=temp, vc=vc, band=5, kvco=kvco, icp=icp, r=r, c1=c1, c2=c2 + c2_ring, c2_ring=c2_ring,
                bw=budget.sampled_bandwidth(loop), peaking=budget.sampled_peaking_db(loop), where="window")


def write(tmp_path, cases, **extra):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps(dict({"tau_ctrl_s": TAU, "cases": cases, "open_cases": 0, "missing": []}, **extra)))
    return path


def test_known_filter_is_read_back(tmp_path):
    r, c1, c2 = lb.filter_at(KNOWN, 27.0, tmp_path)
    assert r == pytest.approx(10e3, rel=1e-3)
    assert c1 == pytest.approx(100e-12, rel=1e-3)
    assert c2 == pytest.approx(5e-12, rel=1e-3)


def test_each_case_takes_its_own_temperature_and_the_ring_load(tmp_path):
    cold, hot = case(temp=-40.0), case(temp=125.0, kvco=250e6)
    filters = {-40.0: (40e3, 39e-12, 2e-12), 125.0: (48e3, 39e-12, 2e-12)}
    got = lb.judge([cold, hot], TAU, filters)
    for c, g in zip((cold, hot), got):
        r, c1, c2 = filters[c["temp"]]
        loop = budget.Loop(icp=c["icp"], r=r, c1=c1, c2=c2 + c["c2_ring"], kvco=c["kvco"], n=c["n"], tau_ctrl=TAU)
        assert g["peaking"] == pytest.approx(budget.sampled_peaking_db(loop), abs=1e-9)
        assert g["bw"] == pytest.approx(budget.sampled_bandwidth(loop), rel=1e-9)
    with pytest.raises(MeasureError):
        lb.judge([cold], TAU, {125.0: filters[125.0]})


def test_a_quarter_of_c1_lifts_the_peaking():
    c = case()
    own = lb.judge([c], TAU, {27.0: (c["r"], c["c1"], c["c2"] - c["c2_ring"])})[0]
    small = lb.judge([c], TAU, {27.0: (c["r"], c["c1"] / 4.4, c["c2"] - c["c2_ring"])})[0]
    assert own["peaking"] < 2.0 < small["peaking"]


def test_verdict_names_each_row_and_the_worst_in_both_orders():
    limits = {"bandwidth_low": ("min", 0.6), "bandwidth_high": ("max", 2.5), "peaking": ("max", 2.0)}
    a, b = dict(bw=0.5e6, peaking=1.0), dict(bw=3.0e6, peaking=2.5)
    for order in ([a, b], [b, a]):
        failed = lb.verdict(budget.worst_cases(order), limits)
        assert [f.split()[0] for f in failed] == ["bandwidth_low", "bandwidth_high", "peaking"]
    assert lb.verdict(budget.worst_cases([dict(bw=1e6, peaking=1.5)]), limits) == []


def test_self_check_catches_a_figure_that_is_not_the_files(tmp_path):
    good = case()
    lb.self_check([good], TAU)
    with pytest.raises(MeasureError):
        lb.self_check([dict(good, peaking=good["peaking"] + 0.5)], TAU)


@pytest.mark.parametrize("text", [None, "{not json", '{"cases": []}', '{"tau_ctrl_s": 1e-9, "cases": [{"n": 16}]}'])
def test_missing_or_garbled_cases_fail(tmp_path, text):
    path = tmp_path / "cases.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        lb.read_cases(path)


def test_a_run_with_open_cases_fails(tmp_path):
    with pytest.raises(MeasureError):
        lb.read_cases(write(tmp_path, [case()], open_cases=1))


def test_limits_are_the_locked_rows(tmp_path):
    limits = lb.read_limits(lb.LIMITS)
    assert set(limits) == {"bandwidth_low", "bandwidth_high", "peaking"}
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "peaking"\nmax = 2\n')
    with pytest.raises(MeasureError):
        lb.read_limits(bad)


def test_a_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(MeasureError):
        lb.subcircuit(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text("**.subckt cp a b\n**.ends\n.end\n")
    with pytest.raises(MeasureError):
        lb.subcircuit(other)


def run(tmp_path, cases):
    return subprocess.run([sys.executable, str(SCRIPT), "--cases", str(write(tmp_path, cases)), "--netlist",
                           str(KNOWN), "--work", str(tmp_path / "work")], capture_output=True, text=True)


def test_whole_script_passes_a_good_loop_and_fails_a_slow_one(tmp_path):
    # the known filter (10 kOhm, 100 pF, 5 pF): a loop that it holds (1.31 MHz, 1.24 dB), then one
    # whose pump is 30 times weaker (0.11 MHz)
    good = [case(r=10e3, c1=100e-12, c2=5e-12, c2_ring=0.0, kvco=300e6, icp=60e-6)]
    done = run(tmp_path, good)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "lpf_budget: met" in done.stdout
    weak = [case(r=10e3, c1=100e-12, c2=5e-12, c2_ring=0.0, kvco=300e6, icp=2e-6)]
    done = run(tmp_path, weak)
    assert done.returncode == 1
    assert "lpf_budget failed: bandwidth_low" in done.stdout
