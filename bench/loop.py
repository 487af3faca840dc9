# ------------------------------------------------------------------------------------------------
# loop.py: closed-loop bench, settling run and transistor run
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import (  # noqa: E402
    correction_pct, correction_sign, count_errors, cycle_mean, phase_errors, ripple_spur_dbc,
    settling_figures, settling_residual, start_error_pct, step_mismatch_pct, step_settling,
)
from measure.tie import tie  # noqa: E402
from measure.waves import MeasureError, edges, mean_power, read_wrdata  # noqa: E402
from model import budget, fit, step  # noqa: E402
import runner  # noqa: E402
from runner import env  # noqa: E402

F_TARGET = 800e6      # 25 MHz x 32
F_REF = 25e6
N = 32
T_START = 20e-9       # the ring starts from its operating point
SETTLE = 6e-9         # skipped at the start of each window
T_BAND = 36e-9        # tuning bench's windows: five rising edges down to about 140 MHz
T_SEG = 16e-9         # fine windows, near 800 MHz
MIN_EDGES = 5         # rising edges a window must hold
T_BAND_READ = 30e-9   # band windows: the least read after SETTLE
F_BAND_SLOW = (100e6, 160e6, 250e6, 350e6, 430e6, 500e6, 540e6, 580e6)  # 0.8 x ss 125 C, vmid, fine 3
T_CTRL_SETTLE = 32e-9  # control windows: skipped after each step, 5 x the ring's tau_ctrl at ss (6 ns)
T_CTRL_READ = 12e-9    # control windows: read, about ten cycles near 800 MHz
CTRL_LEFT = 0.01       # control windows: the largest share of a step still unsettled in a read
V0, DV = 0.55, 0.10   # control steps: 0.55 .. 0.95 V
V_STEPS = [V0 + k * DV for k in range(5)]
T_FB0 = 15e-9         # settling run: first feedback edge
T_REF_LATE = 1e-9     # settling run: the phase step, the reference this much after it
T_STOP = 5.0e-6       # settling run: at least 5 us
T_STEP = 40e-12       # settling run: largest step (10 ps gives the same errors within 3 ps)
LAST = 20             # final reference cycles of the lock figures
T_RST = 60e-9         # held1: counter released, first feedback edge 2 to 3 div8 periods later
T_OPEN = 74e-9        # held1: the hold opens (2 ns ramp); held1 and held2 read the secant before it
T_READ = 20e-9        # held runs: the held ring's frequency, read over this before an opening
T_PRE = 100e-9        # held1 ends at its first feedback edge, by this at the latest
T_OPEN_RUN = 164e-9   # held2 and the transistor run: read and opened here; after the band code at 2 ns
                      # the held ring at ss falls 0.45 MHz from 64 ns, within 40 kHz of settled by 154
T_RST_RUN = T_OPEN_RUN - (T_OPEN - T_RST)
TR_STEP = 20e-12      # transistor run: largest step, about 62 a cycle of 800 MHz
TR_OFFSET = 400e-12   # transistor run: the reference this much after the first feedback edge
PLACE_TOL = 0.01      # transistor run: the reference's first edge within 1 % of TR_OFFSET of its place
TR_CYCLES = 10        # transistor run: reference cycles
SPUR_CYCLES = 8       # transistor run: final reference cycles of the spur
SIGN_CYCLES = 2       # transistor run: first reference cycles of the correction's sign
DV_RAIL = 20e-3       # supply gain: rail steps of +-20 mV
DV_SECANT = 2e-3      # transistor run: least vctrl step between the first two held runs
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def resolve_includes(text: str, work: Path) -> str:
    """Make each relative .include absolute: a bench file of the project, else a file of this run."""
    def one(match):
        name = match[1]
        path = ROOT / "bench" / name
        return f".include {path if path.exists() else work / name}"

    return re.sub(r"(?m)^\.include +(?!/)(\S+)", one, text)


def compose(deck: str, params: dict[str, float], work: Path) -> Path:
    """One runnable deck: corner header, cells, kit cells, the level above, parameters, bench."""
    body = resolve_includes((ROOT / "bench" / deck).read_text(), work)
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    lines = [
        f"* {deck} at corner {env('SIGNOFF_CORNER')}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
    ]
    if ".subckt sky130_fd_sc_hd__inv_2 " not in cells.lower():
        lines.append(f".include {KIT_CELLS}")
    lines.append(f".include {ROOT / 'spice/chargetileclock.spice'}")
    lines.append(".param " + " ".join(f"{k}={v:.10g}" for k, v in params.items()))
    lines.append("\n".join(body.splitlines()[1:]))
    path = work / deck
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice(deck: Path, work: Path, name: str | None = None) -> float:
    """Run one deck in work; return its wall time. With a name, a progress line follows the run."""
    return runner.ngspice(deck, work, f"loop {name}" if name else None)[1]


def bounds_frequencies(path: Path, vector: str, level: float, bounds: list[float],
                       settle: float = SETTLE) -> list[float]:
    """Mean frequency of the rising edges inside each window [bounds[k] + settle, bounds[k + 1]];
    a window with fewer than MIN_EDGES edges is refused."""
    if len(bounds) < 2 or any(b <= a + settle for a, b in zip(bounds, bounds[1:])):
        raise MeasureError("each window must be longer than its settling time")
    t, waves = read_wrdata(path, [vector])
    rise = edges(t, waves[vector], level, rising=True)
    result = []
    for k, (a, b) in enumerate(zip(bounds, bounds[1:])):
        inside = rise[(rise >= a + settle) & (rise <= b)]
        if inside.size < MIN_EDGES:
            raise MeasureError(f"{path.name}: window {k} holds {inside.size} edges, {MIN_EDGES} needed: "
                               "the ring does not run there or runs slower than its window allows")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def window_frequencies(path: Path, vector: str, level: float, windows: int, t_seg: float,
                       t_start: float = T_START, settle: float = SETTLE) -> list[float]:
    """Mean frequency of the rising edges inside each window [t_start + k t_seg + settle, t_start + (k+1) t_seg]."""
    return bounds_frequencies(path, vector, level, [t_start + k * t_seg for k in range(windows + 1)], settle)


def band_bounds(t_start: float = T_START) -> list[float]:
    """Band windows' edges tw0..tw8: each band read over T_BAND_READ, or longer where MIN_EDGES
    periods of its slowest expected frequency need it, after SETTLE; whole nanoseconds, so that the
    band code's steps fall where the fixed-length windows put them."""
    bounds = [t_start]
    for f in F_BAND_SLOW:
        bounds.append(bounds[-1] + math.ceil((SETTLE + max(T_BAND_READ, MIN_EDGES / f)) * 1e9 - 1e-6) * 1e-9)
    return bounds


def window_means(path: Path, vector: str, windows: int, t_seg: float, t_start: float = T_START,
                 settle: float = SETTLE) -> list[float]:
    """Mean of a vector over the settled part of each window."""
    t, waves = read_wrdata(path, [vector])
    result = []
    for k in range(windows):
        a, b = t_start + k * t_seg + settle, t_start + (k + 1) * t_seg
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{path.name}: window {k} holds no samples of {vector}")
        result.append(float(np.trapezoid(waves[vector][inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    return result


def control_settling(path: Path, vector: str, level: float, steps: int, t_seg: float, settle: float,
                     t_start: float = T_START) -> list[tuple[float, float, float]]:
    """The ring's first-order settling after each control step k = 1 .. steps - 1 (at t_start +
    k t_seg, 1 ns ramp), fitted from 1.5 ns after the step to the window's end (step_settling):
    (tau in s, amplitude in Hz, share of the step left in the window's read part)."""
    t, waves = read_wrdata(path, [vector])
    rise = edges(t, waves[vector], level, rising=True)
    result = []
    for k in range(1, steps):
        a = t_start + k * t_seg
        _, amp, tau = step_settling(rise, a, a + 1.5e-9, a + t_seg)
        result.append((tau, amp, settling_residual(amp, tau, a, a + settle, a + t_seg)))
    return result


def nearest_index(values: list[float], target: float) -> int:
    """Index of the value nearest target; on a tie, the lower index (the lower code)."""
    if not values:
        raise MeasureError("no values to choose from")
    return min(range(len(values)), key=lambda k: (abs(values[k] - target), k))


def crossing(xs: list[float], ys: list[float], target: float) -> tuple[float, float]:
    """x where y (rising with x) passes target, by linear interpolation, and the slope dy/dx there."""
    for k in range(len(xs) - 1):
        if ys[k] <= target <= ys[k + 1]:
            slope = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
            return xs[k] + (target - ys[k]) / slope, slope
    raise MeasureError(f"{target / 1e6:.0f} MHz lies outside {ys[0] / 1e6:.0f}..{ys[-1] / 1e6:.0f} MHz")


def tuning_table(xs: list[float], ys: list[float]) -> dict[str, float]:
    """The behavioural ring's curve: the measured points, with one more at each end along the end
    slopes (1 V beyond), as va0..va6 and fa0..fa6."""
    if len(xs) != 5 or len(ys) != 5:
        raise MeasureError("the tuning table needs the five control steps")
    if any(b <= a for a, b in zip(ys, ys[1:])):
        raise MeasureError("the frequency does not rise with the control voltage over the steps")
    lo = ys[0] - (ys[1] - ys[0]) / (xs[1] - xs[0])
    hi = ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    va = [xs[0] - 1.0] + list(xs) + [xs[-1] + 1.0]
    fa = [lo] + list(ys) + [hi]
    return {**{f"va{k}": v for k, v in enumerate(va)}, **{f"fa{k}": f for k, f in enumerate(fa)}}


def edge_frequency(rise: np.ndarray, start: float, stop: float, least: int = 8) -> float:
    """Frequency of the rising edges inside [start, stop]: the slope of a line through their
    times against their count; fewer than `least` edges is refused."""
    rise = np.asarray(rise, dtype=float)
    if rise.ndim != 1 or not np.all(np.isfinite(rise)):
        raise MeasureError("the edges must be a 1-D array of finite times")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError("the read window must end after it starts")
    inside = rise[(rise >= start) & (rise <= stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} edges in {start * 1e9:.2f}..{stop * 1e9:.2f} ns, {least} needed")
    return 1 / np.polyfit(np.arange(inside.size), inside, 1)[0]


def held_drift(rise: np.ndarray, start: float, stop: float) -> float:
    """The held ring's drift over a read: frequency of its second half less that of its first."""
    mid = 0.5 * (start + stop)
    return edge_frequency(rise, mid, stop, 4) - edge_frequency(rise, start, mid, 4)


def main() -> None:
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    level = vdd / 2
    times = {}

    # characterisation: ring, regulator and their loads on transistors
    bounds = band_bounds()
    times["char"] = ngspice(compose("loop_char.spice", {f"tw{k}": x for k, x in enumerate(bounds)}, work), work,
                            "char")
    bands = bounds_frequencies(work / "char.txt", "v(ck)", level, bounds)
    band = nearest_index(bands, F_TARGET)
    for b, f in enumerate(bands):
        print(f"char_band{b}_vmid_mhz = {f / 1e6:.2f}")
    bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}

    times["fine"] = ngspice(compose("loop_fine.spice", {"tstart": T_START, "tseg": T_SEG, **bits}, work), work,
                            "fine")
    fines = window_frequencies(work / "fine.txt", "v(ck)", level, 8, T_SEG)
    nfine = nearest_index(fines, F_TARGET)
    for n, f in enumerate(fines):
        print(f"char_fine{n}_vmid_mhz = {f / 1e6:.2f}")
    codes = {**bits, "nfine": nfine}
    print(f"loop_band = {band}")
    print(f"loop_fine = {nfine}")

    # control sweep on windows that let the ring's control chain settle after each step
    t_ctrl = T_CTRL_SETTLE + T_CTRL_READ
    params = {"tstart": T_START, "tseg": t_ctrl, "v0": V0, "dv": DV, **codes}
    times["vctrl"] = ngspice(compose("loop_vctrl.spice", params, work), work, "vctrl")
    freqs = window_frequencies(work / "vctrl.txt", "v(ck)", level, len(V_STEPS), t_ctrl, settle=T_CTRL_SETTLE)
    ring = window_means(work / "vctrl.txt", "i(vim)", len(V_STEPS), t_ctrl, settle=T_CTRL_SETTLE)
    steps = control_settling(work / "vctrl.txt", "v(ck)", level, len(V_STEPS), t_ctrl, T_CTRL_SETTLE)
    for v, f in zip(V_STEPS, freqs):
        print(f"loop_vctrl_v{v * 100:03.0f}_mhz = {f / 1e6:.2f}")
    for k, (tau, _, left) in enumerate(steps, 1):
        print(f"loop_ring_tau_ctrl_step{k}_ns = {tau * 1e9:.2f}")
        print(f"loop_ctrl_left_step{k}_pct = {left * 100:.3f}")
    worst = max(left for _, _, left in steps)
    if worst > CTRL_LEFT:
        raise MeasureError(f"vctrl.txt: {worst * 100:.2f} % of a control step is left unsettled in its read "
                           f"window ({CTRL_LEFT * 100:.0f} % at most): the windows are too short for the ring")
    lockable = min(freqs) <= F_TARGET <= max(freqs)
    k_lock = next((k for k in range(len(freqs) - 1) if freqs[k] <= F_TARGET <= freqs[k + 1]), len(freqs) - 2)
    tau_ctrl = steps[k_lock][0]
    print("loop: loop_ring_tau_ctrl_ns is the first-order time constant of the ring's frequency after the "
          "control step into the segment that holds the lock point (the top segment where none does)")
    print(f"loop_ring_tau_ctrl_ns = {tau_ctrl * 1e9:.2f}")
    if not lockable:
        top = (freqs[-1] - freqs[-2]) / DV
        print(f"loop: no lock point at this corner: band {band} with {nfine} fine legs gives "
              f"{min(freqs) / 1e6:.1f} to {max(freqs) / 1e6:.1f} MHz over vctrl {V_STEPS[0]:.2f} to "
              f"{V_STEPS[-1]:.2f} V, and 800 MHz lies outside; the settling run, the transistor run and "
              "their rows are not run")
        print(f"loop_kvco_top_mhz_per_v = {top / 1e6:.1f}")
        print(f"loop_ring_top_ma = {ring[-1] * 1e3:.3f}")
        for name, seconds in times.items():
            print(f"loop_wall_{name}_s = {seconds:.1f}")
        return
    vpre, kvco = crossing(V_STEPS, freqs, F_TARGET)
    ring_a = np.interp(vpre, V_STEPS, ring)
    print(f"loop_vpre_v = {vpre:.4f}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_ring_ma = {ring_a * 1e3:.3f}")
    if not ring_a > 0:
        raise MeasureError("the ring draws no current from the rail at vpre")

    # settling run: the lock figures
    settle = {"vpre": vpre, "iring": ring_a, "ftgt": F_TARGET, "tfb0": T_FB0, "tlate": T_REF_LATE,
              "tstop": T_STOP, "tstep": T_STEP,
              **tuning_table(V_STEPS, freqs)}
    times["settle"] = ngspice(compose("loop_settle.spice", settle, work), work, "settle")
    t, w = read_wrdata(work / "settle.txt", ["v(ref)", "v(fb)", "v(phi)", "v(vctrl)", "v(c1)"])
    first_ref = edges(t, w["v(ref)"], level)
    if first_ref.size == 0:
        raise MeasureError("settle.txt: no reference edge")
    before = t < first_ref[0]
    drift = float(np.max(np.abs(w["v(vctrl)"][before] - vpre)))
    lock = settling_figures(t, w["v(ref)"], w["v(fb)"], w["v(phi)"], level, F_REF, LAST,
                            T_STOP - (LAST + 2) / F_REF)
    tail = t >= T_STOP - LAST / F_REF
    vlock = float(np.mean(w["v(vctrl)"][tail]))
    print("loop: lock_error_ps, static_phase_error_ps and settle_* are of the settling run "
          "(ring and dividers behavioural; regulator, pfd, pump, filter and vwin on transistors)")
    print(f"lock_error_ps = {lock['lock_error_ps']:.3f}")
    print(f"static_phase_error_ps = {lock['static_phase_error_ps']:.3f}")
    print(f"settle_ref_spur_dbc = {lock['ref_spur_dbc']:.2f}")
    print(f"settle_spread_pp_ps = {lock['spread_pp_ps']:.3f}")
    print(f"settle_step_ps = {T_STEP * 1e12:.1f}")
    print(f"settle_start_drift_mv = {drift * 1e3:.3f}")
    print(f"settle_vctrl_v = {vlock:.4f}")

    # the model on the same phase step: pump and filter at vpre, the ring's slope there
    log, times["pump"] = runner.ngspice(compose("loop_pump.spice", {"vpre": vpre, "iring": ring_a}, work), work,
                                       "loop pump")
    icp = float(np.mean(fit.echo_values(log, "pump_icp", 2)))
    r_lpf, c1_lpf, c2_lpf = fit.lpf_from_impedance(complex(*fit.echo_values(log, "lpf_z1k", 2)), 1e3,
                                                   complex(*fit.echo_values(log, "lpf_z10m", 2)), 1e7)
    # the settling run's ring is behavioural, with no control lag
    model_loop = budget.Loop(icp=icp, r=r_lpf, c1=c1_lpf, c2=c2_lpf, kvco=kvco, n=N)
    ref_s, fb_s = edges(t, w["v(ref)"], level), edges(t, w["v(fb)"], level)
    ref_m, fb_m = step.step_response(model_loop, ref_s, float(fb_s[0]), F_TARGET, vpre, T_STOP)
    mismatch = step_mismatch_pct(ref_s, fb_s, ref_m, fb_m, T_REF_LATE)
    print("loop: settle_step_mismatch_pct is the settling run against the model (model/step.py) on "
          "the same reference edges, with this bench's pump current, filter and Kvco at vpre")
    print(f"model_icp_ua = {icp * 1e6:.3f}")
    print(f"model_lpf_r_kohm = {r_lpf / 1e3:.3f}")
    print(f"model_lpf_c1_pf = {c1_lpf * 1e12:.3f}")
    print(f"model_lpf_c2_pf = {c2_lpf * 1e12:.3f}")
    print(f"model_bw_mhz = {budget.bandwidth(model_loop) / 1e6:.3f}")
    print(f"settle_step_mismatch_pct = {mismatch:.2f}")

    # transistor run: the whole level, the filter held at vhold while the ring and the rail start,
    # the counter in reset and no reference edge, so that the pfd stays clear until the release
    log, times["refdrv"] = runner.ngspice(compose("loop_refdrv.spice", {"tref0": 2e-9}, work), work,
                                         "loop refdrv")
    t, w = read_wrdata(work / "refdrv.txt", ["v(ref)"])
    rise = edges(t, w["v(ref)"], level)
    if rise.size != 1:
        raise MeasureError(f"refdrv.txt: {rise.size} reference edges, 1 expected")
    ref_delay = float(rise[0]) - 2e-9
    print(f"tr_ref_delay_ps = {ref_delay * 1e12:.2f}")

    def held(path: Path, stop: float, t_open: float) -> tuple[np.ndarray, dict, np.ndarray, dict[str, float]]:
        """The held ring's frequency, its drift, vctrl and C1 before t_open and the rail, from a
        run's table that reaches at least stop."""
        t, w = read_wrdata(path, ["v(fb)", "v(clk_out)", "v(vctrl)", "v(xpll.c1)", "v(vreg)"])
        if t[-1] < stop:
            raise MeasureError(f"{path.name} ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
        out = edges(t, w["v(clk_out)"], level)
        try:
            f = edge_frequency(out, t_open - T_READ, t_open)
        except MeasureError as err:
            raise MeasureError(f"{path.name}: the held ring before the opening: {err}") from None
        last = out[out <= t_open][-N - 1:]
        before = (t_open - 8e-9, t_open)
        return t, w, out, {
            "f": f, "drift": held_drift(out, t_open - T_READ, t_open),
            "wander": float(np.ptp(tie(last))),
            "v_before": cycle_mean(t, w["v(vctrl)"], out, *before),
            "c1_before": cycle_mean(t, w["v(xpll.c1)"], out, *before),
            "vreg": cycle_mean(t, w["v(vreg)"], out, t_open - T_READ, t_open),
        }

    def opened(path: Path, t_open: float, t_rst: float) -> dict[str, float]:
        """held(), and the first feedback edge with vctrl and C1 between the opening and it."""
        t, w, out, fig = held(path, t_open, t_open)
        fb = edges(t, w["v(fb)"], level)
        fb = fb[fb > t_rst]
        if fb.size == 0:
            raise MeasureError(f"{path.name}: no feedback edge after the counter's release")
        if fb[0] < t_open + 4e-9:
            raise MeasureError(f"{path.name}: the first feedback edge ({fb[0] * 1e9:.2f} ns) comes before "
                               "the hold has opened")
        after = (t_open + 2.5e-9, float(fb[0]) - 0.5e-9)
        return {**fig, "fb0": float(fb[0]),
                "v_after": cycle_mean(t, w["v(vctrl)"], out, *after),
                "c1_after": cycle_mean(t, w["v(xpll.c1)"], out, *after)}

    def held_run(vhold: float, vholdc: float, name: str, tstop: float, t_rst: float, t_open: float) -> None:
        """Operating point, then the level with no reference edge until its first feedback edge
        after the counter's release, or tstop."""
        hold = {**codes, "vhold": vhold, "vholdc": vholdc, "trst": t_rst, "topen": t_open}
        times[f"op_{name}"] = ngspice(compose("loop_op.spice", {**hold, "tref0": 1.0}, work), work,
                                      f"op_{name}")
        run = {**hold, "tref0": 1.0, "tstep": TR_STEP, "tstop": tstop}
        times[name] = ngspice(compose("loop_held.spice", run, work), work, name)
        (work / "held.txt").rename(work / f"{name}.txt")

    # two held runs: at the settled voltage (to its first feedback edge), then one step along Kvco
    # (held to T_OPEN_RUN); the secant is read at T_OPEN in both, on one start, and the transistor
    # run holds at its 800 MHz point from held2's settled read at T_OPEN_RUN
    held_run(vlock, vlock, "held1", T_PRE, T_RST, T_OPEN)
    first = opened(work / "held1.txt", T_OPEN, T_RST)
    inject = first["v_after"] - first["v_before"]
    vhold = first["v_before"] + (F_TARGET - first["f"]) / kvco
    if abs(vhold - first["v_before"]) < DV_SECANT:
        vhold = first["v_before"] + math.copysign(DV_SECANT, vhold - first["v_before"])
    held_run(vhold, vhold - inject, "held2", T_OPEN_RUN + 1e-9, T_RST_RUN, T_OPEN_RUN)
    second = held(work / "held2.txt", T_OPEN_RUN, T_OPEN)[3]
    settled = held(work / "held2.txt", T_OPEN_RUN, T_OPEN_RUN)[3]
    kvco_level = (second["f"] - first["f"]) / (second["v_before"] - first["v_before"])
    if not kvco_level > 0:
        raise MeasureError(f"the held ring's frequency does not rise with vctrl: {first['f'] / 1e6:.3f} MHz "
                           f"at {first['v_before']:.5f} V, {second['f'] / 1e6:.3f} MHz at "
                           f"{second['v_before']:.5f} V")
    vhold = settled["v_before"] + (F_TARGET - settled["f"]) / kvco_level
    vholdc = vhold - inject

    # transistor run: held at vhold to its first feedback edge, where the deck places the
    # reference TR_OFFSET after it and runs TR_CYCLES reference cycles on
    hold = {**codes, "vhold": vhold, "vholdc": vholdc, "trst": T_RST_RUN, "topen": T_OPEN_RUN}
    times["op"] = ngspice(compose("loop_op.spice", {**hold, "tref0": 1.0}, work), work, "op")
    t_tail = TR_OFFSET - ref_delay + (TR_CYCLES + 0.5) / F_REF + 2e-9
    run = {**hold, "tref0": 1.0, "tstep": TR_STEP,
           "tstop": first["fb0"] + (T_RST_RUN - T_RST) + 20e-9 + t_tail,
           "toff": TR_OFFSET - ref_delay, "ttail": t_tail}
    times["transistor"] = ngspice(compose("loop_run.spice", run, work), work, "transistor")
    third = opened(work / "loop.txt", T_OPEN_RUN, T_RST_RUN)
    tref0 = third["fb0"] + TR_OFFSET - ref_delay
    f0 = third["f"] + kvco_level * (third["v_after"] - third["v_before"])
    print("loop: tr_* are of the transistor run (the whole level on transistors: the filter held by a "
          "bench switch of kit devices while the ring and the rail start, the counter in reset and no "
          f"reference edge until the release, then {TR_CYCLES} reference cycles from the first "
          f"feedback edge, the reference {TR_OFFSET * 1e12:.0f} ps after it; largest step "
          f"{TR_STEP * 1e12:.0f} ps)")
    print(f"tr_held1_mhz = {first['f'] / 1e6:.4f}")
    print(f"tr_hold_injection_mv = {inject * 1e3:.4f}")
    print(f"tr_hold_c1_injection_mv = {(first['c1_after'] - first['c1_before']) * 1e3:.4f}")
    print(f"tr_vhold_v = {vhold:.5f}")
    print(f"tr_vholdc_v = {vholdc:.5f}")
    print(f"tr_held2_mhz = {second['f'] / 1e6:.4f}")
    print(f"tr_held2_settled_mhz = {settled['f'] / 1e6:.4f}")
    print(f"tr_kvco_mhz_per_v = {kvco_level / 1e6:.1f}")
    print(f"tr_held_mhz = {third['f'] / 1e6:.4f}")
    print(f"tr_held_drift_khz = {third['drift'] / 1e3:.2f}")
    print(f"tr_start_vctrl_v = {third['v_after']:.5f}")
    print(f"tr_start_c1_v = {third['c1_after']:.5f}")
    print(f"tr_start_mhz = {f0 / 1e6:.4f}")
    print(f"tr_start_offset_ppm = {(f0 / F_TARGET - 1) * 1e6:.1f}")
    print(f"tr_wander_ps = {third['wander'] * 1e12:.2f}")
    print(f"tr_wander_pct = {100 * third['wander'] / TR_OFFSET:.2f}")

    # supply gain at the lock point: ring, d2s and dividers on a stepped rail
    kv = {**codes, "tstart": T_START, "tseg": T_SEG, "vlock": third["v_after"], "vrail": third["vreg"],
          "dvr": DV_RAIL}
    times["kvdd"] = ngspice(compose("loop_kvdd.spice", kv, work), work, "kvdd")
    low, high = window_frequencies(work / "kvdd.txt", "v(ck)", level, 2, T_SEG)
    kvdd = (high - low) / (2 * DV_RAIL)
    print(f"tr_kvdd_mhz_per_v = {kvdd / 1e6:.1f}")

    t, w = read_wrdata(work / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "i(vsup)", "v(vctrl)", "v(vreg)"])
    ref_e, fb_e, out_e = (edges(t, w[v], level) for v in ("v(ref)", "v(fb)", "v(clk_out)"))
    fb_e = fb_e[fb_e > T_RST_RUN]
    if fb_e.size == 0:
        raise MeasureError("loop.txt: no feedback edge after the counter's release")
    if ref_e.size == 0:
        raise MeasureError("loop.txt: no reference edge")
    place = float(ref_e[0] - third["fb0"] - TR_OFFSET)
    print(f"tr_ref_place_ps = {place * 1e12:.2f}")
    if abs(place) > PLACE_TOL * TR_OFFSET:
        raise MeasureError(f"loop.txt: the first reference edge lands {place * 1e12:.2f} ps off its place, "
                           f"{TR_OFFSET * 1e12:.0f} ps after the first feedback edge")
    bad = count_errors(fb_e, out_e[out_e > fb_e[0] - 2e-9], N)
    pull, e0, e_end = correction_pct(ref_e, fb_e)
    t_paired, e, _ = phase_errors(ref_e, fb_e)
    # The sign is read over the first two cycles: a loop started in lock overshoots the step and
    # ends its ten cycles with vctrl near where it began.
    wrong, dv, e_mean = correction_sign(t_paired[:SIGN_CYCLES + 1], fb_e, t, w["v(vctrl)"])
    start = start_error_pct(e0, -TR_OFFSET)
    power = mean_power(t, w["i(vsup)"], vdd, tref0, tref0 + TR_CYCLES / F_REF, F_REF)
    print(f"tr_cycles = {e.size}")
    print(f"tr_count_errors = {bad}")
    print(f"tr_first_error_ps = {e0 * 1e12:.2f}")
    print(f"tr_start_error_pct = {start:.2f}")
    print(f"tr_last_error_ps = {e_end * 1e12:.2f}")
    print(f"tr_first_mean_error_ps = {e_mean * 1e12:.2f}")
    print(f"tr_first_vctrl_change_mv = {dv * 1e3:.3f}")
    print(f"tr_wrong_sign = {wrong}")
    print(f"tr_correction_pct = {pull:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")

    # the model on the run's own edges, from its starting state
    # the transistor ring's control lag, measured above
    level_loop = budget.Loop(icp=icp, r=r_lpf, c1=c1_lpf, c2=c2_lpf, kvco=kvco_level, n=N,
                             tau_ctrl=tau_ctrl)
    ref_m, fb_m = step.step_response(level_loop, ref_e, float(fb_e[0]), f0, vhold, float(t[-1]))
    mismatch = step_mismatch_pct(ref_e, fb_e, ref_m, fb_m, TR_OFFSET, least=TR_CYCLES)
    _, e_m, _ = phase_errors(ref_m, fb_m)
    for k, (a, b) in enumerate(zip(e, e_m)):
        print(f"tr_error{k}_ps = {a * 1e12:.2f}")
        print(f"tr_model_error{k}_ps = {b * 1e12:.2f}")
    print("loop: step_mismatch_pct is the transistor run against the model (model/step.py) on the "
          "run's reference edges, started from its first feedback edge, vhold and tr_start_mhz, with "
          "this bench's pump current and filter and the held level's Kvco (tr_kvco_mhz_per_v)")
    print(f"step_mismatch_pct = {mismatch:.2f}")

    # reference spur: the final cycles' ripple on vctrl and the rail through Kvco and Kvdd
    if ref_e.size < SPUR_CYCLES + 3:
        raise MeasureError(f"loop.txt: {ref_e.size} reference edges, {SPUR_CYCLES + 3} needed for the spur")
    spur, k, a_c, a_r = ripple_spur_dbc(t, w["v(vctrl)"], w["v(vreg)"], kvco_level, kvdd, F_REF,
                                        ref_e[-SPUR_CYCLES:], 1 / F_TARGET)
    print(f"loop: ref_spur_dbc is of the transistor run, from the 25 MHz ripple of vctrl and vreg in "
          f"the worst of the reference cycles centred on its final {SPUR_CYCLES} reference edges, "
          "through tr_kvco_mhz_per_v and tr_kvdd_mhz_per_v")
    print(f"tr_spur_edge = {ref_e.size - SPUR_CYCLES + k}")
    print(f"tr_ripple_vctrl_uv = {abs(a_c) * 1e6:.2f}")
    print(f"tr_ripple_vreg_uv = {abs(a_r) * 1e6:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    for name, seconds in times.items():
        print(f"loop_wall_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    runner.run_main("loop", main)
