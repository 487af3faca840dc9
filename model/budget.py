# ------------------------------------------------------------------------------------------------
# budget.py: loop transfer, supply tones and random jitter
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.tie import tie
from measure.waves import MeasureError

F_REF = 25e6


# ---- loop ---------------------------------------------------------------------------------------
@dataclass
class Loop:
    icp: float      # A
    r: float        # Ohm
    c1: float       # F
    c2: float       # F
    kvco: float     # Hz/V
    n: int
    tau_ctrl: float = 0.0   # s: the ring's control lag, vctrl to frequency

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"loop {name} must be positive, got {value}")
        if self.n < 1:
            raise MeasureError("N must be positive")
        if not (math.isfinite(self.tau_ctrl) and self.tau_ctrl >= 0):
            raise MeasureError(f"loop tau_ctrl must be finite and >= 0, got {self.tau_ctrl}")

    def filter_z(self, f):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        cs = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * cs))

    def open_loop(self, f):
        """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / (N (1 + s tau_ctrl)), phase in rad at the PFD."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        g = self.icp / (2 * math.pi) * self.filter_z(f) * 2 * math.pi * self.kvco / s / self.n
        if self.tau_ctrl > 0:
            g = g / (1 + s * self.tau_ctrl)
        return g

    def closed(self, f):
        """H = G / (1 + G): output phase over N times the reference phase."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error(self, f):
        """1 - H = 1 / (1 + G): what the loop leaves of a disturbance at the oscillator."""
        return 1 / (1 + self.open_loop(f))

    def sampled_open(self, f, f_ref: float = F_REF):
        """L(z) on z = exp(j 2 pi f / f_ref): the PFD samples the phase error once a reference
        period T and gives its charge, Icp T e / 2 pi, as an impulse; the feedback phase at the
        next edges is the sampled impulse response of G,

            g(t) = A [ t + (tau2 - tau3) (1 - exp(-t / tau3)) ],   A = Icp Kvco / (N (C1 + C2)),
            L(z) = T sum_{n >= 1} g(nT) z^-n
                 = T A [ T z / (z - 1)^2 + (tau2 - tau3) (1 / (z - 1) - a / (z - a)) ],
            tau2 = R C1,  tau3 = R Cs,  a = exp(-T / tau3).

        With the control lag tau_c the frequency follows vctrl through 1 / (1 + s tau_c):

            g(t) = A [ t - tau_c (1 - exp(-t / tau_c))
                       + k (tau3 (1 - exp(-t / tau3)) - tau_c (1 - exp(-t / tau_c))) ],
            k = (tau2 - tau3) / (tau3 - tau_c),   c = exp(-T / tau_c),
            L(z) = T A [ T z / (z - 1)^2 - tau_c E(c) + k (tau3 E(a) - tau_c E(c)) ],
            E(b) = 1 / (z - 1) - b / (z - b);
        at tau_c = tau3, k (tau3 E(a) - tau_c E(c)) becomes (tau2 - tau3) (E(a) - T a z / (tau3 (z - a)^2)).
        """
        f = np.asarray(f, dtype=float)
        if not (math.isfinite(f_ref) and f_ref > 0):
            raise MeasureError(f"the reference frequency must be positive, got {f_ref}")
        if np.any(~np.isfinite(f)) or np.any(f <= 0) or np.any(f >= f_ref / 2):
            raise MeasureError(f"the sampled loop is defined from 0 to f_ref / 2 = {f_ref / 2:.4g} Hz")
        return self.sampled_open_z(np.exp(2j * math.pi * f * (1 / f_ref)), f_ref)

    def sampled_open_z(self, z, f_ref: float = F_REF):
        """L(z) at any z off the poles (sampled_open on the unit circle)."""
        t = 1 / f_ref
        ct = self.c1 + self.c2
        gain = self.icp * self.kvco / (self.n * ct)
        tau2 = self.r * self.c1
        tau3 = self.r * self.c1 * self.c2 / ct
        a = math.exp(-t / tau3)
        z = np.asarray(z, dtype=complex)
        if self.tau_ctrl == 0:
            return t * gain * (t * z / (z - 1) ** 2 + (tau2 - tau3) * (1 / (z - 1) - a / (z - a)))
        tc = self.tau_ctrl
        c = math.exp(-t / tc)

        def e(b):
            return 1 / (z - 1) - b / (z - b)

        if abs(tc - tau3) <= 1e-9 * tau3:
            zero = (tau2 - tau3) * (e(a) - t * a * z / (tau3 * (z - a) ** 2))
        else:
            zero = (tau2 - tau3) / (tau3 - tc) * (tau3 * e(a) - tc * e(c))
        return t * gain * (t * z / (z - 1) ** 2 - tc * e(c) + zero)

    def sampled_closed(self, f, f_ref: float = F_REF):
        """H(z) = L / (1 + L): feedback edges over the reference's phase, sampled at its edges."""
        lz = self.sampled_open(f, f_ref)
        return lz / (1 + lz)


def _minus_3db(closed, f_lo: float, f_hi: float, what: str) -> float:
    """Highest frequency at which |closed(f)| falls through 1/sqrt(2), by bisection on a log grid."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 4001)
    above = np.flatnonzero(np.abs(closed(f)) >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] == f.size - 1:
        raise MeasureError(f"{what} does not fall through -3 dB inside the frequency grid")
    a, b = f[above[-1]], f[above[-1] + 1]
    for _ in range(60):
        m = math.sqrt(a * b)
        if abs(closed(m)) >= 1 / math.sqrt(2):
            a = m
        else:
            b = m
    return math.sqrt(a * b)


def bandwidth(loop: Loop, f_lo: float = 1e3, f_hi: float = 1e9) -> float:
    """Highest frequency at which |H| falls through 1/sqrt(2)."""
    return _minus_3db(loop.closed, f_lo, f_hi, "|H|")


def peaking_db(loop: Loop) -> float:
    """Largest |H| in dB (0 when |H| never exceeds 1)."""
    f = np.logspace(3, 9, 6001)
    return max(0.0, float(20 * np.log10(np.max(np.abs(loop.closed(f))))))


def phase_margin_deg(loop: Loop) -> tuple[float, float]:
    """Phase margin and the unity-gain frequency of G (continuous time)."""
    f = np.logspace(3, 9, 6001)
    g = np.abs(loop.open_loop(f))
    k = np.flatnonzero((g[:-1] >= 1) & (g[1:] < 1))
    if k.size == 0:
        raise MeasureError("|G| does not cross 1 inside the frequency grid")
    fc = float(f[k[0]])
    return 180 + math.degrees(np.angle(loop.open_loop(fc))), fc


def sampled_bandwidth(loop: Loop, f_ref: float = F_REF, f_lo: float = 1e3) -> float:
    """Highest frequency below f_ref / 2 at which the sampled |H| falls through 1/sqrt(2)."""
    return _minus_3db(lambda f: loop.sampled_closed(f, f_ref), f_lo, f_ref / 2 * (1 - 1e-6),
                      "the sampled |H|")


def sampled_peaking_db(loop: Loop, f_ref: float = F_REF) -> float:
    """Largest sampled |H| in dB below f_ref / 2 (0 when it never exceeds 1)."""
    f = np.logspace(3, math.log10(f_ref / 2 * (1 - 1e-6)), 6001)
    return max(0.0, float(20 * np.log10(np.max(np.abs(loop.sampled_closed(f, f_ref))))))


def worst_cases(cases: list[dict]) -> dict[str, dict]:
    """The cases (dicts with bw and peaking) of least and greatest bandwidth and of most peaking;
    the first of equal values is kept."""
    if not cases:
        raise MeasureError("no loop case to judge")
    for case in cases:
        for key in ("bw", "peaking"):
            if not math.isfinite(case.get(key, math.nan)):
                raise MeasureError(f"a loop case without a finite {key}: {case}")
    low, high, peak = cases[0], cases[0], cases[0]
    for case in cases[1:]:
        if case["bw"] < low["bw"]:
            low = case
        if case["bw"] > high["bw"]:
            high = case
        if case["peaking"] > peak["peaking"]:
            peak = case
    return {"bw_min": low, "bw_max": high, "peaking": peak}


def sampling_cost_deg(fc: float, f_ref: float = F_REF) -> float:
    """Phase that the sampled PFD adds at fc, taken as half a reference period of delay."""
    return math.degrees(2 * math.pi * fc * 0.5 / f_ref)


# ---- noise --------------------------------------------------------------------------------------
def integrate(f, s, f_lo: float, f_hi: float) -> float:
    """Integral of a single-sided density s(f) from f_lo to f_hi, trapezoids in log-log between
    the given points (exact for a power law between each pair)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasureError("a density needs matching frequency and value arrays of two or more")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s < 0) or not np.all(np.isfinite(s)):
        raise MeasureError("frequencies must rise and be positive, densities finite and >= 0")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_hi <= f_lo:
        raise MeasureError(f"the band {f_lo:.4g}-{f_hi:.4g} Hz is not inside the density's grid")
    grid = np.unique(np.concatenate(([f_lo, f_hi], f[(f > f_lo) & (f < f_hi)])))
    logs = np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300)))
    total = 0.0
    for k in range(grid.size - 1):
        fa, fb, la, lb = grid[k], grid[k + 1], logs[k], logs[k + 1]
        slope = (lb - la) / math.log(fb / fa)
        sa = math.exp(la)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def jitter_rms(f, s_phi, f0: float, f_lo: float = 10e3, f_hi: float = 12.5e6) -> float:
    """rms jitter (s) of a clock at f0 from its single-sided phase density s_phi (rad^2/Hz)."""
    return math.sqrt(integrate(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f0)


def ring_phase_noise(f, h, white, flicker, nodes: int = 6):
    """Open-loop phase density of the ring (rad^2/Hz, single-sided) from the sensitivity h(phase)
    (rad/C) and the noise current W(phase) + F(phase)/f (A^2/Hz) sampled at equal phase steps:

        S(f) = nodes [ <h^2 W> + <h sqrt(F)>^2 / f ] / (2 pi f)^2
    """
    h, white, flicker = (np.asarray(x, dtype=float) for x in (h, white, flicker))
    if not (h.shape == white.shape == flicker.shape) or h.size < 4:
        raise MeasureError("sensitivity and noise need four or more equal-phase samples each")
    f = np.asarray(f, dtype=float)
    w_term = nodes * float(np.mean(h * h * white))
    f_term = nodes * float(np.mean(h * np.sqrt(flicker))) ** 2
    return (w_term + f_term / f) / (2 * math.pi * f) ** 2


# ---- supply tones -------------------------------------------------------------------------------
def tone_tie(tones, f0: float, span: float = 25e-6) -> tuple[float, np.ndarray]:
    """Peak-to-peak TIE (s) of a clock at f0 whose edges carry the TIE phasors of `tones`
    ((f, complex phasor in s) pairs), each turned so that all peaks fall at t = 0. The edge train
    is built over `span` and measured with measure.tie."""
    k = np.arange(int(span * f0))
    t = k / f0
    err = np.zeros_like(t)
    for f, p in tones:
        err += abs(p) * np.cos(2 * math.pi * f * t)
    e = tie(t + err, f0)
    return float(np.max(e) - np.min(e)), e


def tone_plan(tones, amplitude: float, reg) -> list[tuple[float, float, float, float, float]]:
    """Each tone of `tones` ((f, TIE phasor) pairs) as (f, vdd amplitude, vdd phase, rail
    amplitude, rail phase): cosines about the peak time, turned by -arg(TIE) so that every tone's
    TIE peaks there; the rail is vdd through reg(f)."""
    rows = []
    for f, p in tones:
        h = complex(reg(f))
        turn = -np.angle(p)
        rows.append((f, amplitude, float(turn), amplitude * abs(h), float(turn + np.angle(h))))
    return rows


def read_edges(path) -> np.ndarray:
    """Edge times (s) from a file of one time in ns a line; at least 3, finite and rising."""
    times = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"no edge file: {err}") from None
    for k, line in enumerate(lines, 1):
        try:
            times.append(float(line) * 1e-9)
        except ValueError:
            raise MeasureError(f"{path}: line {k} is not a time: {line.strip()[:40]!r}") from None
    t = np.asarray(times)
    if t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: {t.size} edges, or not finite and rising")
    return t


def tone_fit(edges, err, freqs, t_peak: float) -> list[tuple[float, float]]:
    """Peak amplitude (s) and phase (rad) of each tone in a TIE record, by least squares on
    err = c0 + c1 (t - t_peak) + sum A cos(2 pi f (t - t_peak) + theta); theta = 0: that tone's
    TIE peaks at t_peak. The record must span a period of the slowest tone."""
    t = np.asarray(edges, dtype=float)
    e = np.asarray(err, dtype=float)
    if t.ndim != 1 or t.shape != e.shape or t.size < 2 * len(freqs) + 3:
        raise MeasureError("edges and TIE must be of one length, more than twice the tones")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e)) and math.isfinite(t_peak)):
        raise MeasureError("an edge, TIE value or the peak time is not finite")
    if not freqs or min(freqs) <= 0 or (t[-1] - t[0]) * min(freqs) < 1:
        raise MeasureError("the record spans less than a period of the slowest tone")
    x = t - t_peak
    cols = [np.ones_like(x), x]
    for f in freqs:
        cols += [np.cos(2 * math.pi * f * x), np.sin(2 * math.pi * f * x)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), e, rcond=None)
    return [(math.hypot(coef[2 + 2 * i], coef[3 + 2 * i]), math.atan2(-coef[3 + 2 * i], coef[2 + 2 * i]))
            for i in range(len(freqs))]


def tone_phasor(f: float, amplitude: float, reg, loop: Loop, f0: float, kvdd: float,
                out_vdd: float, out_rail: float, fb_vdd: float, fb_rail: float) -> complex:
    """TIE phasor (s) at the spine end for a tone of `amplitude` volts at f on vdd.

    rail = amplitude reg(f); the ring's phase, 2 pi Kvdd rail / (j 2 pi f), is left by the loop
    as (1 - H) and read as TIE = -phase / (2 pi f0); the output path's delay adds directly and the
    feedback path's delay comes out as -H times itself (the loop follows a late feedback edge by
    moving the output early). Delay sensitivities in s/V against vdd and the rail.
    """
    rail = amplitude * reg(f)
    phase = 2 * math.pi * kvdd * rail / (2j * math.pi * f) * loop.error(f)
    ring = -phase / (2 * math.pi * f0)
    out = out_vdd * amplitude + out_rail * rail
    fb = fb_vdd * amplitude + fb_rail * rail
    return complex(ring + out - loop.closed(f) * fb)


def transfer(freqs, mag, phase):
    """A complex transfer interpolated in log frequency from magnitude and phase (rad)."""
    freqs, mag, phase = (np.asarray(x, dtype=float) for x in (freqs, mag, phase))
    if freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("a transfer needs two or more rising frequencies")
    unwrapped = np.unwrap(phase)

    def h(f):
        if not freqs[0] <= f <= freqs[-1]:
            raise MeasureError(f"{f:.4g} Hz is outside the transfer's {freqs[0]:.4g}-{freqs[-1]:.4g} Hz")
        lf = math.log(f)
        m = math.exp(np.interp(lf, np.log(freqs), np.log(mag)))
        return m * np.exp(1j * np.interp(lf, np.log(freqs), unwrapped))

    return h
