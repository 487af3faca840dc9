# ------------------------------------------------------------------------------------------------
# logic.py: logic bench around the model, and the reset test
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["pll_sync", "pll_rstsync", "pll_regs", "pll_window", "pll_count", "pll_watchdog",
       "pll_search", "pll_lockdet", "pll_track", "pll_seq", "pll_ctrl", "fbdiv"]
MODEL = ["pfd_rn", "cp_rn", "lpf_rn", "ring_rn", "reserve_rn", "div_rn", "vwin_rn", "reg_rn",
         "pll_analog", "pll_model"]

# case: (model corner, limit of simulated time in us)
CASES = {
    "lock_n16":      ("tt", 200.0),
    "lock_n24":      ("tt", 200.0),
    "lock_n32":      ("tt", 200.0),
    "lock_ss_n32":   ("ss", 200.0),
    "relock_16_32":  ("tt", 200.0),
    "ss_write":      ("tt", 200.0),
    "drift_step":    ("ss_drift", 1000.0),   # locks near vhi at N = 32
    "drift_limit":   ("ss_drift", 200.0),    # a fast ramp on to the end of the fine bank
    "cal_fail":      ("ss_drift", 400.0),    # at -40 C band 7 can't reach 800 MHz inside the rail
    "ref_loss":      ("tt", 200.0),
    "bypass_both":   ("tt", 200.0),
    "bypass_ff_n16": ("ff", 200.0),    # band 0 above 400 MHz: the end band kept
    "div8_edge":     ("tt", 200.0),    # zero-delay RTL can't fail it: the frozen count's
                                       # cover is the flow's max-delay (flow/pll_logic.sdc)
    "ref_burst_n16": ("tt", 900.0),    # bursts of 1-7 edges
    "ref_burst_n32": ("tt", 900.0),
    "write_pairs":   ("tt", 600.0),    # writes on consecutive cycles
}

CHECK = re.compile(r"^CHECK (\S+) (\S+) (PASS|FAIL)(?: (.*))?$")
FIGURE = re.compile(r"^FIGURE (\S+) (\S+) = (\S+)$")
END = re.compile(r"^CASE (\S+) END checks=(\d+) fails=(\d+)$")
TIMEOUT = re.compile(r"^CASE (\S+) TIMEOUT\b")


class BenchError(Exception):
    """A compile or run that failed, or output that can't be read."""


@dataclass
class CaseResult:
    name: str
    checks: int = 0
    failed: list[str] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)


def parse_case(text: str, case: str) -> CaseResult:
    """Read one case's output. Its own checks and figures, its END line agreeing with them; a
    time-out is one failed check; anything else that names the case, or a run-time error, is an error."""
    result = CaseResult(case)
    fails = 0
    ended = False
    for line in text.splitlines():
        line = line.rstrip()
        if "VVP ERROR" in line or line.startswith(("ERROR", "FATAL", "%")) or "error:" in line.lower():
            raise BenchError(f"{case}: simulator error: {line}")
        if m := CHECK.match(line):
            if m[1] != case:
                raise BenchError(f"{case}: check of another case: {line}")
            if ended:
                raise BenchError(f"{case}: check after END: {line}")
            result.checks += 1
            if m[3] == "FAIL":
                fails += 1
                result.failed.append(f"{case}/{m[2]}")
        elif m := FIGURE.match(line):
            if m[1] != case:
                raise BenchError(f"{case}: figure of another case: {line}")
            try:
                result.figures[m[2]] = float(m[3])
            except ValueError:
                raise BenchError(f"{case}: figure is not a number: {line}") from None
        elif m := END.match(line):
            if m[1] != case or ended:
                raise BenchError(f"{case}: unexpected end line: {line}")
            if int(m[2]) != result.checks or int(m[3]) != fails:
                raise BenchError(f"{case}: end line says {m[2]} checks, {m[3]} failed; read "
                                 f"{result.checks}, {fails}")
            ended = True
        elif m := TIMEOUT.match(line):
            if m[1] != case:
                raise BenchError(f"{case}: time-out line of another case: {line}")
            result.checks += 1
            result.failed.append(f"{case}/timeout")
            return result
        elif line.startswith(("CHECK", "FIGURE", "CASE")):
            raise BenchError(f"{case}: unreadable line: {line}")
    if not ended:
        raise BenchError(f"{case}: no end line (the run stopped early)")
    if result.checks == 0:
        raise BenchError(f"{case}: no checks")
    return result


def parse_reset(text: str) -> int:
    """reset_unknowns from the reset test, which must have ended and tested something."""
    unknowns = tested = None
    listed = 0
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if "VVP ERROR" in line or line.startswith(("ERROR", "FATAL", "%")):
            raise BenchError(f"reset test: simulator error: {line}")
        if m := re.fullmatch(r"reset_unknowns = (\d+)", line):
            unknowns = int(m[1])
        elif m := re.fullmatch(r"reset_tested = (\d+)", line):
            tested = int(m[1])
        elif line.startswith("UNKNOWN "):
            listed += 1
        elif line == "RESET END":
            ended = True
        elif line.startswith(("reset_", "RESET")):
            raise BenchError(f"reset test: unreadable line: {line}")
    if not ended or unknowns is None or tested is None:
        raise BenchError("reset test: incomplete output")
    if tested == 0 or listed != unknowns:
        raise BenchError(f"reset test: {tested} bits tested, {listed} listed against {unknowns}")
    return unknowns


def run(cmd: list[str], cwd: Path, log: Path) -> str:
    done = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} ... exit {done.returncode}, see {log}")
    return done.stdout


# typed-in parameter files, not a fit of one of the design's corners
STRESS = {"ss_drift": ROOT / "tests" / "cases" / "logic" / "corner_ss_drift.svh"}


def compile_corner(corner: str, corner_dir: Path, work: Path, params: Path | None = None) -> Path:
    svh = (params or STRESS.get(corner) or corner_dir / f"corner_{corner}.svh").resolve()
    if not svh.is_file():
        raise BenchError(f"no parameter file {svh}")
    out = work / f"logic_tb_{corner}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), "-I", str(ROOT / "model"), "-I", str(ROOT / "bench"),
           f'-DPLL_CORNER="{svh}"', "-s", "logic_tb"]
    cmd += [str(ROOT / "rtl" / f"{m}.sv") for m in RTL]
    cmd += [str(ROOT / "model" / f"{m}.sv") for m in MODEL]
    cmd += [str(ROOT / "bench" / "logic_tb.sv")]
    run(cmd, work, work / f"compile_{corner}.log")
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description="logic bench: pll_ctrl around the real-number model")
    where = ap.add_mutually_exclusive_group()
    where.add_argument("--corners", default=str(ROOT / "tests" / "cases" / "logic"),
                    help="folder of corner_tt.svh, corner_ss.svh, corner_ff.svh (default tests/cases/logic/)")
    where.add_argument("--params", type=Path,
                    help="run every selected case on this one parameter file instead of its corner's")
    ap.add_argument("--jobs", type=int, default=2, help="simulations side by side (at most 2)")
    ap.add_argument("--case", action="append", help="run only this case (repeatable)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 3 when a check fails or an output is unknown after reset")
    args = ap.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    cases = args.case or list(CASES)
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        raise BenchError(f"unknown cases: {', '.join(unknown)}")
    start = time.monotonic()

    if args.params:
        image = compile_corner("params", Path(args.corners), work, args.params)
        images = {CASES[k][0]: image for k in cases}
        label = {k: "params" for k in cases}
    else:
        images = {c: compile_corner(c, Path(args.corners), work)
                  for c in sorted({CASES[k][0] for k in cases})}
        label = {k: CASES[k][0] for k in cases}
    reset_img = work / "logic_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(reset_img), "-s", "logic_reset_tb"]
        + [str(ROOT / "rtl" / f"{m}.sv") for m in RTL if m != "fbdiv"]
        + [str(ROOT / "bench" / "logic_reset_tb.sv")], work, work / "compile_reset.log")

    def one(case: str) -> CaseResult:
        corner, limit = CASES[case]
        text = run(["vvp", "-n", str(images[corner]), f"+case={case}", f"+limit_us={limit}"],
                   work, work / f"case_{case}.log")
        return parse_case(text, case)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = list(pool.map(one, cases))
    unknowns = parse_reset(run(["vvp", "-n", str(reset_img)], work, work / "reset.log"))

    failures = sum(len(r.failed) for r in results)
    for r in results:
        print(f"case {r.name}: {r.checks} checks, {len(r.failed)} failed, model {label[r.name]}")
    for r in results:
        for name in r.failed:
            print(f"failed check: {name}")
    with (work / "figures.csv").open("w") as f:
        f.write("case,figure,value\n")
        for r in results:
            for k, v in r.figures.items():
                f.write(f"{r.name},{k},{v:.6g}\n")
    print(f"wall time {time.monotonic() - start:.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    return 3 if args.strict and (failures or unknowns) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        sys.exit(1)
