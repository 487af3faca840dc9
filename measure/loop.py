"""Phase error between reference and feedback, lock figures, and the closed-loop command line.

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


def lock_figures(ref_edges, fb_edges, last: int = 20, t_from: float | None = None):
    """(lock_error, static_phase_error) in seconds over the final `last` reference cycles.

        lock_error = max_i |e_i|,   static_phase_error = (1 / K) sum_i e_i,   K = last,

    over the last K paired reference edges (phase_errors), all at or after t_from when given.
    Their feedback partners must be K consecutive feedback edges (one a reference cycle): a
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
    return float(np.max(np.abs(e))), float(np.mean(e))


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
