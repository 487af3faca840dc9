# ---------------------------------------------------------------------------------------------
# loop.py: phase error, lock figures and their command line
# ---------------------------------------------------------------------------------------------
"""Command line:

    python3 -m measure.loop DATAFILE --ref NAME --fb NAME --out NAME --isup NAME \\
        --vdd 1.8 --vlevel 0.9 --fref 25e6 --last 20 --settle-from SECONDS

prints, one a line and only when all four could be computed:
    lock_error_ps = X            largest |t_fb - t_ref| over the final --last reference cycles
    static_phase_error_ps = X    mean of t_fb - t_ref over them (positive: feedback late)
    ref_spur_dbc = X             20 log10(beta / 2), beta the output phase deviation at fref
    power_mw = X                 mean power delivered by the supply over whole reference cycles
and exits non-zero with a message on standard error on any input it cannot measure.
"""

from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from measure.tie import spur_dbc, tie
from measure.waves import MeasureError, edges, mean_power, read_wrdata


def _check_train(e, what: str) -> np.ndarray:
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size < 1:
        raise MeasureError(f"no {what} edges")
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasureError(f"{what} edge times must be finite and increase")
    return e


def phase_errors(ref_edges, fb_edges) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Phase error at each reference rising edge: e_i = t_fb(j_i) - t_ref(i), positive = fb late.

    j_i is the feedback edge nearest to t_ref(i). A reference edge outside the span of the
    feedback edges [t_fb(0), t_fb(last)] has no sure nearest partner (it may lie beyond the data)
    and is left out. Returns (t_ref, e, j) for the reference edges kept.
    """
    ref = _check_train(ref_edges, "reference")
    fb = _check_train(fb_edges, "feedback")
    ref = ref[(ref >= fb[0]) & (ref <= fb[-1])]
    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    j = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    return ref, fb[j] - ref, j


def final_errors(ref_edges, fb_edges, last: int = 20, t_from: float | None = None) -> np.ndarray:
    """Phase errors e_i (seconds, positive = fb late) of the final `last` reference cycles.

    Over the last K = last paired reference edges (phase_errors), all at or after t_from when
    given. Their feedback partners must be K consecutive feedback edges (one a reference cycle): a
    repeated or skipped partner means a cycle slip or a wrong division and is refused.
    """
    if not (isinstance(last, (int, np.integer)) and last >= 1):
        raise MeasureError("the number of final cycles must be a positive integer")
    t_ref, e, j = phase_errors(ref_edges, fb_edges)
    if t_from is not None:
        keep = t_ref >= t_from
        t_ref, e, j = t_ref[keep], e[keep], j[keep]
    if e.size < last:
        raise MeasureError(
            f"only {e.size} reference edges with a feedback partner"
            + (f" after {t_from:.6g} s" if t_from is not None else "")
            + f", {last} needed"
        )
    e, j = e[-last:], j[-last:]
    if np.any(np.diff(j) != 1):
        raise MeasureError(
            f"over the final {last} reference cycles the nearest feedback edges are not one a "
            "cycle "
            "(a cycle slip or a wrong division)"
        )
    return e


def lock_figures(ref_edges, fb_edges, last: int = 20, t_from: float | None = None):
    """(lock_error, static_phase_error) in seconds over the final `last` reference cycles.

        lock_error = max_i |e_i|,   static_phase_error = (1 / K) sum_i e_i,   K = last
    """
    e = final_errors(ref_edges, fb_edges, last, t_from)
    return float(np.max(np.abs(e))), float(np.mean(e))


def error_spread(ref_edges, fb_edges, last: int = 20, t_from: float | None = None) -> float:
    """Peak-to-peak spread max_i e_i - min_i e_i (seconds) of the final `last` phase errors."""
    e = final_errors(ref_edges, fb_edges, last, t_from)
    return float(np.max(e) - np.min(e))


def phase_edges(t, cycles) -> np.ndarray:
    """Rising edges of the clock whose accumulated phase, in cycles, is `cycles`: the times at
    which it passes each whole number, by linear interpolation between the samples.
    """
    t = np.asarray(t, dtype=float)
    c = np.asarray(cycles, dtype=float)
    if t.ndim != 1 or t.shape != c.shape or t.size < 2:
        raise MeasureError("time and phase must be 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(c))):
        raise MeasureError("a phase sample is not finite")
    if np.any(np.diff(t) < 0) or np.any(np.diff(c) < 0):
        raise MeasureError("the phase must not fall (a clock runs forward) nor time run backwards")
    whole = np.arange(math.ceil(c[0]), math.floor(c[-1]) + 1, dtype=float)
    if whole.size < 2:
        raise MeasureError("the phase passes fewer than two whole cycles")
    keep = np.concatenate(([True], np.diff(c) > 0))
    return np.interp(whole, c[keep], t[keep])


def count_errors(fb_edges, out_edges, n: int) -> int:
    """Feedback periods [t_fb(i), t_fb(i+1)) that do not hold exactly n output rising edges."""
    fb = _check_train(fb_edges, "feedback")
    out = _check_train(out_edges, "output")
    if fb.size < 2:
        raise MeasureError("fewer than two feedback edges: no period to count")
    if not (isinstance(n, (int, np.integer)) and n >= 1):
        raise MeasureError("the division ratio must be a positive integer")
    if out[0] > fb[0] or out[-1] < fb[-1]:
        raise MeasureError("the output edges do not span the feedback periods")
    held = np.diff(np.searchsorted(out, fb, side="left"))
    return int(np.count_nonzero(held != n))


def correction_pct(ref_edges, fb_edges, last: int = 3) -> tuple[float, float, float]:
    """How far the loop pulls a phase error back, from its first to its last reference cycles.

        correction = 100 (|e_0| - |mean(e_last)|) / |e_0|,

    e_0 the first paired phase error (phase_errors) and e_last the final `last` ones: positive
    when the error shrinks (a correction of the right sign), negative when it grows. Returns
    (correction in %, e_0 in s, mean of e_last in s).
    """
    _, e, _ = phase_errors(ref_edges, fb_edges)
    if e.size < last + 1:
        raise MeasureError(f"only {e.size} paired reference edges, {last + 1} needed")
    if e[0] == 0:
        raise MeasureError("the first phase error is zero: no correction to read")
    end = float(np.mean(e[-last:]))
    return 100 * (abs(e[0]) - abs(end)) / abs(e[0]), float(e[0]), end


def correction_sign(ref_edges, fb_edges, t, vctrl, lead: float = 2e-9) -> tuple[int, float, float]:
    """Whether the control voltage moves the way that pulls the phase error back.

    e is the mean paired phase error (phase_errors; positive: feedback late) and dv the change of
    vctrl from `lead` before the first paired reference edge to `lead` before the last. A late
    feedback must raise vctrl (a faster ring) and an early one lower it: the sign is right when
    dv and e have one sign. Returns (1 if the sign is wrong or dv is zero else 0, dv in V, e in s).
    """
    t_ref, e, _ = phase_errors(ref_edges, fb_edges)
    if e.size < 2:
        raise MeasureError("fewer than two paired reference edges: no change of vctrl to read")
    t = np.asarray(t, dtype=float)
    v = np.asarray(vctrl, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time and vctrl must be finite 1-D arrays of one length")
    a, b = t_ref[0] - lead, t_ref[-1] - lead
    if a < t[0] or b > t[-1]:
        raise MeasureError("the vctrl samples do not span the reference edges")
    dv = float(np.interp(b, t, v) - np.interp(a, t, v))
    mean = float(np.mean(e))
    if mean == 0:
        raise MeasureError("the mean phase error is zero: no sign to check")
    return (0 if dv * mean > 0 else 1), dv, mean


def step_mismatch_pct(ref_a, fb_a, ref_b, fb_b, step: float, least: int = 20) -> float:
    """Largest |e_a - e_b| over the reference edges that both runs hold, as a share (%) of the step.

    e is each run's phase error at its reference edges (phase_errors); a reference edge of one run
    pairs with the other's within 1% of a reference period. At least `least` pairs are needed.
    """
    if not (math.isfinite(step) and step > 0):
        raise MeasureError("the phase step must be a positive time")
    ta, ea, _ = phase_errors(ref_a, fb_a)
    tb, eb, _ = phase_errors(ref_b, fb_b)
    if ta.size < 2 or tb.size < 2:
        raise MeasureError("each run needs two or more reference edges with a feedback partner")
    tol = 0.01 * float(np.median(np.diff(ta)))
    at = np.clip(np.searchsorted(tb, ta), 1, tb.size - 1)
    near = np.where(np.abs(tb[at - 1] - ta) <= np.abs(tb[at] - ta), at - 1, at)
    paired = np.abs(tb[near] - ta) <= tol
    if np.count_nonzero(paired) < least:
        raise MeasureError(f"only {np.count_nonzero(paired)} reference edges pair between the runs, "
                           f"{least} needed")
    return float(np.max(np.abs(ea[paired] - eb[near[paired]])) / step * 100)


def start_error_pct(e0: float, step: float) -> float:
    """The first cycle's phase error against the intended step: 100 |e0 - step| / |step|."""
    if not (math.isfinite(e0) and math.isfinite(step)):
        raise MeasureError("the first error and the step must be finite")
    if step == 0:
        raise MeasureError("the intended step is zero: no share to read")
    return 100 * abs(e0 - step) / abs(step)


def cycle_mean(t, v, clock_edges, start: float, stop: float) -> float:
    """Mean of v over the whole clock periods between the first clock edge at or after start and
    the last at or before stop, so that the clock's own ripple on v averages out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time and the vector must be finite 1-D arrays of one length")
    clock = _check_train(clock_edges, "clock")
    inside = clock[(clock >= start) & (clock <= stop)]
    if inside.size < 2:
        raise MeasureError(f"no whole clock period inside [{start:.6g}, {stop:.6g}] s")
    a, b = float(inside[0]), float(inside[-1])
    if a < t[0] or b > t[-1]:
        raise MeasureError("the samples do not span the clock periods")
    keep = (t > a) & (t < b)
    tt = np.concatenate(([a], t[keep], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[keep], [np.interp(b, t, v)]))
    return float(np.trapezoid(vv, tt) / (b - a))


def step_settling(clock_edges, t_step: float, t_from: float, t_to: float,
                  least: int = 8) -> tuple[float, float, float]:
    """First-order settling of a clock's frequency after a step at t_step.

    f_k = 2 / (t_(k+2) - t_k) at (t_k + t_(k+2)) / 2, over the rising edges in [t_from, t_to]
    (two periods, so that an alternation of odd and even periods cancels), is fitted by least
    squares to

        f(t) = f_inf + a exp(-(t - t_step) / tau),

    f_inf and a linear for each tau, tau searched on a log scale over 10 ps .. 1 us and refined.
    Returns (f_inf in Hz, a in Hz, tau in s). Fewer than `least` samples, a window that starts
    before the step, a tau at either end of the search and an |a| under 1e-4 f_inf (no step) are
    refused.
    """
    e = _check_train(clock_edges, "clock")
    if not (math.isfinite(t_step) and math.isfinite(t_from) and math.isfinite(t_to)):
        raise MeasureError("the step and the window must be finite times")
    if not t_step <= t_from < t_to:
        raise MeasureError("the window must start at or after the step and end after it starts")
    e = e[(e >= t_from) & (e <= t_to)]
    if e.size < least + 2:
        raise MeasureError(f"{e.size} edges in the settling window, {least + 2} needed")
    tm = (e[2:] + e[:-2]) / 2 - t_step
    f = 2 / (e[2:] - e[:-2])

    def solve(tau):
        basis = np.column_stack((np.ones_like(tm), np.exp(-tm / tau)))
        coef, *_ = np.linalg.lstsq(basis, f, rcond=None)
        return float(np.sum((basis @ coef - f) ** 2)), coef

    grid = np.logspace(-11, -6, 251)
    cost = [solve(x)[0] for x in grid]
    k = int(np.argmin(cost))
    if k == 0 or k == grid.size - 1:
        raise MeasureError("the settling time constant lies at an end of the search (10 ps .. 1 us): "
                           "no first-order settling in the window")
    lo, hi = math.log(grid[k - 1]), math.log(grid[k + 1])
    for _ in range(60):
        a, b = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if solve(math.exp(a))[0] <= solve(math.exp(b))[0]:
            hi = b
        else:
            lo = a
    tau = math.exp((lo + hi) / 2)
    coef = solve(tau)[1]
    if not abs(coef[1]) > 1e-4 * abs(coef[0]):
        raise MeasureError("no step in the window: the frequency settles by under 1e-4 of itself")
    return float(coef[0]), float(coef[1]), tau


def settling_residual(amp: float, tau: float, t_step: float, t_from: float, t_to: float) -> float:
    """Mean of a exp(-(t - t_step) / tau) over [t_from, t_to], as a share of |a|: what is left of
    a first-order step in a window read from t_from."""
    if not (math.isfinite(amp) and amp != 0 and math.isfinite(tau) and tau > 0):
        raise MeasureError("the settling amplitude must be non-zero and tau positive")
    if not t_step <= t_from < t_to:
        raise MeasureError("the window must start at or after the step")
    return tau / (t_to - t_from) * (math.exp(-(t_from - t_step) / tau) - math.exp(-(t_to - t_step) / tau))


def _window_mean(t, v, a: float, b: float) -> float:
    keep = (t > a) & (t < b)
    tt = np.concatenate(([a], t[keep], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[keep], [np.interp(b, t, v)]))
    return float(np.trapezoid(vv, tt) / (b - a))


def _cycle_tone(t, v, start: float, f: float, width: float) -> complex:
    """Complex amplitude V of the fundamental of v over one period [start, start + 1/f], with v's
    net change over the period taken out as a ramp, so that the piece repeats without a jump:
    V = 2 f * integral of (v - ramp) exp(-j 2 pi f t) dt, trapezoidal, ends interpolated. The net
    change is read between means over `width` centred on each end, so that a faster ripple (the
    ring's, width its period) does not enter it."""
    stop = start + 1 / f
    keep = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[keep], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[keep], [np.interp(stop, t, v)]))
    change = (_window_mean(t, v, stop - width / 2, stop + width / 2)
              - _window_mean(t, v, start - width / 2, start + width / 2))
    vv = vv - change * (tt - start) * f
    return complex(2 * f * np.trapezoid(vv * np.exp(-2j * math.pi * f * (tt - start)), tt))


def ripple_spur_dbc(t, vctrl, vrail, kvco: float, kvdd: float, f_ref: float,
                    centres, width: float) -> tuple[float, int, complex, complex]:
    """Reference spur carried by the ripple of the control voltage and the rail, the worst of
    the reference cycles centred on the given times.

    In each cycle the fundamental of each vector (_cycle_tone over the ring's period `width`,
    complex amplitudes Vc and Vr) moves
    the oscillator by Kvco Vc + Kvdd Vr at f_ref; repeated every cycle, that is a phase deviation
    beta = |Kvco Vc + Kvdd Vr| / f_ref and a spur of 20 log10(beta / 2) dBc. The largest beta is
    taken: a loop still correcting a step changes its ripple from cycle to cycle, and a fit over
    several cycles would let them cancel. A beta under 1e-9 rad is rounding, not a spur, and is
    refused. Returns (spur in dBc, index of the worst cycle, its Vc and Vr in V).
    """
    for name, x in (("Kvco", kvco), ("Kvdd", kvdd), ("f_ref", f_ref), ("width", width)):
        if not math.isfinite(x):
            raise MeasureError(f"{name} is not finite")
    if not (kvco > 0 and f_ref > 0):
        raise MeasureError("Kvco and f_ref must be positive")
    if not 0 < width < 0.25 / f_ref:
        raise MeasureError("the averaging width must be positive and under a quarter of a cycle")
    t = np.asarray(t, dtype=float)
    vc = np.asarray(vctrl, dtype=float)
    vr = np.asarray(vrail, dtype=float)
    if t.ndim != 1 or t.shape != vc.shape or t.shape != vr.shape:
        raise MeasureError("time, control voltage and rail must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vc)) and np.all(np.isfinite(vr))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    mid = _check_train(centres, "cycle centre")
    period = 1 / f_ref
    worst = None
    for k, c in enumerate(mid):
        start = c - period / 2
        if start - width / 2 < t[0] or start + period + width / 2 > t[-1]:
            raise MeasureError(f"the samples do not span the reference cycle centred on {c:.6g} s")
        if np.count_nonzero((t > start) & (t < start + period)) < 16:
            raise MeasureError("fewer than 16 samples a reference cycle")
        a_c, a_r = _cycle_tone(t, vc, start, f_ref, width), _cycle_tone(t, vr, start, f_ref, width)
        beta = abs(kvco * a_c + kvdd * a_r) / f_ref
        if worst is None or beta > worst[0]:
            worst = (beta, k, a_c, a_r)
    beta, k, a_c, a_r = worst
    if not beta > 1e-9:
        raise MeasureError("no ripple at the reference frequency (beta = 0 within rounding, "
                           "under -186 dBc): nothing to read")
    return 20 * math.log10(beta / 2), k, a_c, a_r


def settling_figures(t, ref, fb, cycles, vlevel, fref, last, settle_from) -> dict[str, float]:
    """Lock error, static phase error, reference spur and the final errors' peak-to-peak spread
    of a run whose output is a phase.

    ref and fb are the PFD's input waveforms; cycles is the output's accumulated phase in cycles
    (phase_edges gives its edges).
    """
    ref_edges, fb_edges = edges(t, ref, vlevel), edges(t, fb, vlevel)
    lock, static = lock_figures(ref_edges, fb_edges, last=last, t_from=settle_from)
    spread = error_spread(ref_edges, fb_edges, last=last, t_from=settle_from)
    out_edges = phase_edges(t, cycles)
    out_edges = out_edges[out_edges >= settle_from]
    if out_edges.size < 3:
        raise MeasureError("fewer than 3 output edges after the settling time")
    f_out = (out_edges.size - 1) / (out_edges[-1] - out_edges[0])
    spur = spur_dbc(tie(out_edges), out_edges, f_out, f_spur=fref)
    return {
        "lock_error_ps": lock * 1e12,
        "static_phase_error_ps": static * 1e12,
        "ref_spur_dbc": spur,
        "spread_pp_ps": spread * 1e12,
    }


def figures(path, ref, fb, out, isup, vdd, vlevel, fref, last, settle_from) -> dict[str, float]:
    """The closed-loop bench's four figures from one wrdata table, in their rows' units."""
    for name, x in (("vdd", vdd), ("vlevel", vlevel), ("fref", fref), ("settle-from", settle_from)):
        if not math.isfinite(x):
            raise MeasureError(f"--{name} is not finite")
    if fref <= 0 or vdd <= 0:
        raise MeasureError("--fref and --vdd must be positive")
    t, v = read_wrdata(path, [ref, fb, out, isup])
    if not t[0] <= settle_from < t[-1]:
        raise MeasureError(
            f"--settle-from {settle_from:.6g} s is not inside the data [{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    lock, static = lock_figures(
        edges(t, v[ref], vlevel), edges(t, v[fb], vlevel), last=last, t_from=settle_from
    )
    out_edges = edges(t, v[out], vlevel)
    out_edges = out_edges[out_edges >= settle_from]
    if out_edges.size < 3:
        raise MeasureError(f"fewer than 3 edges of {out} after --settle-from")
    out_tie = tie(out_edges)
    f_out = (out_edges.size - 1) / (out_edges[-1] - out_edges[0])
    spur = spur_dbc(out_tie, out_edges, f_out, f_spur=fref)
    power = mean_power(t, v[isup], vdd, settle_from, float(t[-1]), fref)
    result = {
        "lock_error_ps": lock * 1e12,
        "static_phase_error_ps": static * 1e12,
        "ref_spur_dbc": spur,
        "power_mw": power * 1e3,
    }
    for name, x in result.items():
        if not math.isfinite(x):
            raise MeasureError(f"{name} came out non-finite")
    return result


_FORMATS = {
    "lock_error_ps": "{:.3f}",
    "static_phase_error_ps": "{:.3f}",
    "ref_spur_dbc": "{:.2f}",
    "power_mw": "{:.4f}",
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Lock error, static phase error, reference spur and power of a closed-loop run "
        "from an ngspice wrdata table (set wr_singlescale, set wr_vecnames).",
    )
    parser.add_argument("datafile")
    parser.add_argument("--ref", required=True, help="reference clock vector, e.g. v(ref)")
    parser.add_argument("--fb", required=True, help="feedback clock vector at the PFD")
    parser.add_argument("--out", required=True, help="output clock vector for the TIE and spur")
    parser.add_argument("--isup", required=True, help="supply current, e.g. i(vsupply)")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    parser.add_argument("--vlevel", type=float, required=True, help="edge level, V (vdd/2)")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency, Hz")
    parser.add_argument("--last", type=int, required=True, help="final reference cycles (20)")
    parser.add_argument(
        "--settle-from", type=float, required=True, help="time after which the loop is settled, s"
    )
    args = parser.parse_args(argv)
    try:
        result = figures(
            args.datafile, args.ref, args.fb, args.out, args.isup, args.vdd, args.vlevel,
            args.fref, args.last, args.settle_from,
        )
    except MeasureError as err:
        print(f"measure.loop: error: {err}", file=sys.stderr)
        return 2
    for name, x in result.items():
        print(f"{name} = {_FORMATS[name].format(x)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
