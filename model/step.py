# ------------------------------------------------------------------------------------------------
# step.py: the loop's phase-step response, event by event
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import math

import numpy as np

from measure.waves import MeasureError
from model.budget import Loop


class Filter:
    """R in series with C1, C2 across, driven by a constant current I into the vctrl node.

    With Ct = C1 + C2, tau = R C1 C2 / Ct, vinf = (C1 v1 + C2 v2) / Ct and u = v2 - vinf:
        vinf(t) = vinf(0) + I t / Ct
        u(t)    = us + (u(0) - us) exp(-t / tau),      us = I tau C1 / (C2 Ct)
        v2 = vinf + u,   v1 = vinf - u C2 / C1
    """

    def __init__(self, r: float, c1: float, c2: float, v1: float, v2: float):
        self.c1, self.c2, self.ct = c1, c2, c1 + c2
        self.tau = r * c1 * c2 / self.ct
        self.vinf = (c1 * v1 + c2 * v2) / self.ct
        self.u = v2 - self.vinf

    def us(self, i: float) -> float:
        return i * self.tau * self.c1 / (self.c2 * self.ct)

    def v2_integral(self, i: float, h: float) -> float:
        """Integral of v2 over [0, h] with current i."""
        us = self.us(i)
        return (self.vinf * h + i * h * h / (2 * self.ct) + us * h
                + (self.u - us) * self.tau * -math.expm1(-h / self.tau))

    def v2_after(self, i: float, h: float) -> float:
        us = self.us(i)
        return self.vinf + i * h / self.ct + us + (self.u - us) * math.exp(-h / self.tau)

    def advance(self, i: float, h: float) -> None:
        us = self.us(i)
        self.vinf += i * h / self.ct
        self.u = us + (self.u - us) * math.exp(-h / self.tau)

    @property
    def v2(self) -> float:
        return self.vinf + self.u


class Lag:
    """The oscillator's control w following the filter's v2 through dw/dt = (v2 - w) / tau_c.

    Over a step of constant current, v2(t) = p + q t + g exp(-t / tau) (Filter), so
        w(t) = p - q tau_c + q t + d exp(-t / tau) + e exp(-t / tau_c),
        d = g tau / (tau - tau_c),   e = w(0) - (p - q tau_c) - d;
    at tau = tau_c the middle term is g (t / tau) exp(-t / tau).
    """

    def __init__(self, filt: Filter, tau_c: float, w: float):
        self.filt, self.tau_c, self.w = filt, tau_c, w

    def _terms(self, i: float):
        f = self.filt
        us = f.us(i)
        p, q, g = f.vinf + us, i / f.ct, f.u - us
        same = abs(f.tau - self.tau_c) <= 1e-9 * f.tau
        d = 0.0 if same else g * f.tau / (f.tau - self.tau_c)
        e = self.w - (p - q * self.tau_c) - d
        return p - q * self.tau_c, q, g if same else 0.0, d, e

    def v2_integral(self, i: float, h: float) -> float:
        """Integral of w over [0, h] with current i."""
        a, q, g, d, e = self._terms(i)
        tau, tc = self.filt.tau, self.tau_c
        same = g * (tau * -math.expm1(-h / tau) - h * math.exp(-h / tau))
        return (a * h + q * h * h / 2 + d * tau * -math.expm1(-h / tau)
                + e * tc * -math.expm1(-h / tc) + same)

    def v2_after(self, i: float, h: float) -> float:
        a, q, g, d, e = self._terms(i)
        tau, tc = self.filt.tau, self.tau_c
        return (a + q * h + d * math.exp(-h / tau) + e * math.exp(-h / tc)
                + g * h / tau * math.exp(-h / tau))

    def advance(self, i: float, h: float) -> None:
        self.w = self.v2_after(i, h)
        self.filt.advance(i, h)


def step_response(loop: Loop, ref_edges, t_fb0: float, f0: float, v0: float,
                  t_stop: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Feedback edges of the loop from a feedback edge at t_fb0, the oscillator at f0 and the filter
    at v0, driven by the given reference edges (a phase step is a reference train that starts off
    t_fb0).

    Tri-state PFD: a reference edge sets UP unless DN is on, which it clears; a feedback edge the
    reverse. The pump gives +-Icp into the filter while UP or DN is on. The oscillator runs at
    f0 + Kvco (w - v0), w being v2 through the loop's control lag tau_ctrl (w = v2 when it is 0);
    a feedback edge falls at every N of its cycles. Returns (ref, fb) edges up
    to t_stop (default: the last reference edge).
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise MeasureError("the reference edges must be two or more increasing finite times")
    if not (math.isfinite(t_fb0) and math.isfinite(f0) and f0 > 0 and math.isfinite(v0)):
        raise MeasureError("t_fb0, f0 and v0 must be finite, f0 positive")
    t_end = float(ref[-1] if t_stop is None else t_stop)
    filt = Filter(loop.r, loop.c1, loop.c2, v0, v0)
    ctrl = Lag(filt, loop.tau_ctrl, v0) if loop.tau_ctrl > 0 else filt
    # the edge at t_fb0 clears UP set by a reference edge less than half a period before it, else
    # it sets DN
    before = ref[ref <= t_fb0]
    if before.size and t_fb0 - before[-1] < 0.5 * float(np.median(np.diff(ref))):
        ctrl.advance(loop.icp, t_fb0 - before[-1])
        state = 0
    else:
        state = -1
    ref = ref[(ref > t_fb0) & (ref <= t_end)]
    t, theta = t_fb0, 0.0                     # theta: oscillator cycles since t_fb0
    fb = [t_fb0]
    k = 0

    def phase_gain(i: float, h: float) -> float:
        return (f0 - loop.kvco * v0) * h + loop.kvco * ctrl.v2_integral(i, h)

    while t < t_end:
        i = loop.icp * state
        target = len(fb) * loop.n - theta
        h_ref = (ref[k] - t) if k < ref.size else t_end - t
        if phase_gain(i, h_ref) >= target:
            # feedback edge first: Newton on the phase, kept inside [0, h_ref]
            lo, hi, h = 0.0, h_ref, min(h_ref, target / f0)
            for _ in range(60):
                g = phase_gain(i, h) - target
                if g >= 0:
                    hi = h
                else:
                    lo = h
                f = (f0 - loop.kvco * v0) + loop.kvco * ctrl.v2_after(i, h)
                if f <= 0:
                    raise MeasureError("the oscillator's frequency fell to zero")
                nxt = h - g / f
                h = nxt if lo < nxt < hi else 0.5 * (lo + hi)
                if hi - lo < 1e-16:
                    break
            theta += phase_gain(i, h)
            ctrl.advance(i, h)
            t += h
            fb.append(t)
            state = 0 if state == 1 else -1
        else:
            theta += phase_gain(i, h_ref)
            ctrl.advance(i, h_ref)
            t += h_ref
            if k >= ref.size:
                break
            k += 1
            state = 0 if state == -1 else 1
    return ref[:k], np.asarray(fb)
