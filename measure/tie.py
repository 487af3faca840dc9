# ---------------------------------------------------------------------------------------------
# tie.py: time-interval error and the reference spur
# ---------------------------------------------------------------------------------------------
"""Sign: an edge later than the ideal clock has a positive TIE. A clock whose phase leads,
v = sq(2 pi f0 t + phi(t)), crosses earlier: TIE = -phi / (2 pi f0).
"""

from __future__ import annotations

import math

import numpy as np

from measure.waves import MeasureError


def _check_edges(edges, least: int) -> np.ndarray:
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < least:
        raise MeasureError(f"an edge train needs at least {least} edges, got {e.size}")
    if not np.all(np.isfinite(e)):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("edge times must increase")
    return e


def tie(edges, f0: float | None = None) -> np.ndarray:
    """Time-interval error of consecutive edges t_k, in seconds, mean removed.

    The ideal clock is the least-squares line t_k = t0 + k T over k = 0 .. n-1 (T = 1 / f0 when
    f0 is given, else fitted too); TIE_k = t_k - (t0 + k T), then its mean is removed. Edges must
    be consecutive: an interval outside (T/2, 3T/2) means a missing or extra edge and is refused.
    """
    t = _check_edges(edges, 3)
    k = np.arange(t.size, dtype=float)
    if f0 is None:
        period, t0 = np.polyfit(k, t, 1)
    else:
        if not (math.isfinite(f0) and f0 > 0):
            raise MeasureError("f0 must be a positive frequency")
        period = 1.0 / f0
        t0 = float(np.mean(t - k * period))
    step = np.diff(t)
    if np.any(step <= 0.5 * period) or np.any(step >= 1.5 * period):
        raise MeasureError("the edge train has a missing or extra edge (an interval off T by T/2)")
    err = t - (t0 + k * period)
    return err - np.mean(err)


def spur_dbc(tie_seconds, edges, f_out: float, f_spur: float = 25e6) -> float:
    """Spur at f_spur carried by a clock's phase, in dBc (narrow-band PM).

    The phase at each edge is phi_k = 2 pi f_out TIE_k. Over the edges in the first whole number
    M of spur periods, [t_0, t_0 + M / f_spur), least squares fits

        phi_k = c0 + c1 t_k + a cos(2 pi f_spur t_k) + b sin(2 pi f_spur t_k),

    (the line soaks up what is left of the ideal clock), beta = sqrt(a^2 + b^2) is the peak phase
    deviation in rad, and each sideband lies 20 log10(beta / 2) below the carrier.
    """
    t = _check_edges(edges, 3)
    x = np.asarray(tie_seconds, dtype=float)
    if x.shape != t.shape:
        raise MeasureError("TIE and edges must be of one length")
    if not np.all(np.isfinite(x)):
        raise MeasureError("a TIE value is not finite")
    for name, f in (("f_out", f_out), ("f_spur", f_spur)):
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"{name} must be a positive frequency")
    periods = math.floor((t[-1] - t[0]) * f_spur * (1 + 1e-12))
    if periods < 1:
        raise MeasureError("the edges span less than one spur period")
    keep = t < t[0] + periods / f_spur - 0.25 / f_out
    tk, phi = t[keep], 2 * math.pi * f_out * x[keep]
    if tk.size < 8:
        raise MeasureError("fewer than 8 edges inside the whole spur periods")
    w = 2 * math.pi * f_spur * (tk - tk[0])
    basis = np.column_stack((np.ones_like(tk), tk - tk[0], np.cos(w), np.sin(w)))
    coef, *_ = np.linalg.lstsq(basis, phi, rcond=None)
    beta = math.hypot(coef[2], coef[3])
    if not beta > 0:
        raise MeasureError("no phase deviation at the spur frequency (beta = 0): nothing to read")
    return 20 * math.log10(beta / 2)
