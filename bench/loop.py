# ------------------------------------------------------------------------------------------------
# loop.py: closed-loop bench, settling run and transistor run
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import (  # noqa: E402
    correction_pct, correction_sign, count_errors, phase_errors, settling_figures, step_mismatch_pct,
)
from measure.waves import MeasureError, edges, mean_power, read_wrdata  # noqa: E402
from model import budget, fit, step  # noqa: E402
import runner  # noqa: E402
from runner import env  # noqa: E402

F_TARGET = 800e6      # 25 MHz x 32
F_REF = 25e6
N = 32
T_START = 20e-9       # the ring starts from its operating point
SETTLE = 6e-9         # skipped at the start of each window
T_BAND = 36e-9        # band windows: five rising edges down to about 140 MHz
T_SEG = 16e-9         # fine and control windows, near 800 MHz
V0, DV = 0.55, 0.10   # control steps: 0.55 .. 0.95 V
V_STEPS = [V0 + k * DV for k in range(5)]
T_FB0 = 15e-9         # settling run: first feedback edge
T_REF_LATE = 1e-9     # settling run: the phase step, the reference this much after it
T_STOP = 5.0e-6       # settling run: at least 5 us
T_STEP = 40e-12       # settling run: largest step (10 ps gives the same errors within 3 ps)
LAST = 20             # final reference cycles of the lock figures
T_FIRST = 100e-9      # transistor run: the short run that finds the first feedback edge
TR_OFFSET = 200e-12   # transistor run: the reference this much after the first feedback edge
TR_CYCLES = 10        # transistor run: reference cycles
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


def ngspice(deck: Path, work: Path) -> float:
    """Run one deck in work; return its wall time."""
    return runner.ngspice(deck, work)[1]


def window_frequencies(path: Path, vector: str, level: float, windows: int, t_seg: float,
                       t_start: float = T_START) -> list[float]:
    """Mean frequency of the rising edges inside each window [t_start + k t_seg + SETTLE, t_start + (k+1) t_seg]."""
    t, waves = read_wrdata(path, [vector])
    rise = edges(t, waves[vector], level, rising=True)
    result = []
    for k in range(windows):
        a, b = t_start + k * t_seg, t_start + (k + 1) * t_seg
        inside = rise[(rise >= a + SETTLE) & (rise <= b)]
        if inside.size < 5:
            raise MeasureError(f"{path.name}: window {k} holds {inside.size} edges: the ring does not run there")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def window_means(path: Path, vector: str, windows: int, t_seg: float, t_start: float = T_START) -> list[float]:
    """Mean of a vector over the settled part of each window."""
    t, waves = read_wrdata(path, [vector])
    result = []
    for k in range(windows):
        a, b = t_start + k * t_seg + SETTLE, t_start + (k + 1) * t_seg
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{path.name}: window {k} holds no samples of {vector}")
        result.append(float(np.trapezoid(waves[vector][inside], t[inside]) / (t[inside][-1] - t[inside][0])))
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


def main() -> None:
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    level = vdd / 2
    times = {}

    # characterisation: ring, regulator and their loads on transistors
    times["char"] = ngspice(compose("loop_char.spice", {"tstart": T_START, "tseg": T_BAND}, work), work)
    bands = window_frequencies(work / "char.txt", "v(ck)", level, 8, T_BAND)
    band = nearest_index(bands, F_TARGET)
    for b, f in enumerate(bands):
        print(f"char_band{b}_vmid_mhz = {f / 1e6:.2f}")
    bits = {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}

    times["fine"] = ngspice(compose("loop_fine.spice", {"tstart": T_START, "tseg": T_SEG, **bits}, work), work)
    fines = window_frequencies(work / "fine.txt", "v(ck)", level, 8, T_SEG)
    nfine = nearest_index(fines, F_TARGET)
    for n, f in enumerate(fines):
        print(f"char_fine{n}_vmid_mhz = {f / 1e6:.2f}")
    codes = {**bits, "nfine": nfine}

    params = {"tstart": T_START, "tseg": T_SEG, "v0": V0, "dv": DV, **codes}
    times["vctrl"] = ngspice(compose("loop_vctrl.spice", params, work), work)
    freqs = window_frequencies(work / "vctrl.txt", "v(ck)", level, len(V_STEPS), T_SEG)
    vpre, kvco = crossing(V_STEPS, freqs, F_TARGET)
    ring_a = np.interp(vpre, V_STEPS, window_means(work / "vctrl.txt", "i(vim)", len(V_STEPS), T_SEG))
    print(f"loop_band = {band}")
    print(f"loop_fine = {nfine}")
    print(f"loop_vpre_v = {vpre:.4f}")
    print(f"loop_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_ring_ma = {ring_a * 1e3:.3f}")
    if not ring_a > 0:
        raise MeasureError("the ring draws no current from the rail at vpre")

    # settling run: the lock figures
    settle = {"vpre": vpre, "iring": ring_a, "ftgt": F_TARGET, "tfb0": T_FB0, "tlate": T_REF_LATE,
              "tstop": T_STOP, "tstep": T_STEP,
              **tuning_table(V_STEPS, freqs)}
    times["settle"] = ngspice(compose("loop_settle.spice", settle, work), work)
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
    c1lock = float(w["v(c1)"][-1])
    print("loop: lock_error_ps, static_phase_error_ps and ref_spur_dbc are of the settling run "
          "(ring and dividers behavioural; regulator, pfd, pump, filter and vwin on transistors)")
    print(f"lock_error_ps = {lock['lock_error_ps']:.3f}")
    print(f"static_phase_error_ps = {lock['static_phase_error_ps']:.3f}")
    print(f"ref_spur_dbc = {lock['ref_spur_dbc']:.2f}")
    print(f"settle_spread_pp_ps = {lock['spread_pp_ps']:.3f}")
    print(f"settle_step_ps = {T_STEP * 1e12:.1f}")
    print(f"settle_start_drift_mv = {drift * 1e3:.3f}")
    print(f"settle_vctrl_v = {vlock:.4f}")

    # the model on the same phase step: pump and filter at vpre, the ring's slope there
    log, times["pump"] = runner.ngspice(compose("loop_pump.spice", {"vpre": vpre, "iring": ring_a}, work), work)
    icp = float(np.mean(fit.echo_values(log, "pump_icp", 2)))
    r_lpf, c1_lpf, c2_lpf = fit.lpf_from_impedance(complex(*fit.echo_values(log, "lpf_z1k", 2)), 1e3,
                                                   complex(*fit.echo_values(log, "lpf_z10m", 2)), 1e7)
    model_loop = budget.Loop(icp=icp, r=r_lpf, c1=c1_lpf, c2=c2_lpf, kvco=kvco, n=N)
    ref_s, fb_s = edges(t, w["v(ref)"], level), edges(t, w["v(fb)"], level)
    ref_m, fb_m = step.step_response(model_loop, ref_s, float(fb_s[0]), F_TARGET, vpre, T_STOP)
    mismatch = step_mismatch_pct(ref_s, fb_s, ref_m, fb_m, T_REF_LATE)
    print("loop: step_mismatch_pct is the settling run against the model (model/step.py) on the same "
          "reference edges, with this bench's pump current, filter and Kvco at vpre")
    print(f"model_icp_ua = {icp * 1e6:.3f}")
    print(f"model_lpf_r_kohm = {r_lpf / 1e3:.3f}")
    print(f"model_lpf_c1_pf = {c1_lpf * 1e12:.3f}")
    print(f"model_lpf_c2_pf = {c2_lpf * 1e12:.3f}")
    print(f"model_bw_mhz = {budget.bandwidth(model_loop) / 1e6:.3f}")
    print(f"step_mismatch_pct = {mismatch:.2f}")

    # transistor run: the whole level, started at the settled filter voltage
    held = {**codes, "vpre": vlock, "vc1": c1lock, "tref0": 1.0}
    times["op"] = ngspice(compose("loop_op.spice", held, work), work)
    times["first"] = ngspice(compose("loop_run.spice", {**codes, "tref0": 1.0, "tstop": T_FIRST}, work), work)
    t, w = read_wrdata(work / "loop.txt", ["v(fb)"])
    fb = edges(t, w["v(fb)"], level)
    fb = fb[fb > 20.1e-9]  # after the counter's reset (loop_level.spice)
    if fb.size == 0:
        raise MeasureError(f"no feedback edge in the first {T_FIRST * 1e9:.0f} ns")
    (work / "loop.txt").rename(work / "first.txt")
    tref0 = fb[0] + TR_OFFSET
    tstop = tref0 + (TR_CYCLES + 0.5) / F_REF
    times["transistor"] = ngspice(compose("loop_run.spice", {**codes, "tref0": tref0, "tstop": tstop}, work), work)
    t, w = read_wrdata(work / "loop.txt", ["v(ref)", "v(fb)", "v(clk_out)", "i(vsup)", "v(vctrl)"])
    ref_e, fb_e, out_e = (edges(t, w[v], level) for v in ("v(ref)", "v(fb)", "v(clk_out)"))
    fb_e = fb_e[fb_e > 20.1e-9]
    bad = count_errors(fb_e, out_e[out_e > fb_e[0] - 2e-9], N)
    pull, e0, e_end = correction_pct(ref_e, fb_e)
    wrong, dv, e_mean = correction_sign(ref_e, fb_e, t, w["v(vctrl)"])
    _, e, _ = phase_errors(ref_e, fb_e)
    power = mean_power(t, w["i(vsup)"], vdd, tref0, tref0 + TR_CYCLES / F_REF, F_REF)
    print("loop: tr_* and power_mw are of the transistor run (the whole level on transistors, "
          f"{TR_CYCLES} reference cycles from the settled filter voltage, the reference "
          f"{TR_OFFSET * 1e12:.0f} ps after the feedback)")
    print(f"tr_cycles = {e.size}")
    print(f"tr_count_errors = {bad}")
    print(f"tr_first_error_ps = {e0 * 1e12:.2f}")
    print(f"tr_last_error_ps = {e_end * 1e12:.2f}")
    print(f"tr_mean_error_ps = {e_mean * 1e12:.2f}")
    print(f"tr_vctrl_change_mv = {dv * 1e3:.3f}")
    print(f"tr_wrong_sign = {wrong}")
    print(f"tr_correction_pct = {pull:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    for name, seconds in times.items():
        print(f"loop_wall_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    runner.run_main("loop", main)
