# ------------------------------------------------------------------------------------------------
# fit.py: model parameters from the block runs
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, edges

# one number as ngspice prints it
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")

# names of the parameter file, in its order (model/corner.svh describes them)
PARAMETERS = (
    ["CORNER_TEMP_C", "CORNER_VDD_V"]
    + [f"RING_F_BAND{b}_MHZ" for b in range(8)]
    + [f"RING_KVCO_BAND{b}_MHZ_V" for b in range(8)]
    + ["RING_FINE_STEP_PCT", "RING_DRIFT_PCT_PER_C", "RING_KVDD_BAND0_MHZ_V",
       "RING_KVDD_BAND7_MHZ_V",
       "VWIN_VLO_V", "VWIN_VHI_V", "VWIN_HYST_V", "VWIN_VMID_V",
       "CP_IUNIT_UA", "CP_QNET_FC", "CP_LEAK_NA", "CP_PRESET_R_KOHM",
       "LPF_R_KOHM", "LPF_C1_PF", "LPF_C2_PF", "PFD_RESET_PS", "PFD_LW_DELAY_NS",
       "DLY_D2S_PS", "DLY_D2S_KVDD_PS_V", "DLY_DIV2_PS", "DLY_DIV2_KVDD_PS_V",
       "DLY_RETIME_PS", "DLY_RETIME_KVDD_PS_V",
       "REG_VREG_V", "REG_SS0_V", "REG_SS1_V", "REG_SS2_V", "REG_BYP_DROP_MV", "REG_TAU_NS"]
)


# ---- tables -------------------------------------------------------------------------------------
def read_table(path, scale: str, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """A wrdata table whose first column is `scale` (frequency, v-sweep, time); columns by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [h.lower() for h in lines[0].split()]
    if not header or header[0] != scale.lower():
        raise MeasureError(f"{path}:1: the first column is not '{scale}'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}:1: a name repeats in the header")
    missing = [n for n in names if n.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not all(_NUMBER.match(f) for f in fields):
            raise MeasureError(f"{path}:{lineno}: not a row of {len(header)} numbers")
        rows.append([float(f) for f in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a number out of range")
    return data[:, 0], {n: data[:, header.index(n.lower())] for n in names}


def echo_values(log: str, name: str, count: int) -> list[float]:
    """The numbers of the last `name = a b ...` line that a deck echoed."""
    found = None
    for line in log.splitlines():
        if line.strip().startswith(name + " ="):
            found = line.split("=", 1)[1].split()
    if found is None:
        raise MeasureError(f"the deck printed no '{name}'")
    if len(found) != count or not all(_NUMBER.match(f) for f in found):
        raise MeasureError(f"'{name}' holds {found}, not {count} numbers")
    values = [float(f) for f in found]
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"'{name}' is not finite")
    return values


# ---- edges, frequency, delay --------------------------------------------------------------------
def window_frequency(t, x, start: float, stop: float) -> float | None:
    """Mean frequency of the rising zero crossings of x in [start, stop]; None when fewer than two."""
    rise = edges(t, x, 0.0, rising=True)
    inside = rise[(rise >= start) & (rise <= stop)]
    if inside.size < 2:
        return None
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_drift(t, x, start: float, stop: float) -> float:
    """Frequency over the later half of a window's rising crossings against the earlier half, less
    one (the middle crossing is shared when their count is odd): what is still settling."""
    rise = edges(t, x, 0.0, rising=True)
    inside = rise[(rise >= start) & (rise <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three rising edges in [{start:.4g}, {stop:.4g}] s")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if inside[0] - start > 2 * period or stop - inside[-1] > 2 * period:
        raise MeasureError(f"the wave stops or starts inside [{start:.4g}, {stop:.4g}] s")
    half = (inside.size + 1) // 2
    early, late = inside[:half], inside[-half:]
    return (early[-1] - early[0]) / (late[-1] - late[0]) - 1


def control_lag(t, x, t_step: float, stop: float, before: float, tail: float):
    """Mean delay of the frequency's response to a control step at t_step: with f0 the frequency
    over [t_step - before, t_step] and f1 over [stop - tail, stop],

        tau = integral from t_step to stop of (f1 - f(t)) dt / (f1 - f0),

    the integral of f being the count of rising crossings (interpolated in between). A first-order
    lag gives its time constant, a dead time its length. Returns (tau, f0, f1)."""
    rise = edges(t, x, 0.0, rising=True)
    f0 = window_frequency(t, x, t_step - before, t_step)
    f1 = window_frequency(t, x, stop - tail, stop)
    if f0 is None or f1 is None:
        raise MeasureError(f"fewer than two rising edges before {t_step:.4g} s or before {stop:.4g} s")
    k0 = np.searchsorted(rise, t_step)
    inside = rise[(rise > t_step) & (rise <= stop)]
    if k0 < 1 or inside.size < 3 or stop - inside[-1] > 2 / f1:
        raise MeasureError(f"the wave stops or starts near the step at {t_step:.4g} s")
    # cycles from t_step to the last edge: the part of the period that holds t_step, then whole ones
    first = (rise[k0] - t_step) / (rise[k0] - rise[k0 - 1])
    cycles = first + inside.size - 1
    span = inside[-1] - t_step
    if abs(f1 - f0) < 1e-3 * f1:
        raise MeasureError(f"the step moves the frequency by only {abs(f1 - f0) / f1 * 100:.3f} %")
    return float((f1 * span - cycles) / (f1 - f0)), float(f0), float(f1)


def settling_time(t, x, t_step: float, stop: float, tail: float, tol: float) -> float:
    """Time from t_step after which every period's frequency stays within tol (a fraction) of the
    frequency over [stop - tail, stop]: how long a step of the ring's codes or control takes."""
    rise = edges(t, x, 0.0, rising=True)
    f1 = window_frequency(t, x, stop - tail, stop)
    inside = rise[(rise > t_step) & (rise <= stop)]
    if f1 is None or inside.size < 4 or stop - inside[-1] > 2 / f1:
        raise MeasureError(f"the wave stops or starts after the step at {t_step:.4g} s")
    before = window_frequency(t, x, stop - 2 * tail, stop - tail)
    if before is None or abs(before / f1 - 1) > tol / 2:
        raise MeasureError(f"the frequency still moves by {stop:.4g} s")
    f = 1 / np.diff(inside)
    out = np.flatnonzero(np.abs(f / f1 - 1) > tol)
    if out.size and inside[out[-1] + 1] > stop - tail:
        raise MeasureError(f"the frequency does not settle within {tol * 100:g} % by {stop:.4g} s")
    return float(inside[out[-1] + 1] - t_step) if out.size else 0.0


def supply_gain(t, x, nominal: tuple[float, float], stepped: tuple[float, float], dv: float) -> float:
    """Frequency change of the wave x from the window `nominal` to the window `stepped`, over the
    supply step dv between them (Hz/V)."""
    if dv == 0 or not math.isfinite(dv):
        raise MeasureError("a supply step of no voltage")
    f0, f1 = window_frequency(t, x, *nominal), window_frequency(t, x, *stepped)
    if f0 is None or f1 is None:
        raise MeasureError("the wave has fewer than two rising edges in a supply window")
    return (f1 - f0) / dv


def edge_delays(source, target, start: float, stop: float) -> np.ndarray:
    """For each target edge in [start, stop], its time after the latest source edge before it."""
    source = np.asarray(source, dtype=float)
    target = np.asarray(target, dtype=float)
    target = target[(target >= start) & (target <= stop)]
    k = np.searchsorted(source, target) - 1
    keep = k >= 0
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two edge pairs in [{start:.4g}, {stop:.4g}] s")
    return target[keep] - source[k[keep]]


def stage_delay(t, src, dst, levels_src: list[float], levels_dst: list[float],
                windows: list[tuple[float, float]]) -> list[float]:
    """Mean delay from src to dst's rising edges in each window, each read at its own levels. The
    source edge (rising or falling) is the one that gives the shorter delay in the first window,
    and is kept for all."""
    if not (len(levels_src) == len(levels_dst) == len(windows) >= 1):
        raise MeasureError("one source level, one target level and one window each")
    result = []
    rising = None
    for (a, b), ls, ld in zip(windows, levels_src, levels_dst):
        dst_rise = edges(t, dst, ld, rising=True)
        if rising is None:
            first = [float(np.mean(edge_delays(edges(t, src, ls, rising=r), dst_rise, a, b)))
                     for r in (True, False)]
            rising = first[0] <= first[1]
        result.append(float(np.mean(edge_delays(edges(t, src, ls, rising=rising), dst_rise, a, b))))
    return result


def overlap(t, a, b, level: float, start: float, stop: float) -> float:
    """Time for which a and b are both above level in [start, stop]: from the later of their
    rising crossings to the earlier of their falling ones, each interpolated."""
    def pulse(x):
        rise = edges(t, x, level, rising=True)
        rise = rise[(rise >= start) & (rise <= stop)]
        if rise.size == 0:
            raise MeasureError("no pulse in the window")
        fall = edges(t, x, level, rising=False)
        fall = fall[fall > rise[0]]
        if fall.size == 0 or fall[0] > stop:
            raise MeasureError("a pulse does not end in the window")
        return rise[0], fall[0]

    (ra, fa), (rb, fb) = pulse(a), pulse(b)
    return max(0.0, min(fa, fb) - max(ra, rb))


# ---- ring ---------------------------------------------------------------------------------------
def crossing_vctrl(vs, fs, target: float) -> tuple[float, float] | None:
    """vctrl where f(vctrl) (piecewise linear, rising) meets target, and the slope there."""
    vs = np.asarray(vs, dtype=float)
    fs = np.asarray(fs, dtype=float)
    if vs.size < 2 or np.any(np.diff(vs) <= 0):
        raise MeasureError("the control points must rise")
    for k in range(vs.size - 1):
        if fs[k + 1] <= fs[k]:
            continue
        if fs[k] <= target <= fs[k + 1]:
            slope = (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])
            return float(vs[k] + (target - fs[k]) / slope), float(slope)
    return None


def slope_near(vs, fs, v0: float, half: float = 0.1) -> float:
    """Least-squares slope of f against vctrl over the points within `half` of v0."""
    vs = np.asarray(vs, dtype=float)
    fs = np.asarray(fs, dtype=float)
    near = np.abs(vs - v0) <= half + 1e-9
    if np.count_nonzero(near) < 2:
        raise MeasureError(f"fewer than two control points within {half} V of {v0:.3f} V")
    return float(np.polyfit(vs[near], fs[near], 1)[0])


def pin_capacitance(t, i, x, before: tuple[float, float], after: tuple[float, float],
                    dv: float) -> float:
    """Charge a pin takes for a step dv of its voltage, over dv (F). i is the current into the pin,
    x a wave of the running ring; the charge is averaged over whole ring periods in a window
    before and one after the step, and the mean current of those periods (leakage) taken out."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.size < 3:
        raise MeasureError("time and current must match, three samples or more")
    if dv == 0 or not math.isfinite(dv):
        raise MeasureError("a pin step of no voltage")
    if not np.all(np.isfinite(i)):
        raise MeasureError("the pin current is not finite")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    rise = edges(t, x, 0.0, rising=True)

    def whole(a, b):
        inside = rise[(rise >= a) & (rise <= b)]
        if inside.size < 2:
            raise MeasureError(f"fewer than two ring periods in [{a:.4g}, {b:.4g}] s")
        ta, tb = inside[0], inside[-1]
        grid = np.linspace(ta, tb, 2001)
        q = np.interp(grid, t, charge)
        mean_q = float(np.trapezoid(q, grid) / (tb - ta))
        mean_i = float((np.interp(tb, t, charge) - np.interp(ta, t, charge)) / (tb - ta))
        return (ta + tb) / 2, mean_q, mean_i

    t0, q0, i0 = whole(*before)
    t1, q1, i1 = whole(*after)
    return (q1 - q0 - (i0 + i1) / 2 * (t1 - t0)) / dv


def search_band(f_vmid: list[float | None], target: float) -> int:
    """The band nearest the target at the search point; on a tie, the lower band."""
    known = [(abs(f - target), b) for b, f in enumerate(f_vmid) if f is not None]
    if not known:
        raise MeasureError("no band runs at the search point")
    return min(known)[1]


# ---- impulse sensitivity ------------------------------------------------------------------------
def isf_from_kicks(crossings, kicks, charge: float, after: int = 3):
    """Phase (0..1 of a period after a rising crossing) and sensitivity h = dphi / dq (rad/C) of
    each kick. The edge `after` periods on is compared with its place extrapolated from the two
    periods before the kick; a late edge is a phase lag, so h < 0."""
    c = np.asarray(crossings, dtype=float)
    if charge == 0:
        raise MeasureError("a kick of no charge")
    phase, h = [], []
    for tk in kicks:
        i0 = int(np.searchsorted(c, tk)) - 1
        if i0 < 2 or i0 + after >= c.size:
            raise MeasureError(f"the kick at {tk:.4g} s lacks crossings around it")
        period = (c[i0] - c[i0 - 2]) / 2
        shift = c[i0 + after] - (c[i0] + after * period)
        phase.append(((tk - c[i0]) / period) % 1.0)
        h.append(-2 * math.pi * shift / period / charge)
    return np.array(phase), np.array(h)


def fourier_fit(phase, values, harmonics: int = 6):
    """Coefficients of a Fourier series in phase (turns) fitted by least squares."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.size < 2 * harmonics + 1:
        raise MeasureError(f"{phase.size} samples cannot fit {harmonics} harmonics")
    basis = _fourier_basis(phase, harmonics)
    coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coef


def fourier_eval(coef, phase):
    harmonics = (len(coef) - 1) // 2
    return _fourier_basis(np.asarray(phase, dtype=float), harmonics) @ coef


def _fourier_basis(phase, harmonics):
    cols = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(2 * math.pi * n * phase), np.sin(2 * math.pi * n * phase)]
    return np.column_stack(cols)


def white_flicker(f, s) -> tuple[float, float]:
    """S(f) = W + F / f fitted to a noise density (A^2/Hz) on relative error; (W, F), each >= 0."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 or np.any(f <= 0) or np.any(s <= 0):
        raise MeasureError("a noise density needs two or more positive points")
    basis = np.column_stack((np.ones_like(f), 1 / f)) / s[:, None]
    coef, *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    return max(float(coef[0]), 0.0), max(float(coef[1]), 0.0)


# ---- filter, regulator, window ------------------------------------------------------------------
def lpf_from_impedance(z_low: complex, f_low: float, z_high: complex, f_high: float):
    """R, C1, C2 of the filter (R and C1 in series, C2 across) from its impedance at a frequency
    far below its zero and one well above it."""
    if z_low == 0 or z_high == 0:
        raise MeasureError("a filter impedance of zero")
    w1, w2 = 2 * math.pi * f_low, 2 * math.pi * f_high
    y1, y2 = 1 / z_low, 1 / z_high
    if not (y1.imag > 0 and y2.real > 0 and y2.imag > 0):
        raise MeasureError("the filter's admittance is not that of R, C1 and C2")
    # Y = j w C2 + j w C1 / (1 + j a), a = w R C1: Re Y2 = a2^2 / (R (1 + a2^2)),
    # Im Y2 = w2 (C2 + C1 / (1 + a2^2)), Im Y1 = w1 (C2 + C1 / (1 + a1^2))
    r, c2 = 1 / y2.real, y2.imag / w2
    c1 = y1.imag / w1 - c2
    for _ in range(50):
        a1, a2 = w1 * r * c1, w2 * r * c1
        r = a2 ** 2 / ((1 + a2 ** 2) * y2.real)
        c2 = y2.imag / w2 - c1 / (1 + a2 ** 2)
        c1 = (y1.imag / w1 - c2) * (1 + a1 ** 2)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the filter's fit is not physical: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def threshold(t, vctrl, wave, level: float, rising: bool, start: float, stop: float) -> float:
    """vctrl at the first crossing of wave through level, in the given direction, in [start, stop]."""
    crossing = edges(t, wave, level, rising=rising)
    crossing = crossing[(crossing >= start) & (crossing <= stop)]
    if crossing.size == 0:
        raise MeasureError("the comparator never switched over the ramp")
    return float(np.interp(crossing[0], t, vctrl))


def settling_tau(t, v, t_step: float) -> float:
    """Time from t_step until v has covered 63.2% of its change (final value: the last tenth)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = t < t_step
    tail = t >= t[-1] - 0.1 * (t[-1] - t_step)
    if np.count_nonzero(before) < 1 or np.count_nonzero(tail) < 1:
        raise MeasureError("no samples before the step or at the end")
    v0, v1 = v[before][-1], float(np.mean(v[tail]))
    if abs(v1 - v0) < 1e-4:
        raise MeasureError("the rail did not move on the step")
    frac = (v - v0) / (v1 - v0)
    after = np.flatnonzero((t > t_step) & (frac >= 1 - math.exp(-1)))
    if after.size == 0:
        raise MeasureError("the rail never covered 63% of its step")
    return float(t[after[0]] - t_step)


# ---- parameter file -----------------------------------------------------------------------------
def write_parameters(path, corner: str, values: dict[str, float], sources: list[str]) -> None:
    """Write the parameter file of the real-number model (the format of model/corner.svh)."""
    missing = [n for n in PARAMETERS if n not in values]
    if missing:
        raise MeasureError(f"parameters not fitted: {', '.join(missing)}")
    bad = [n for n in PARAMETERS if not math.isfinite(values[n])]
    if bad:
        raise MeasureError(f"parameters not finite: {', '.join(bad)}")
    name = Path(path).name
    rule = "// " + "-" * 93
    lines = [rule, f"// {name}: real-number model parameters, {corner} corner", rule,
             "// Written by model/fit.py from the model bench's block runs at this corner:"]
    lines += [f"//   {s}" for s in sources]
    lines.append(rule)
    for n in PARAMETERS:
        text = f"{values[n]:.6g}"
        if "." not in text and "e" not in text:
            text += ".0"
        lines.append(f"`define {n:<22} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path) -> dict[str, float]:
    """The `define values of a parameter file; every name of PARAMETERS must be there."""
    values = {}
    for lineno, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] != "`define" or not _NUMBER.match(fields[2]):
            raise MeasureError(f"{path}:{lineno}: not a `define NAME number line")
        values[fields[1]] = float(fields[2])
    missing = [n for n in PARAMETERS if n not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values
