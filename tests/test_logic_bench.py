"""The logic bench's parsing (bench/logic.py): case outputs, the reset test, runs that can't start."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_case_known_answer():
    r = logic.parse_case(text("case_good.log"), "relock_16_32")
    assert r.checks == 3
    assert r.failed == ["relock_16_32/relock_12us"]
    assert r.figures == {"relock_us": pytest.approx(7.32), "n32_f_mhz": pytest.approx(800.2)}


def test_case_timeout_is_a_failed_check():
    r = logic.parse_case(text("case_timeout.log"), "cal_fail")
    assert r.checks == 2
    assert r.failed == ["cal_fail/timeout"]


@pytest.mark.parametrize("name", ["case_count_mismatch.log", "case_bad_status.log",
                                  "case_no_end.log", "case_other_case.log", "case_sim_error.log"])
def test_case_garbled_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text(name), "lock_n32")


def test_case_missing_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "lock_n32")


def test_case_wrong_name_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(text("case_good.log"), "lock_n32")


def test_reset_known_answer():
    assert logic.parse_reset(text("reset_good.log")) == 2


@pytest.mark.parametrize("name", ["reset_no_end.log", "reset_mismatch.log"])
def test_reset_garbled_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text(name))


def test_reset_missing_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("")


def test_missing_parameter_file_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), "--corners", str(tmp_path),
                           "--case", "lock_n32"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_compile_error_exits_nonzero(tmp_path):
    good = (ROOT / "model" / "corner_tt.svh").read_text()
    (tmp_path / "corner_tt.svh").write_text(good.replace("`define LPF_R_KOHM", "`define LPF_R_KOHMX"))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), "--corners", str(tmp_path),
                           "--case", "lock_n32"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def bench(*args, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), *args], cwd=ROOT,
                          capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})


def test_params_runs_every_case_on_that_file(tmp_path):
    params = tmp_path / "any_name.svh"
    params.write_text((ROOT / "model" / "corner_ss.svh").read_text())
    done = bench("--params", str(params), "--case", "lock_n16", "--case", "bypass_both", tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "case lock_n16: " in done.stdout and "case bypass_both: " in done.stdout
    assert done.stdout.count(", model params") == 2
    assert "cases = 2" in done.stdout
    assert sorted(p.name for p in (tmp_path / "run").glob("logic_tb_*.vvp")) == ["logic_tb_params.vvp"]


def test_params_broken_file_exits_nonzero(tmp_path):
    params = tmp_path / "corner_tt.svh"
    params.write_text((ROOT / "model" / "corner_tt.svh").read_text()
                      .replace("`define LPF_R_KOHM", "`define LPF_R_KOHMX"))
    done = bench("--params", str(params), "--case", "lock_n16", tmp_path=tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_params_missing_file_exits_nonzero(tmp_path):
    done = bench("--params", str(tmp_path / "none.svh"), "--case", "lock_n16", tmp_path=tmp_path)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_params_with_corners_is_refused(tmp_path):
    done = bench("--params", str(ROOT / "model" / "corner_tt.svh"), "--corners", str(ROOT / "model"),
                 "--case", "lock_n16", tmp_path=tmp_path)
    assert done.returncode == 2
    assert "failures =" not in done.stdout
