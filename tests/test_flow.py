"""The flow bench's report reading (flow/run.py): routing DRC and the timing of one corner."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def text(name):
    return (CASES / name).read_text()


# ---- DRC

def test_drc_clean_known_answer():
    assert run.drc_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_drc_counts_each_marker():
    assert run.drc_report_violations(text("drc_three.rpt")) == 3


def test_drc_takes_the_last_iteration_in_both_orders():
    assert run.route_violations(text("route_falling.log")) == 3
    assert run.route_violations(text("route_rising.log")) == 12
    assert run.drc_violations(text("route_falling.log"), text("drc_three.rpt")) == 3


def test_drc_log_and_report_must_agree():
    with pytest.raises(run.ReportError, match="the log counts 0"):
        run.drc_violations(text("route_clean.log"), text("drc_three.rpt"))


@pytest.mark.parametrize("log", ["route_no_count.log", "route_unrouted.log", "timing_slow.log"])
def test_drc_log_without_a_final_count_fails(log):
    with pytest.raises(run.ReportError):
        run.route_violations(text(log))


def test_drc_garbled_report_fails():
    with pytest.raises(run.ReportError, match="unread line"):
        run.drc_report_violations(text("drc_garbled.rpt"))


# ---- timing

def test_timing_known_answer():
    assert run.timing_slacks(text("timing_slow.log"), "slow") == (
        pytest.approx(0.3512), pytest.approx(0.1234))


def test_timing_worst_in_the_other_groups_and_negative():
    # the known answer's worst setup is in div8 and hold in div8; here hold's is in the first group
    assert run.timing_slacks(text("timing_fast_violated.log"), "fast") == (
        pytest.approx(-0.4200), pytest.approx(0.0500))


@pytest.mark.parametrize("case, message", [
    ("timing_wrong_corner.log", "corner"),
    ("timing_no_worst.log", "sections"),
    ("timing_garbled.log", "unread line"),
    ("timing_sign.log", "marked MET"),
    ("timing_check_setup.log", "check_setup"),
    ("timing_unannotated.log", "unannotated"),
    ("timing_worst_disagrees.log", "against the groups"),
    ("timing_no_hold.log", "no setup or no hold"),
    ("timing_worst_inf.log", "unread line"),
    ("route_clean.log", "sections"),
])
def test_timing_bad_log_fails(case, message):
    with pytest.raises(run.ReportError, match=message):
        run.timing_slacks(text(case), "slow")


def test_timing_empty_log_fails():
    with pytest.raises(run.ReportError):
        run.timing_slacks("", "slow")


# ---- the run folder

def run_folder(tmp_path, drop=None):
    base = Path("sky130hd") / "pll_logic" / "base"
    files = {
        tmp_path / "logs" / base / "5_2_route.log": "route_clean.log",
        tmp_path / "reports" / base / "5_route_drc.rpt": "drc_clean.rpt",
        tmp_path / "timing_slow.log": "timing_slow.log",
        tmp_path / "timing_fast.log": "timing_fast_violated.log",
    }
    for target, case in files.items():
        if case != drop:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, target)
    return tmp_path


def test_figures_known_answer(tmp_path):
    assert run.read_figures(run_folder(tmp_path)) == {
        "drc_violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.3512),
        "hold_slack_slow_ns": pytest.approx(0.1234),
        "setup_slack_fast_ns": pytest.approx(-0.4200),
        "hold_slack_fast_ns": pytest.approx(0.0500),
    }


@pytest.mark.parametrize("drop", ["route_clean.log", "drc_clean.rpt", "timing_slow.log"])
def test_figures_missing_report_fails(tmp_path, drop):
    with pytest.raises(run.ReportError, match="missing"):
        run.read_figures(run_folder(tmp_path, drop))
