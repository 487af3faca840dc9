# ------------------------------------------------------------------------------------------------
# model.py: block characterisation, model fit and loop budget
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.tie import tie  # noqa: E402
from measure.waves import MeasureError, edges, read_wrdata  # noqa: E402
from model import budget, fit  # noqa: E402
import runner  # noqa: E402
from runner import env  # noqa: E402

# ---- bench constants
F_REF = 25e6
RATIOS = (16, 24, 32)
VRING = 1.45                  # the ring decks' rail: the regulator's nominal
T_LO, T_HI = -40.0, 125.0
V_GRID = [0.50, 0.55, 0.625, 0.725, 0.825, 0.90, 0.95]  # the window (vwin) and points inside
KVCO_HALF = 0.125             # Kvco: slope over the grid points this near vmid
KVCO_END_HALF = 0.05          # and this near the window's ends
V_ENDS = (0.50, 0.95)         # loop cases at the window's ends and at vmid
C_WIRE_VCTRL = 20e-15         # vctrl's wire load, as in the level
DRIFT_MAX = 0.01              # a control window whose frequency still moves more is not settled
V_SEARCH = 0.725              # the schedules' search point; the fit moves to vwin's vmid
LOW_BAND = 2                  # fine and rail steps in this band and band 7
DV = 0.05                     # vdd and rail steps
TR = 100e-12                  # code edges
SETTLE_FIRST, SETTLE_MIN = 30e-9, 2e-9   # the ring's bias from the start; the least settling
SETTLE_TOL = 0.002            # a window opens once each period is this near the settled frequency
CAL_BAND, CAL_DV = 4, 0.1     # settling: vctrl V_SEARCH -> V_SEARCH - CAL_DV, then one band down
CAL_WIN, CAL_TAIL = 50e-9, 8e-9
TAU_DV = 0.05                 # vctrl step at the 800 MHz lock point for tau_ctrl
READ = [20e-9, 14e-9, 10e-9, 8e-9, 8e-9, 6e-9, 6e-9, 6e-9]   # by band: three periods or more
KICKS, KICK_PERIODS, KICK_Q, KICK_W = 32, 4, 3e-15, 40e-12
GOLDEN = (math.sqrt(5) - 1) / 2      # kick phases spread evenly whatever the period
BIAS_POINTS = 16
TONE_MV = 10.0
TONES = (100e3, 1e6, 10e6)
TONE_FROM, TONE_SPAN = 40e-6, 20e-6   # the model's spine end read over two periods of 100 kHz
TONE_SETTLE = 10e-6                   # locked this long before the read
TONE_ALIGN_LOSS = 0.01                # a second run when the peaks' misalignment costs more of p-p
LOGIC_CASES = ("lock_n16", "lock_n24", "lock_n32", "relock_16_32", "bypass_both")
RJ_BAND = (10e3, 12.5e6)


# ---- decks --------------------------------------------------------------------------------------
def compose(deck: str, params: dict[str, float], work: Path, temp: float | None = None,
            name: str | None = None, subs: dict[str, str] | None = None) -> Path:
    """One runnable deck: corner header, cells, the spine, the temperature, parameters, bench;
    subs renames the files that the bench reads and writes."""
    body = (ROOT / "bench" / deck).read_text()
    for old, new in (subs or {}).items():
        if old not in body:
            raise MeasureError(f"{deck} has no {old!r} to rename")
        body = body.replace(old, new)
    body = body.splitlines()
    lines = [f"* {deck} at corner {env('SIGNOFF_CORNER')}",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'spice/spine.spice'}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.10g}" for k, v in params.items()))
    lines += body[1:]
    path = work / (name or deck)
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice(deck: Path, work: Path, times: dict) -> str:
    """Run one deck in work, its wall time into times; returns its log."""
    text, times[deck.stem] = runner.ngspice(deck, work)
    return text


def pwl(values: list[float], starts: list[float], edge: float = TR) -> str:
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(starts[k], values[k - 1]), (starts[k] + edge, values[k])]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# ---- ring ---------------------------------------------------------------------------------------
def ring_schedule(full: bool, bypass: float) -> list[dict]:
    """Windows of a temperature's first ring run: every band at 0.625, V_SEARCH and 0.825 V (full)
    or at V_SEARCH alone; with full, fine 0 and 7 in LOW_BAND and band 7; the rail step in
    LOW_BAND and band 7; with full, bands 7 and 0 with the rail at vdd (rail step `bypass`)."""
    points = []
    for b in range(8):
        vs = [0.625, V_SEARCH, 0.825] if full else [V_SEARCH]
        points += [dict(band=b, fine=3, vc=v, rail=0.0) for v in (vs if b % 2 == 0 else vs[::-1])]
    if full:
        points += [dict(band=b, fine=n, vc=V_SEARCH, rail=0.0) for b in (7, LOW_BAND) for n in (0, 7)]
    points += [dict(band=b, fine=3, vc=V_SEARCH, rail=DV) for b in (LOW_BAND, 7)]
    if full:
        points += [dict(band=b, fine=3, vc=V_SEARCH, rail=bypass) for b in (7, 0)]
    return points


def grid_schedule(bands: list[int], skip: set[float]) -> list[dict]:
    """The lock bands' control points not yet read (skip): the window's upper part band by band
    from the highest band down, then the lower part back up; each step is one grid step but the
    one across the skipped middle, and each band changes at one vctrl."""
    high = [v for v in V_GRID if v >= V_SEARCH and v not in skip]
    low = [v for v in V_GRID if v < V_SEARCH and v not in skip]
    points, down = [], sorted(bands, reverse=True)
    for k, b in enumerate(down):
        vs = high[::-1] if (len(down) - 1 - k) % 2 == 0 else high
        points += [dict(band=b, fine=3, vc=v, rail=0.0) for v in vs]
    for k, b in enumerate(sorted(bands)):
        points += [dict(band=b, fine=3, vc=v, rail=0.0) for v in (low[::-1] if k % 2 == 0 else low)]
    return points


class Settling:
    """How long each window waits after its step: `code` after a step of one band, of fine legs or
    of the rail, longer by tau_code ln(k) after a step of k bands; `ctrl` after a vctrl step of
    `dv`, longer by tau ln(step / dv) after a larger one (first-order lags); from calibrate()."""

    def __init__(self, code: float, ctrl: float, tau: float, dv: float = CAL_DV, tau_code: float = 0.0):
        self.code, self.ctrl, self.tau, self.dv, self.tau_code = code, ctrl, tau, dv, tau_code

    def after(self, prev: dict | None, p: dict) -> float:
        if prev is None:
            return SETTLE_FIRST
        wait = SETTLE_MIN
        if any(p[n] != prev[n] for n in ("band", "fine", "rail")):
            bands = max(1, abs(p["band"] - prev["band"]))
            wait = max(wait, self.code + self.tau_code * math.log(bands))
        step = abs(p["vc"] - prev["vc"])
        if step > 1e-9:
            wait = max(wait, self.ctrl + self.tau * math.log(max(1.0, step / self.dv)))
        return wait


def run_ring(work: Path, vdd: float, temp: float, points: list[dict], tag: str,
             times: dict, settling: Settling | None) -> list[dict]:
    """Frequency and rail current of each window; each control step inside a band also gives the
    capacitance of the ring's vctrl pin over that step (key "cap" of the later point). A point's
    "window" fixes its length (its read is then its last READ); keys "start" and "stop" hold
    each window's bounds."""
    starts, reads, t = [], [], 0.0
    for k, p in enumerate(points):
        read = READ[p["band"]]
        if "window" in p:
            settle = p["window"] - read
        else:
            settle = settling.after(points[k - 1] if k else None, p) if settling else SETTLE_FIRST
        starts.append(t)
        reads.append((t + settle, t + settle + read))
        p["start"], p["stop"] = t, t + settle + read
        t += settle + read
    codes = ["* ring schedule of the model bench", f".param tstop={t:.6g}"]
    for bit in range(3):
        codes.append(f"vb{bit} band{bit} 0 " + pwl([vdd * ((p['band'] >> bit) & 1) for p in points], starts))
    for leg in range(1, 8):
        codes.append(f"vf{leg} fine{leg} 0 " + pwl([vdd * (p['fine'] >= leg) for p in points], starts))
    codes.append("vvc vctrl 0 " + pwl([p["vc"] for p in points], starts, 2 * TR))
    codes.append("vr vrail 0 " + pwl([VRING + p["rail"] for p in points], starts, 2 * TR))
    (work / f"model_ring_codes_{tag}.spice").write_text("\n".join(codes) + "\n")
    ngspice(compose("model_ring.spice", {}, work, temp, f"model_ring_{tag}.spice",
                    {"model_ring_codes.spice": f"model_ring_codes_{tag}.spice",
                     "wrdata ring.txt": f"wrdata ring_{tag}.txt"}), work, times)
    tt, w = read_wrdata(work / f"ring_{tag}.txt", ["v(op3)", "v(on3)", "i(vr)", "i(vpin)"])
    x = w["v(op3)"] - w["v(on3)"]
    for p, (a, b) in zip(points, reads):
        p["f"] = fit.window_frequency(tt, x, a, b)
        try:
            p["drift"] = fit.window_drift(tt, x, a, b) if p["f"] else None
        except MeasureError:
            p["drift"] = None
        inside = (tt >= a) & (tt <= b)
        p["i"] = float(-np.trapezoid(w["i(vr)"][inside], tt[inside]) / (tt[inside][-1] - tt[inside][0]))
    for k in range(1, len(points)):
        p, q = points[k - 1], points[k]
        same = all(p[n] == q[n] for n in ("band", "fine", "rail"))
        if same and p["vc"] != q["vc"] and p["f"] and q["f"]:
            q["cap"] = fit.pin_capacitance(tt, w["i(vpin)"], x, reads[k - 1], reads[k], q["vc"] - p["vc"])
            q["vc_from"] = p["vc"]
    return points


def calibrate(work: Path, vdd: float, temp: float, times: dict) -> tuple[Settling, list[dict]]:
    """The ring's settling at the corner's temperature: CAL_BAND at V_SEARCH, vctrl down by CAL_DV,
    then one band down, each held CAL_WIN. `ctrl` and `code` are the times after which every
    period stays within SETTLE_TOL of the settled frequency, tau the vctrl step's mean delay and
    tau_code the band step's lag.
    The three windows are read as ring points too."""
    points = [dict(band=CAL_BAND, fine=3, vc=V_SEARCH, rail=0.0),
              dict(band=CAL_BAND, fine=3, vc=V_SEARCH - CAL_DV, rail=0.0, window=CAL_WIN),
              dict(band=CAL_BAND - 1, fine=3, vc=V_SEARCH - CAL_DV, rail=0.0, window=CAL_WIN)]
    run_ring(work, vdd, temp, points, "cal", times, None)
    t, w = read_wrdata(work / "ring_cal.txt", ["v(op3)", "v(on3)"])
    x = w["v(op3)"] - w["v(on3)"]
    ctrl, code = (fit.settling_time(t, x, p["start"], p["stop"], CAL_TAIL, SETTLE_TOL) for p in points[1:])
    tau = fit.control_lag(t, x, points[1]["start"], points[1]["stop"], READ[CAL_BAND], CAL_TAIL)[0]
    # a band step moves fast and then creeps: its lag is taken as the exponential that reaches
    # SETTLE_TOL of the step's frequency in the measured time
    _, f0, f1 = fit.control_lag(t, x, points[2]["start"], points[2]["stop"], CAL_TAIL, CAL_TAIL)
    tau_code = code / math.log(max(abs(f1 - f0) / f1 / SETTLE_TOL, math.e))
    print(f"model_ring_settle_ctrl_ns = {ctrl * 1e9:.2f}")
    print(f"model_ring_settle_code_ns = {code * 1e9:.2f}")
    print(f"model_ring_settle_tau_ns = {tau * 1e9:.2f}")
    print(f"model_ring_settle_tau_code_ns = {tau_code * 1e9:.2f}")
    return Settling(max(code, SETTLE_MIN), max(ctrl, SETTLE_MIN), max(tau, 0.0), CAL_DV,
                    max(tau_code, 0.0)), points


def ring_cap(points, band, vc) -> float:
    """The vctrl pin's capacitance in a band at vc: the mean over the measured steps that reach vc,
    else over the band's steps whose span holds it, else over those that end nearest to it."""
    steps = [p for p in points if "cap" in p and p["band"] == band and p["fine"] == 3 and p["rail"] == 0.0]
    if not steps:
        raise MeasureError(f"no vctrl step measured in band {band}")
    at = [p["cap"] for p in steps if abs(p["vc"] - vc) < 1e-9 or abs(p["vc_from"] - vc) < 1e-9]
    if not at:
        at = [p["cap"] for p in steps if min(p["vc"], p["vc_from"]) <= vc <= max(p["vc"], p["vc_from"])]
    if not at:
        gap = min(min(abs(p["vc"] - vc), abs(p["vc_from"] - vc)) for p in steps)
        at = [p["cap"] for p in steps if min(abs(p["vc"] - vc), abs(p["vc_from"] - vc)) <= gap + 1e-9]
    return float(np.mean(at))


def fine_step_of(points) -> float:
    """Mean fine step (%) of LOW_BAND and band 7 at the search point."""
    steps = []
    for b in (LOW_BAND, 7):
        f0, f7, f3 = (ring_value(points, b, fine=n) for n in (0, 7, 3))
        if None in (f0, f7, f3):
            raise MeasureError(f"band {b} does not run at fine 0, 3 and 7")
        steps.append((f7 - f0) / (7 * f3) * 100)
    return float(np.mean(steps))


def ring_value(points, band, fine=3, vc=V_SEARCH, rail=0.0, key="f"):
    for p in points:
        if (p["band"], p["fine"], p["rail"]) == (band, fine, rail) and abs(p["vc"] - vc) < 1e-9:
            return p[key]
    raise MeasureError(f"no ring window at band {band}, fine {fine}, {vc} V, rail +{rail} V")


def kvdd_of(points, band) -> float:
    f0, f1 = ring_value(points, band), ring_value(points, band, rail=DV)
    if f0 is None or f1 is None:
        raise MeasureError(f"band {band} does not run at the rail step")
    return (f1 - f0) / DV


def kvdd_bypass(points, band, vdd) -> float:
    """Secant supply gain of a band from the rail VRING to vdd (bypass)."""
    f0, f1 = ring_value(points, band), ring_value(points, band, rail=vdd - VRING)
    if f0 is None or f1 is None:
        raise MeasureError(f"band {band} does not run with the rail at vdd")
    return (f1 - f0) / (vdd - VRING)


def kvdd_bands(points) -> list[float]:
    """Supply gain of each band, on the line through the rail steps of LOW_BAND and band 7."""
    lo, hi = kvdd_of(points, LOW_BAND), kvdd_of(points, 7)
    return [lo + (hi - lo) * (b - LOW_BAND) / (7 - LOW_BAND) for b in range(8)]


def band_curve(points, band, vreg, kvdd) -> tuple[list[float], list[float]]:
    """Frequency against vctrl at fine 3 over the grid points read so far, moved from the deck's
    rail to vreg along Kvdd."""
    vs, fs = [], []
    read = {round(p["vc"], 9) for p in points if (p["band"], p["fine"], p["rail"]) == (band, 3, 0.0)}
    for v in V_GRID:
        f = ring_value(points, band, vc=v) if round(v, 9) in read else None
        if f is not None:
            vs.append(v)
            fs.append(f + kvdd * (vreg - VRING))
    return vs, fs


# ---- real-number model ----------------------------------------------------------------------------
RAMP = re.compile(r"^RAMP n=(\d+) locked=([01]) unlocks=(\d+) slips=(\d+) period_err_pct=(\S+)$")
RELOCK = re.compile(r"^RELOCK first_us=(\S+) relock_us=(\S+)$")
RESERVE = re.compile(r"^model: (tracking_reserve_pct|drift_pct) = (\S+)$")


def iverilog(top: str, svh: Path, work: Path, times: dict) -> Path:
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    image = work / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "model"), "-I", str(ROOT / "bench"),
              f'-DPLL_CORNER="{svh}"', "-s", top, *map(str, sources), str(ROOT / "bench" / f"{top}.sv")],
             work, f"{top}_compile", times)
    return image


def run_tool(cmd: list[str], work: Path, name: str, times: dict) -> str:
    start = time.monotonic()
    done = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    times[name] = time.monotonic() - start
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise MeasureError(f"{name} failed (exit {done.returncode}): {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout


def run_logic(work: Path, svh: Path, times: dict, unreachable: list[int]) -> dict[str, float]:
    """ramp_unlocks, ramp_period_err_pct and relock_us from the model; reserve and drift.

    The model's ring is linear in vctrl, while the measured curve flattens towards the window's
    ends: a ratio whose target the measured ring cannot reach inside the window at this corner's
    temperature (`unreachable`) counts as never locked in the ramp, which passes through that
    temperature, and relock_us is not printed when 800 MHz is one of them."""
    if not (ROOT / "rtl" / "pll_ctrl.sv").exists() or not (ROOT / "model" / "pll_model.sv").exists():
        print("model: ramp_unlocks, ramp_period_err_pct and relock_us are not printed: the logic "
              "or the real-number model is not there", file=sys.stderr)
        return {}
    figures = {}
    ramp = iverilog("model_ramp_tb", svh, work, times)
    unlocks, errors = 0, []
    for ratio in range(3):
        out = run_tool(["vvp", "-n", str(ramp), f"+ratio={ratio}"], work, f"model_ramp_{ratio}", times)
        found = [RAMP.match(line.strip()) for line in out.splitlines()]
        found = [m for m in found if m]
        if len(found) != 1:
            raise MeasureError(f"model_ramp_tb at ratio {ratio} printed no RAMP line")
        n, locked, drops, slips, err = found[0].groups()
        print(f"model_ramp_n{n}_locked = {locked}")
        print(f"model_ramp_n{n}_unlocks = {drops}")
        print(f"model_ramp_n{n}_slips = {slips}")
        unlocks += int(drops) + int(slips) + (1 - int(locked))
        if locked == "1":
            print(f"model_ramp_n{n}_period_err_pct = {float(err):.4f}")
            errors.append(float(err))
        for line in out.splitlines():
            hit = RESERVE.match(line.strip())
            if hit and ratio == 0:
                print(f"model_reserve_{hit[1].replace('tracking_reserve', 'tracking')} = {float(hit[2]):.3f}")
    print(f"model_ratios_without_lock_point = {len(unreachable)}")
    figures["ramp_unlocks"] = unlocks + len(unreachable)
    if errors:
        figures["ramp_period_err_pct"] = max(errors)
    relock = iverilog("model_relock_tb", svh, work, times)
    out = run_tool(["vvp", "-n", str(relock)], work, "model_relock", times)
    found = [m for m in (RELOCK.match(line.strip()) for line in out.splitlines()) if m]
    if len(found) != 1:
        raise MeasureError("model_relock_tb printed no RELOCK line")
    first, again = float(found[0][1]), float(found[0][2])
    print(f"model_first_lock_us = {first:.3f}")
    print(f"model_relock_model_us = {again:.3f}")
    if 32 in unreachable:
        print("model: relock_us is not printed: the measured ring has no 800 MHz lock point inside "
              "the window at this corner's temperature", file=sys.stderr)
    elif again > 0:
        figures["relock_us"] = again
    else:
        print("model: relock_us is not printed: the model did not relock within 60 us", file=sys.stderr)
    return figures


TONE = re.compile(r"^TONE locked=([01]) lock_us=(\S+) drops=(\d+) fine_moves=(\d+) band=(\d+) "
                  r"tones=(\d+) edges=(\d+)$")


def run_tones(work: Path, svh: Path, times: dict, kvdd: float, plans: dict[str, list], delays: dict[str, float]
              ) -> dict[str, float]:
    """The model locked at N = 32 with the tones on vdd, regulated and in bypass: TIE (s) of the
    spine end's edges over the read, by measure.tie; a second run turns the tones by their
    measured TIE phases when their peaks' misalignment costs more than TONE_ALIGN_LOSS of p-p."""
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    t_peak = TONE_FROM + TONE_SPAN / 2
    got = {}
    for mode, plan in plans.items():
        # bypass: the band line, the secant from the regulated rail to vdd; the lock point's gain
        # taken across that 0.4 V step moved the ff search to band 0, which never locked
        image = work / f"model_tone_tb_{mode}.vvp"
        gain = kvdd / 1e6 if mode == "reg" else 0.0
        run_tool(["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "model"), "-I", str(ROOT / "bench"),
                  f'-DPLL_CORNER="{svh}"', f"-DTONE_KVDD_MHZ_V={gain:.6g}", "-s", "model_tone_tb",
                  *map(str, sources), str(ROOT / "bench" / "model_tone_tb.sv")], work,
                 f"model_tone_compile_{mode}", times)
        for attempt in (1, 2):
            tones, edge_file = work / f"tones_{mode}.txt", work / f"tone_edges_{mode}.txt"
            tones.write_text("".join(" ".join(f"{x:.9g}" for x in row) + "\n" for row in plan))
            out = run_tool(["vvp", "-n", str(image), f"+tones={tones}", f"+edges={edge_file}",
                            f"+bypass={int(mode == 'byp')}", f"+t_peak_ns={t_peak * 1e9:.3f}",
                            f"+t_from_ns={TONE_FROM * 1e9:.3f}", f"+t_to_ns={(TONE_FROM + TONE_SPAN) * 1e9:.3f}",
                            *(f"+{k}={v:.6g}" for k, v in delays.items())], work, f"model_tone_{mode}_{attempt}", times)
            found = [m for m in (TONE.match(line.strip()) for line in out.splitlines()) if m]
            if len(found) != 1:
                raise MeasureError(f"model_tone_tb ({mode}) printed no TONE line")
            locked, lock_us, drops, moves, band, n_tones, n_edges = found[0].groups()
            if int(n_tones) != len(plan):
                raise MeasureError(f"model_tone_tb ({mode}) read {n_tones} tones of {len(plan)}")
            first = float(lock_us) * 1e-6
            if not 0 < first <= TONE_FROM - TONE_SETTLE:
                print(f"model: tones ({mode}): the model did not lock at N = 32 {TONE_SETTLE * 1e6:g} us "
                      f"before the read (first lock {lock_us} us)", file=sys.stderr)
                break
            try:
                t = budget.read_edges(edge_file)
                if abs(t.size - TONE_SPAN * 800e6) > 2 or t.size != int(n_edges):
                    raise MeasureError(f"{edge_file.name}: {t.size} edges over {TONE_SPAN * 1e6:g} us at 800 MHz")
                err = tie(t, 800e6)
            except MeasureError as exc:
                print(f"model: tones ({mode}): the spine end's TIE is not read: {exc}", file=sys.stderr)
                break
            pp = float(np.max(err) - np.min(err))
            fits = budget.tone_fit(t, err, [row[0] for row in plan], t_peak)
            off = [math.remainder(theta, 2 * math.pi) for _, theta in fits]
            # what the peaks' misalignment takes from the sum of the tones' peaks to peak
            loss = sum(2 * amp * (1 - math.cos(x)) for (amp, _), x in zip(fits, off))
            if attempt == 1 and loss > TONE_ALIGN_LOSS * pp:
                plan = [(f, a, p - x, ar, pr - x) for (f, a, p, ar, pr), x in zip(plan, off)]
                continue
            print(f"model_tone_{mode}_lock_us = {float(lock_us):.3f}")
            print(f"model_tone_{mode}_band = {band}")
            print(f"model_tone_{mode}_lock_drops = {drops}")
            print(f"model_tone_{mode}_fine_moves = {moves}")
            if locked != "1" or int(drops):
                print(f"model: tones ({mode}): the lock flag fell {drops} times in the read and is "
                      f"{locked} at its end", file=sys.stderr)
            for (f, *_), (amp, _), x in zip(plan, fits, off):
                print(f"model_tone_{mode}_{f / 1e6:g}mhz_run_pp_ps = {2 * amp * 1e12:.3f}")
                print(f"model_tone_{mode}_{f / 1e6:g}mhz_run_peak_deg = {math.degrees(x):.2f}")
            print(f"model_tone_{mode}_align_loss_ps = {loss * 1e12:.4f}")
            print(f"model_tone_{mode}_runs = {attempt}")
            got[mode] = pp
            break
    return got


def run_logic_cases(work: Path, svh: Path, times: dict) -> int | None:
    """The corner-dependent logic cases on this run's parameter file: the number of failed checks,
    each named on stderr; None when the logic bench could not run."""
    sub = work / "logic_cases"
    sub.mkdir(exist_ok=True)
    cmd = [sys.executable, str(ROOT / "bench" / "logic.py"), "--params", str(svh)]
    for case in LOGIC_CASES:
        cmd += ["--case", case]
    start = time.monotonic()
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(sub)})
    times["logic_cases"] = time.monotonic() - start
    (sub / "logic.log").write_text(done.stdout + done.stderr)
    count = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
    cases = re.findall(r"^case (\S+): (\d+) checks, (\d+) failed", done.stdout, re.M)
    failed = re.findall(r"^failed check: (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(count) != 1 or sorted(c[0] for c in cases) != sorted(LOGIC_CASES) \
            or int(count[0]) != len(failed) or int(count[0]) != sum(int(c[2]) for c in cases):
        print(f"model: the logic cases did not run (exit {done.returncode}): "
              f"{(done.stderr or done.stdout).strip()[-300:]}", file=sys.stderr)
        return None
    for name in failed:
        print(f"model: logic case failed: {name}", file=sys.stderr)
    return int(count[0])


# ---- main ---------------------------------------------------------------------------------------
def main() -> None:
    work = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    tc = float(env("SIGNOFF_TEMP"))
    times: dict[str, float] = {}
    wall0 = time.monotonic()

    # how long the ring's windows wait, then the ring at the corner's temperature and at the ends
    settling, cal = calibrate(work, vdd, tc, times)
    def code(p):
        return p["band"], p["fine"], round(p["vc"], 9), p["rail"]

    read = {code(p) for p in cal}
    first = [p for p in ring_schedule(True, vdd - VRING) if code(p) not in read]
    ends = [(temp, tag) for temp, tag in ((T_LO, "lo"), (T_HI, "hi")) if temp != tc]
    # a second worker beside this thread: two ngspice runs at most at once
    side = ThreadPoolExecutor(max_workers=1)
    at_ends = side.submit(lambda: {temp: run_ring(work, vdd, temp, ring_schedule(False, vdd - VRING), tag, times,
                                                  settling) for temp, tag in ends})
    ring = {tc: cal + run_ring(work, vdd, tc, first, "tc", times, settling)}
    ring.update(at_ends.result())
    temps = (T_LO, tc, T_HI)

    def load(points):
        """The ring's current near 800 MHz at the search point, and its slope against the rail."""
        at = [(abs(ring_value(points, b) - 800e6), b) for b in range(8) if ring_value(points, b)]
        if not at:
            raise MeasureError("no band runs at the search point")
        b = min(at)[1]
        step = 7 if b > (7 + LOW_BAND) / 2 else LOW_BAND
        i0, i1 = ring_value(points, b, key="i"), ring_value(points, step, rail=DV, key="i")
        i0r = ring_value(points, step, key="i")
        if not i1 > i0r:
            raise MeasureError("the ring draws no more current from a higher rail")
        return i0, DV / (i1 - i0r)

    loads = [load(ring[temp]) for temp in temps]

    # regulator and window comparator
    ldo_params = {"tlo": T_LO, "tmid": tc, "thi": T_HI, "tc": tc, "vring": VRING}
    for key, (i_load, r_load) in zip(("lo", "mid", "hi"), loads):
        ldo_params[f"iring_{key}"] = i_load
        ldo_params[f"rring_{key}"] = r_load
    ldo_params["iring_c"], ldo_params["rring_c"] = loads[1]
    log = ngspice(compose("model_ldo.spice", ldo_params, work), work, times)
    vreg_t = {}
    for k, temp in enumerate(temps):
        t_read, v_read = fit.echo_values(log, f"ldo_t{k}", 2)
        vreg_t[temp] = v_read
    vreg = fit.echo_values(log, "ldo_vreg3", 1)[0]
    vmid = fit.echo_values(log, "ldo_vmid", 1)[0]
    taps = [fit.echo_values(log, f"ldo_vreg{k}", 1)[0] for k in range(3)]
    v_byp, v_sup = fit.echo_values(log, "ldo_byp", 2)
    tv, wv = read_wrdata(work / "vwin_ramp.txt", ["v(vctrl)", "v(vhi)", "v(vlo)"])
    up, down = (1e-6, 51.5e-6), (51.5e-6, 102e-6)
    vhi_rise = fit.threshold(tv, wv["v(vctrl)"], wv["v(vhi)"], vdd / 2, True, *up)
    vlo_fall = fit.threshold(tv, wv["v(vctrl)"], wv["v(vlo)"], vdd / 2, False, *up)
    vhi_fall = fit.threshold(tv, wv["v(vctrl)"], wv["v(vhi)"], vdd / 2, False, *down)
    vlo_rise = fit.threshold(tv, wv["v(vctrl)"], wv["v(vlo)"], vdd / 2, True, *down)
    t_tap, w_tap = read_wrdata(work / "ldo_tap.txt", ["v(vreg)"])
    tau = fit.settling_tau(t_tap, w_tap["v(vreg)"], 0.5e-6)

    # control grid of the lock bands; at the corner's temperature it starts with a vctrl step at
    # the 800 MHz lock point (tau_ctrl)
    def search_f(temp):
        points = ring[temp]
        kv = kvdd_bands(points)
        return [None if ring_value(points, b) is None else ring_value(points, b) + kv[b] * (vreg_t[temp] - VRING)
                for b in range(8)]

    def lock_point(curve, band, target, fine_step):
        vs, fs = curve
        for legs in [3, 2, 4, 1, 5, 0, 6, 7]:
            scale = 1 + fine_step / 100 * (legs - 3)
            hit = fit.crossing_vctrl(vs, [f * scale for f in fs], target)
            if hit and vlo_rise <= hit[0] <= vhi_rise:
                return dict(band=band, fine=legs, vc=hit[0], kvco=hit[1])
        return None

    kvdd_a = kvdd_bands(ring[tc])
    f_a = search_f(tc)
    b800 = fit.search_band(f_a, 800e6)
    curve_a = band_curve(ring[tc], b800, vreg, kvdd_a[b800])
    near = lock_point(curve_a, b800, 800e6, fine_step_of(ring[tc]))
    if near is None:
        # 800 MHz lies beyond the three points read so far: along the nearer pair's slope
        vs, fs = curve_a
        k = 0 if abs(800e6 - fs[0]) < abs(800e6 - fs[-1]) else len(vs) - 2
        slope = (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])
        v_out = vs[k] + (800e6 - fs[k]) / slope if slope > 0 else V_SEARCH
        near = dict(band=b800, fine=3, vc=round(float(np.clip(v_out, V_GRID[0], V_GRID[-1])), 4))
    v_tau = near["vc"] + (TAU_DV if near["vc"] + TAU_DV <= V_GRID[-1] else -TAU_DV)
    tau_points = [dict(band=b800, fine=near["fine"], vc=near["vc"], rail=0.0),
                  dict(band=b800, fine=near["fine"], vc=v_tau, rail=0.0, window=CAL_WIN)]
    bands = sorted({fit.search_band(f_a, F_REF * n) for n in RATIOS})
    grid = tau_points + grid_schedule(bands, {0.625, V_SEARCH, 0.825})

    def beside():
        """The temperature ends' grids, then pump and filter, on the second worker."""
        got = {}
        for temp, tag in ends:
            lock_bands = sorted({fit.search_band(search_f(temp), F_REF * n) for n in RATIOS})
            got[temp] = run_ring(work, vdd, temp, grid_schedule(lock_bands, {V_SEARCH}), f"{tag}_grid", times,
                                 settling)
        logs = {"pump": ngspice(compose("model_pump.spice", {"vm": vmid, "vrail": vreg}, work), work, times)}
        for temp, tag in ends:
            logs[temp] = ngspice(compose("model_pumpt.spice", {"vm": vmid, "vrail": vreg_t[temp]}, work, temp,
                                         f"model_pumpt_{tag}.spice"), work, times)
        return got, logs

    later = side.submit(beside)
    ring[tc] += run_ring(work, vdd, tc, grid, "tc_grid", times, settling)
    t_tau, w_tau = read_wrdata(work / "ring_tc_grid.txt", ["v(op3)", "v(on3)"])
    x_tau = w_tau["v(op3)"] - w_tau["v(on3)"]
    step = tau_points[1]
    tau_ctrl, f_tau0, f_tau1 = fit.control_lag(t_tau, x_tau, step["start"], step["stop"],
                                               tau_points[0]["stop"] - tau_points[0]["start"] - SETTLE_FIRST,
                                               CAL_TAIL)
    print(f"model_ring_tau_ctrl_ns = {tau_ctrl * 1e9:.3f}")
    print(f"model_ring_tau_step_mhz = {(f_tau1 - f_tau0) / 1e6:.2f}")
    print(f"model_ring_tau_vctrl_v = {near['vc']:.4f}")
    if not tau_ctrl >= 0:
        raise MeasureError(f"the ring's control lag reads {tau_ctrl * 1e9:.3f} ns")

    # ring fit at the corner's temperature
    pc = ring[tc]
    kvdd = kvdd_bands(pc)
    curves = [band_curve(pc, b, vreg, kvdd[b]) for b in range(8)]
    f_band, kvco_band = [], []
    for b, (vs, fs) in enumerate(curves):
        if len(vs) < 2 or not (vs[0] <= vmid <= vs[-1]):
            raise MeasureError(f"band {b} does not run across vmid at {tc:g} C")
        f_band.append(float(np.interp(vmid, vs, fs)))
        kvco_band.append(fit.slope_near(vs, fs, vmid, KVCO_HALF))
    fine_step = fine_step_of(pc)

    def at_vreg(temp, b):
        points = ring[temp]
        f = ring_value(points, b)
        return None if f is None else f + kvdd_bands(points)[b] * (vreg_t[temp] - VRING)

    drifts = {}
    for b in range(8):
        lo, mid, hi = at_vreg(T_LO, b), at_vreg(tc, b), at_vreg(T_HI, b)
        if None in (lo, mid, hi):
            print(f"model: band {b} does not run at the search point at a temperature end; "
                  "the drift is fitted without it", file=sys.stderr)
            continue
        drifts[b] = (hi - lo) / mid / (T_HI - T_LO) * 100
    if not drifts:
        raise MeasureError("no band runs at the search point at both temperature ends")
    drift = float(np.mean(list(drifts.values())))

    # lock points at the corner's temperature
    locks = {}
    for n in RATIOS:
        target = F_REF * n
        b = fit.search_band(f_band, target)
        found = lock_point(curves[b], b, target, fine_step)
        locks[n] = found
        if found is None:
            print(f"model: no lock point for N = {n} ({target / 1e6:.0f} MHz) in band {b} within "
                  f"the window {vlo_rise:.3f}-{vhi_rise:.3f} V at {tc:g} C", file=sys.stderr)
    lock800 = locks[32]
    b800 = fit.search_band(f_band, 800e6)
    if lock800 is None:
        vs, fs = curves[b800]
        vc800 = float(np.clip(np.interp(800e6, fs, vs), V_GRID[0], V_GRID[-1]))
        lock800 = dict(band=b800, fine=3, vc=vc800, kvco=kvco_band[b800])
    codes800 = {"b0": lock800["band"] & 1, "b1": (lock800["band"] >> 1) & 1,
                "b2": (lock800["band"] >> 2) & 1, "nfine": lock800["fine"], "vc": lock800["vc"]}

    # delays against vdd and the rail
    tw, settle_d = 24e-9, 3e-9          # two feedback periods or more after the settle
    ngspice(compose("model_delay.spice", {**codes800, "vrail": vreg, "dv": DV, "tstart": 15e-9, "tw": tw},
                    work), work, times)
    names = ["v(op3)", "v(on3)", "v(ck)", "v(clk_drv)", "v(clk_out)", "v(d1)", "v(fb)"]
    td, wd = read_wrdata(work / "delay.txt", names)
    ring_x = wd["v(op3)"] - wd["v(on3)"]
    wins = [(15e-9 + k * tw + settle_d, 15e-9 + (k + 1) * tw) for k in range(3)]
    half = [vdd / 2, (vdd + DV) / 2, vdd / 2]
    zero = [0.0, 0.0, 0.0]
    d_ck = fit.stage_delay(td, ring_x, wd["v(ck)"], zero, half, wins)
    d_drv = fit.stage_delay(td, ring_x, wd["v(clk_drv)"], zero, half, wins)
    d_spine = fit.stage_delay(td, wd["v(clk_drv)"], wd["v(clk_out)"], half, half, wins)
    d_div = fit.stage_delay(td, wd["v(ck)"], wd["v(d1)"], half, half, wins)
    d_ret = fit.stage_delay(td, wd["v(d1)"], wd["v(fb)"], half, half, wins)

    def sens(d):
        return (d[1] - d[0]) / DV, (d[2] - d[0]) / DV

    s_ck, s_drv, s_spine, s_div, s_ret = (sens(d) for d in (d_ck, d_drv, d_spine, d_div, d_ret))

    # the ring's supply gain at the 800 MHz lock point: its first and third windows
    kvdd_lock = fit.supply_gain(td, ring_x, wins[0], wins[2], DV)
    f_lock = fit.window_frequency(td, ring_x, *wins[0])
    if not kvdd_lock > 0:
        raise MeasureError(f"the ring's supply gain at the lock point is {kvdd_lock / 1e6:.1f} MHz/V")

    # impulse sensitivity at the 800 MHz point
    period = 1 / 800e6
    t_first = 60e-9
    kicks = [t_first + (k * KICK_PERIODS + (k * GOLDEN) % 1.0) * period for k in range(KICKS)]
    # Gaussian kicks from a behavioural source: a pwl's corners put breakpoints on the ring's time
    # grid, where the step collapsed at ss and ff
    sigma = KICK_W / 4
    peak = KICK_Q / (sigma * math.sqrt(math.pi))
    terms = [f"exp(-((time-{tk:.9g})/{sigma:.6g})^2)" for tk in kicks]
    stop = kicks[-1] + (KICK_PERIODS + 1) * period
    (work / "model_isf_kicks.spice").write_text(
        "* charge kicks of the model bench\n"
        f".param tstop={stop:.6g}\n"
        f"bkick op1 0 i = {peak:.6g} * (\n+ " + "\n+ + ".join(terms) + ")\n")
    ngspice(compose("model_isf.spice", {**codes800, "vrail": vreg}, work), work, times)
    nodes = ["v(op1)", "v(op2)", "v(op3)", "v(on1)", "v(on2)", "v(on3)"]
    ti, wi = read_wrdata(work / "isf.txt", nodes)
    cross = edges(ti, wi["v(op3)"] - wi["v(on3)"], 0.0, rising=True)
    phase, h = fit.isf_from_kicks(cross, [tk for tk in kicks], -KICK_Q)
    quiet = cross[(cross > t_first - 20e-9) & (cross < t_first - period)]
    if quiet.size < 6:
        raise MeasureError("too few ring periods before the first kick")
    resid = [quiet[i + 3] - (quiet[i] + 3 * (quiet[i] - quiet[i - 2]) / 2) for i in range(2, quiet.size - 3)]
    isf_quiet_ps = float(np.sqrt(np.mean(np.square(resid)))) * 1e12
    coef = fit.fourier_fit(phase, h, 6)
    isf_resid_pct = float(np.sqrt(np.mean((h - fit.fourier_eval(coef, phase)) ** 2) / np.mean(h ** 2))) * 100
    before = cross[cross < t_first - 0.1 * period]
    c0, c1 = before[-2], before[-1]
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {n: np.interp(c0 + bias_phase * (c1 - c0), ti, wi[n]) for n in nodes}

    # ring noise current at the bias points
    held = ["vh1", "vh2", "vh3", "vh4", "vh5", "vh6"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for p in range(BIAS_POINTS):
        control += [f"alter {src} dc = {bias[n][p]:.6g}" for src, n in zip(held, nodes)]
        control += ["noise v(hs) vr dec 5 1e3 1e9", "setplot previous",
                    f"wrdata rnoise_{p}.txt onoise_spectrum"]
    control.append(".endc")
    (work / "model_ringnoise_points.spice").write_text("\n".join(control) + "\n")
    ngspice(compose("model_ringnoise.spice", {**codes800, "vrail": vreg}, work), work, times)
    white, flick = [], []
    for p in range(BIAS_POINTS):
        fn, wn = fit.read_table(work / f"rnoise_{p}.txt", "frequency", ["onoise_spectrum"])
        w_p, f_p = fit.white_flicker(fn, wn["onoise_spectrum"] ** 2)
        white.append(w_p)
        flick.append(f_p)
    h_bias = fit.fourier_eval(coef, bias_phase)

    # pump, filter, locked pfd
    end_grids, side_logs = later.result()
    side.shutdown()
    for temp in end_grids:
        ring[temp] += end_grids[temp]
    log = side_logs["pump"]
    icp = {n: float(np.mean(fit.echo_values(log, f"pump_icp{n}", 2))) for n in RATIOS}
    leak = fit.echo_values(log, "pump_leak", 1)[0]
    r_preset = (fit.echo_values(log, "pump_preset1", 1)[0] - fit.echo_values(log, "pump_preset0", 1)[0]) / 1e-6
    z1 = complex(*fit.echo_values(log, "lpf_z1k", 2))
    z2 = complex(*fit.echo_values(log, "lpf_z10m", 2))
    r_lpf, c1_lpf, c2_lpf = fit.lpf_from_impedance(z1, 1e3, z2, 1e7)
    tl, wl = read_wrdata(work / "pump_lock.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xpfd.lck)", "i(vaml)"])
    ref_edges = edges(tl, wl["v(ref)"], vdd / 2)
    if ref_edges.size < 4:
        raise MeasureError("pump_lock.txt: fewer than four reference edges")
    t4 = ref_edges[3]
    cyc = (tl >= t4 - 5e-9) & (tl <= t4 + 35e-9)
    qnet = float(np.trapezoid(wl["i(vaml)"][cyc], tl[cyc]))
    reset = fit.overlap(tl, wl["v(up)"], wl["v(dn)"], vdd / 2, t4 - 2e-9, t4 + 5e-9)
    lck = edges(tl, wl["v(xpfd.lck)"], vdd / 2)
    lck = lck[lck > t4 - 1e-9]
    if lck.size == 0:
        raise MeasureError("pump_lock.txt: the lw flop is never clocked after the fourth edge")
    lw_delay = float(lck[0] - t4)

    # parameter file
    c2_800 = c2_lpf + ring_cap(pc, lock800["band"], lock800["vc"]) + C_WIRE_VCTRL
    values = {
        "CORNER_TEMP_C": tc, "CORNER_VDD_V": vdd,
        **{f"RING_F_BAND{b}_MHZ": f_band[b] / 1e6 for b in range(8)},
        **{f"RING_KVCO_BAND{b}_MHZ_V": kvco_band[b] / 1e6 for b in range(8)},
        "RING_FINE_STEP_PCT": fine_step, "RING_DRIFT_PCT_PER_C": drift,
        "RING_KVDD_BAND0_MHZ_V": kvdd_bypass(pc, 0, vdd) / 1e6,
        "RING_KVDD_BAND7_MHZ_V": kvdd_bypass(pc, 7, vdd) / 1e6,
        "VWIN_VLO_V": vlo_rise, "VWIN_VHI_V": vhi_rise,
        "VWIN_HYST_V": min(vhi_rise - vhi_fall, vlo_fall - vlo_rise), "VWIN_VMID_V": vmid,
        "CP_IUNIT_UA": icp[32] / 32 * 1e6, "CP_QNET_FC": qnet * 1e15, "CP_LEAK_NA": leak * 1e9,
        "CP_PRESET_R_KOHM": r_preset / 1e3,
        "LPF_R_KOHM": r_lpf / 1e3, "LPF_C1_PF": c1_lpf * 1e12, "LPF_C2_PF": c2_800 * 1e12,
        "PFD_RESET_PS": reset * 1e12, "PFD_LW_DELAY_NS": lw_delay * 1e9,
        "DLY_D2S_PS": d_ck[0] * 1e12, "DLY_D2S_KVDD_PS_V": s_ck[0] * 1e12,
        "DLY_DIV2_PS": d_div[0] * 1e12, "DLY_DIV2_KVDD_PS_V": s_div[0] * 1e12,
        "DLY_RETIME_PS": d_ret[0] * 1e12, "DLY_RETIME_KVDD_PS_V": s_ret[0] * 1e12,
        "REG_VREG_V": vreg, "REG_SS0_V": taps[0], "REG_SS1_V": taps[1], "REG_SS2_V": taps[2],
        "REG_BYP_DROP_MV": (v_sup - v_byp) * 1e3, "REG_TAU_NS": tau * 1e9,
    }
    svh = work / f"corner_{corner}.svh"
    fit.write_parameters(svh, corner, values, [
        f"ring (model_ring.spice): rail {VRING} V moved to REG_VREG_V along the ring's supply gain;"
        f" {T_LO:g}, {tc:g} and {T_HI:g} C",
        "RING_DRIFT_PCT_PER_C: mean over the bands at fine 3 and the search point, the rail at each"
        " temperature's own regulated level",
        "ldo and vwin (model_ldo.spice), loaded with the ring's current and slope",
        "cp, lpf, pfd (model_pump.spice); d2s, div2, retime (model_delay.spice)",
        "LPF_C2_PF: the filter's C2 with the ring's vctrl pin at the 800 MHz lock point and the wire load"])
    print(f"model: parameter file {svh}")

    # pump and filter at the temperature ends
    pump_t = {tc: (icp, (r_lpf, c1_lpf, c2_lpf))}
    for temp, tag in ends:
        log = side_logs[temp]
        icp_t = {n: float(np.mean(fit.echo_values(log, f"pump_icp{n}", 2))) for n in RATIOS}
        lpf_t = fit.lpf_from_impedance(complex(*fit.echo_values(log, "lpf_z1k", 2)), 1e3,
                                       complex(*fit.echo_values(log, "lpf_z10m", 2)), 1e7)
        pump_t[temp] = (icp_t, lpf_t)

    # loop at the lock points: the PFD samples, the continuous transfer printed beside it
    def c2_with_ring(c2, band, vc):
        return c2 + ring_cap(pc, band, vc) + C_WIRE_VCTRL

    def judge(loop):
        return dict(bw=budget.sampled_bandwidth(loop), peaking=budget.sampled_peaking_db(loop),
                    bw_cont=budget.bandwidth(loop), peaking_cont=budget.peaking_db(loop))

    figures = {}
    lpf = dict(r=r_lpf, c1=c1_lpf, tau_ctrl=tau_ctrl)
    loops, cases, missing, open_cases = {}, [], [], []
    for n in RATIOS:
        if locks[n] is None:
            missing.append(f"N = {n} at {tc:g} C: no lock point")
            continue
        c2_eff = c2_with_ring(c2_lpf, locks[n]["band"], locks[n]["vc"])
        loops[n] = budget.Loop(icp=icp[n], kvco=locks[n]["kvco"], n=n, c2=c2_eff, **lpf)
        got = judge(loops[n])
        pm, fc = budget.phase_margin_deg(loops[n])
        cases.append(dict(n=n, temp=tc, vc=locks[n]["vc"], band=locks[n]["band"], kvco=locks[n]["kvco"],
                          c2=c2_eff, icp=icp[n], r=r_lpf, c1=c1_lpf, where="lock point", **got))
        print(f"model_n{n}_band = {locks[n]['band']}")
        print(f"model_n{n}_fine = {locks[n]['fine']}")
        print(f"model_n{n}_vctrl_v = {locks[n]['vc']:.4f}")
        print(f"model_n{n}_kvco_mhz_per_v = {locks[n]['kvco'] / 1e6:.1f}")
        print(f"model_n{n}_icp_ua = {icp[n] * 1e6:.3f}")
        print(f"model_n{n}_c2_pf = {c2_eff * 1e12:.3f}")
        print(f"model_n{n}_bw_mhz = {got['bw'] / 1e6:.4f}")
        print(f"model_n{n}_peaking_db = {got['peaking']:.3f}")
        print(f"model_n{n}_bw_cont_mhz = {got['bw_cont'] / 1e6:.4f}")
        print(f"model_n{n}_peaking_cont_db = {got['peaking_cont']:.3f}")
        print(f"model_n{n}_phase_margin_deg = {pm:.2f}")
        print(f"model_n{n}_sampling_cost_deg = {budget.sampling_cost_deg(fc):.2f}")

    # loop over the window's ends and vmid, at the corner's temperature and both ends
    print(f"model_ring_vctrl_cap_pf = {ring_cap(pc, lock800['band'], lock800['vc']) * 1e12:.4f}")
    all_caps = [p["cap"] for p in pc if "cap" in p]
    print(f"model_ring_vctrl_cap_min_pf = {min(all_caps) * 1e12:.4f}")
    print(f"model_ring_vctrl_cap_max_pf = {max(all_caps) * 1e12:.4f}")
    for temp in sorted(set(temps)):
        points = ring[temp]
        kv = kvdd_bands(points)
        f_search = f_band if temp == tc else search_f(temp)
        icp_t, (r_t, c1_t, c2_t) = pump_t[temp]
        for n in RATIOS:
            b = fit.search_band(f_search, F_REF * n)
            vs, fs = band_curve(points, b, vreg_t[temp], kv[b])
            for vc in (V_ENDS[0], vmid, V_ENDS[1]):
                half = KVCO_HALF if vc == vmid else KVCO_END_HALF
                try:
                    kvco = fit.slope_near(vs, fs, vc, half)
                except MeasureError as err:
                    missing.append(f"N = {n}, band {b}, {vc:.3f} V, {temp:g} C: {err}")
                    continue
                c2_eff = c2_with_ring(c2_t, b, vc)
                case = dict(n=n, temp=temp, vc=vc, band=b, kvco=kvco, c2=c2_eff, icp=icp_t[n], r=r_t,
                            c1=c1_t, where="window")
                if kvco > 0:
                    loop = budget.Loop(icp=icp_t[n], r=r_t, c1=c1_t, c2=c2_eff, kvco=kvco, n=n,
                                       tau_ctrl=tau_ctrl)
                    cases.append(dict(case, **judge(loop)))
                else:
                    open_cases.append(case)
    print("model: loop cases (sampled loop; continuous transfer in brackets)", file=sys.stderr)
    for c in cases:
        print(f"model:   N {c['n']:2d}  {c['temp']:6.1f} C  band {c['band']}  vctrl {c['vc']:.3f} V  "
              f"Kvco {c['kvco'] / 1e6:7.1f} MHz/V  C2 {c['c2'] * 1e12:.2f} pF  "
              f"bw {c['bw'] / 1e6:6.3f} ({c['bw_cont'] / 1e6:6.3f}) MHz  "
              f"peaking {c['peaking']:5.2f} ({c['peaking_cont']:5.2f}) dB  Icp {c['icp'] * 1e6:.3f} uA  "
              f"R {c['r'] / 1e3:.2f} kOhm  C1 {c['c1'] * 1e12:.2f} pF  {c['where']}", file=sys.stderr)
    for c in open_cases:
        print(f"model:   N {c['n']:2d}  {c['temp']:6.1f} C  band {c['band']}  vctrl {c['vc']:.3f} V  "
              f"Kvco {c['kvco'] / 1e6:7.1f} MHz/V: the loop does not close", file=sys.stderr)
    # the cases with the filter taken out, for bench/lpf_budget.py
    (work / "loop_cases.json").write_text(json.dumps({
        "run": f"bench/model.py at {corner}, {tc:g} C", "corner": corner, "temp_c": tc, "tau_ctrl_s": tau_ctrl,
        "cases": [dict({k: c[k] for k in ("n", "temp", "vc", "band", "kvco", "icp", "r", "c1", "where")},
                       c2_ring=c["c2"] - pump_t[c["temp"]][1][2], c2=c["c2"], bw=c["bw"], peaking=c["peaking"])
                  for c in cases],
        "open_cases": len(open_cases), "missing": missing}, indent=1))
    used = {(c["temp"], c["band"]) for c in cases + open_cases}
    grid = [(math.inf if p["drift"] is None else abs(p["drift"]), p["band"], p["vc"], temp)
            for temp in ring for p in ring[temp]
            if (temp, p["band"]) in used and p["fine"] == 3 and p["rail"] == 0.0]
    drift_max = max(grid)
    if math.isfinite(drift_max[0]):
        print(f"model_ring_window_drift_max_pct = {drift_max[0] * 100:.3f}")
    if drift_max[0] > DRIFT_MAX:
        missing.append(f"the ring's frequency still moves {drift_max[0] * 100:.2f} % inside the window of "
                       f"band {drift_max[1]} at {drift_max[2]:.3f} V, {drift_max[3]:g} C: its control "
                       f"settles slower than the bench's settling ({settling.ctrl * 1e9:.1f} ns after a "
                       f"control step, {settling.code * 1e9:.1f} ns after a code step), so Kvco is not read")
    print(f"model_loop_cases = {len(cases) + len(open_cases)}")
    print(f"model_loop_cases_open = {len(open_cases)}")
    print(f"model_loop_cases_missing = {len(missing)}")
    for text in missing:
        print(f"model: loop case not judged: {text}", file=sys.stderr)
    if cases and open_cases and not missing:
        # no gain at a case: its bandwidth is zero, and its peaking is not defined
        c = open_cases[0]
        figures["bw_min_mhz"] = 0.0
        figures["bw_max_mhz"] = max(k["bw"] for k in cases) / 1e6
        print(f"model_bw_min_n = {c['n']}")
        print(f"model_bw_min_temp_c = {c['temp']:g}")
        print(f"model_bw_min_vctrl_v = {c['vc']:.3f}")
        print(f"model_bw_min_kvco_mhz_per_v = {c['kvco'] / 1e6:.1f}")
        print("model: peaking_db is not printed: the loop does not close at a case (Kvco <= 0)",
              file=sys.stderr)
    elif cases and not missing:
        worst = budget.worst_cases(cases)
        cont = budget.worst_cases([dict(c, bw=c["bw_cont"], peaking=c["peaking_cont"]) for c in cases])
        for key, figure, value in (("bw_min", "bw_min_mhz", "bw"), ("bw_max", "bw_max_mhz", "bw"),
                                   ("peaking", "peaking_db", "peaking")):
            c = worst[key]
            figures[figure] = c[value] / 1e6 if value == "bw" else c[value]
            print(f"model_{key}_n = {c['n']}")
            print(f"model_{key}_temp_c = {c['temp']:g}")
            print(f"model_{key}_vctrl_v = {c['vc']:.3f}")
            print(f"model_{key}_kvco_mhz_per_v = {c['kvco'] / 1e6:.1f}")
            k = cont[key]
            print(f"model_{key}_cont" + ("_mhz" if value == "bw" else "_db") + " = "
                  + (f"{k['bw_cont'] / 1e6:.4f}" if value == "bw" else f"{k['peaking_cont']:.3f}"))
    else:
        print("model: bw_min_mhz, bw_max_mhz and peaking_db are not printed: a loop case has no lock "
              "point or no Kvco", file=sys.stderr)

    # supply tones at 800 MHz
    loop800 = loops.get(32) or budget.Loop(icp=icp[32], kvco=lock800["kvco"], n=32,
                                           c2=c2_with_ring(c2_lpf, lock800["band"], lock800["vc"]), **lpf)
    k_tc = 1
    fa, wa = fit.read_table(work / f"ldo_ac_{k_tc}.txt", "frequency", ["hm", "hp"])
    reg = budget.transfer(fa, wa["hm"], wa["hp"])
    fb_, wb = fit.read_table(work / "ldo_ac_byp.txt", "frequency", ["hm", "hp"])
    reg_byp = budget.transfer(fb_, wb["hm"], wb["hp"])
    out_vdd, out_rail = s_drv[0] + s_spine[0], s_drv[1] + s_spine[1]
    fb_vdd, fb_rail = s_ck[0] + s_div[0] + s_ret[0], s_ck[1] + s_div[1] + s_ret[1]
    k800 = kvdd_lock
    tone_sets = {}
    for mode, h_reg in (("reg", reg), ("byp", reg_byp)):
        tone_sets[mode] = [(f, budget.tone_phasor(f, TONE_MV / 1e3, h_reg, loop800, 800e6, k800,
                                                  out_vdd, out_rail, fb_vdd, fb_rail)) for f in TONES]
        for f, p in tone_sets[mode]:
            print(f"model_tone_{mode}_{f / 1e6:g}mhz_pp_ps = {2 * abs(p) * 1e12:.3f}")
    at800 = locks[32] is not None
    if at800:
        phasor = {mode: budget.tone_tie(tone_sets[mode], 800e6)[0] for mode in tone_sets}
        plans = {mode: budget.tone_plan(tone_sets[mode], TONE_MV / 1e3, h_reg)
                 for mode, h_reg in (("reg", reg), ("byp", reg_byp))}
        delays = {"out_ps": (d_drv[0] + d_spine[0]) * 1e12, "out_kvdd_ps_v": out_vdd * 1e12,
                  "out_krail_ps_v": out_rail * 1e12, "fb_krail_ps_v": fb_rail * 1e12}
        runs = run_tones(work, svh, times, k800, plans, delays)
        for mode, figure, name in (("reg", "tone_pp_ps", "tone"), ("byp", "tone_bypass_pp_ps", "tone_bypass")):
            print(f"model_{name}_phasor_pp_ps = {phasor[mode] * 1e12:.3f}")
            if mode in runs:
                figures[figure] = runs[mode] * 1e12
                print(f"model_{name}_run_over_phasor = {runs[mode] / phasor[mode]:.4f}")
            else:
                print(f"model: {figure} is not printed: its tone run is not read (above)", file=sys.stderr)
    else:
        print(f"model: tone_pp_ps, tone_bypass_pp_ps and rj_rms_ps are not printed: the ring has "
              f"no lock point at 800 MHz (band {b800} at {lock800['vc']:.3f} V stands in for the "
              "characterisation)", file=sys.stderr)

    # random jitter (estimate)
    f = np.logspace(3, 8, 251)
    h_e2 = np.abs(loop800.error(f)) ** 2
    h_c2 = np.abs(loop800.closed(f)) ** 2
    fn_reg, wn_reg = fit.read_table(work / f"ldo_noise_{k_tc}.txt", "frequency", ["onoise_spectrum"])
    fn_r, wn_r = fit.read_table(work / "lpf_noise.txt", "frequency", ["onoise_spectrum"])
    fn_p, wn_p = fit.read_table(work / "pump_noise.txt", "frequency", ["onoise_spectrum"])

    def loglog(fx, sx):
        return np.exp(np.interp(np.log(f), np.log(fx), np.log(sx)))

    duty = reset * F_REF
    sources = {
        "ring": budget.ring_phase_noise(f, h_bias, white, flick) * h_e2,
        "regulator": k800 ** 2 * loglog(fn_reg, wn_reg["onoise_spectrum"] ** 2) / f ** 2 * h_e2,
        "filter R": lock800["kvco"] ** 2 * loglog(fn_r, wn_r["onoise_spectrum"] ** 2) / f ** 2 * h_e2,
        "pump": duty * loglog(fn_p, wn_p["onoise_spectrum"] ** 2) * (2 * math.pi / icp[32]) ** 2
        * 32 ** 2 * h_c2,
    }
    total = sum(sources.values())
    print("model: rj_rms_ps is an ESTIMATE: the ring's impulse sensitivity from charge kicks and "
          ".noise of the ring's devices at the cycle's bias points, of the regulator, filter R and "
          "pump, through the fitted loop; PFD and divider noise are not included")
    for name, s in sources.items():
        if at800:
            print(f"model_rj_{name.split()[0].lower()}_ps = {budget.jitter_rms(f, s, 800e6, *RJ_BAND) * 1e12:.3f}")
    rj = budget.jitter_rms(f, total, 800e6, *RJ_BAND) * 1e12
    if at800:
        figures["rj_rms_ps"] = rj
    (work / f"noise_{corner}.json").write_text(json.dumps({
        "run": f"{work}", "corner": corner, "temp_c": tc, "f0_hz": 800e6,
        "frequency_hz": f.tolist(),
        "sources": {k: v.tolist() for k, v in sources.items()},
        "rj_rms_ps": rj, "band_hz": list(RJ_BAND)}))

    # ramp and relock: the real-number model around pll_ctrl, with this run's parameter file
    figures.update(run_logic(work, svh, times, [n for n in RATIOS if locks[n] is None]))
    # the logic bench's corner-dependent cases on this run's parameter file
    case_failures = run_logic_cases(work, svh, times)
    if case_failures is not None:
        print(f"model_logic_case_failures = {case_failures}")

    # characterisation figures
    print(f"model_vreg_v = {vreg:.4f}")
    print(f"model_vmid_v = {vmid:.4f}")
    print(f"model_kvdd_mhz_per_v = {k800 / 1e6:.1f}")
    print(f"model_kvdd_lock_f_mhz = {f_lock / 1e6:.2f}")
    print(f"model_kvdd_vdd_mhz_per_v = {fit.supply_gain(td, ring_x, wins[0], wins[1], DV) / 1e6:.1f}")
    print(f"model_kvdd_interp_mhz_per_v = {kvdd[lock800['band']] / 1e6:.1f}")
    print(f"model_isf_kicks = {KICKS}")
    print(f"model_isf_fit_resid_pct = {isf_resid_pct:.2f}")
    if lock800["band"] in drifts:
        print(f"model_ring_drift_pct = {drifts[lock800['band']] * (T_HI - T_LO):.2f}")
    print(f"model_isf_quiet_ps = {isf_quiet_ps:.4f}")
    ring_1m = budget.ring_phase_noise(np.array([1e6]), h_bias, white, flick)[0]
    print(f"model_ring_pn_1m_dbc = {10 * math.log10(ring_1m / 2):.2f}")
    print(f"model_delay_out_ps = {(d_drv[0] + d_spine[0]) * 1e12:.2f}")
    print(f"model_delay_out_kvdd_ps_per_v = {out_vdd * 1e12:.1f}")
    print(f"model_delay_fb_kvdd_ps_per_v = {fb_vdd * 1e12:.1f}")
    print(f"model_delay_d2s_krail_ps_per_v = {s_ck[1] * 1e12:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for name, seconds in times.items():
        print(f"model_wall_{name.replace('model_', '')}_s = {seconds:.1f}")
    print(f"model_wall_s = {time.monotonic() - wall0:.1f}")
    if case_failures is None:
        raise MeasureError("the logic cases on this run's parameter file did not run")


if __name__ == "__main__":
    runner.run_main("model", main)
