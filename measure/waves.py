# ---------------------------------------------------------------------------------------------
# waves.py: ngspice tables, edge times, supply power
# ---------------------------------------------------------------------------------------------
"""The table is what ngspice 45 `wrdata FILE vec1 vec2 ...` writes with `set wr_singlescale` and
`set wr_vecnames`: a first line of names (`time`, then one name a vector, e.g. `v(ref)`,
`i(vsupply)`), then one line a time point of whitespace-separated numbers (`0.00000000e+00 ...`),
one time column then one column a vector. Without wr_singlescale ngspice repeats the time column
before every vector; without wr_vecnames it writes no names: both are refused here, as is every
other departure (see read_wrdata).
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that cannot be measured: a missing or garbled table, a missing vector, few edges."""


# One number as ngspice prints it (and as a person might write it): sign, digits, point, exponent.
# Stricter than float(), which would also take 'nan', 'inf' and '1_000'.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")


def read_wrdata(path: str | Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read a single-scale, named wrdata table; return (time, {name: values}) for the names asked.

    The file must hold: a header line whose first name is `time` and whose names are distinct;
    at least two data lines, each with exactly as many numbers as the header has names; time that
    never decreases (ngspice's 8-digit default print can show two close steps as equal times).
    Names are matched without regard to case (ngspice writes them in lower case). Anything else
    raises MeasureError naming the file and the line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot be read as a text table: {err}") from None
    lines = text.splitlines()
    if not lines or not text.strip():
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(
            f"{path}:1: first line is not a header of names starting with 'time' "
            "(the bench must `set wr_vecnames` and `set wr_singlescale` before wrdata)"
        )
    lowered = [h.lower() for h in header]
    if "time" in lowered[1:]:
        raise MeasureError(
            f"{path}:1: 'time' repeats in the header: a table without `set wr_singlescale`"
        )
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}:1: a name repeats in the header: {' '.join(header)}")
    columns = {name: k for k, name in enumerate(lowered)}
    missing = [n for n in names if n.lower() not in columns]
    if missing:
        raise MeasureError(
            f"{path}: no vector {', '.join(missing)} in the table (it has {' '.join(header[1:])})"
        )

    ncol = len(header)
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != ncol:
            raise MeasureError(
                f"{path}:{lineno}: {len(fields)} columns where the header names {ncol}"
            )
        for field in fields:
            if not _NUMBER.match(field):
                raise MeasureError(f"{path}:{lineno}: not a number: {field!r}")
        rows.append([float(f) for f in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}:{bad}: a number out of range")
    t = data[:, 0]
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        raise MeasureError(f"{path}:{int(back[0]) + 3}: time runs backwards")
    return t, {n: data[:, columns[n.lower()]] for n in names}


def _check_wave(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and values must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def edges(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses level, by linear interpolation between the samples.

    A rising crossing lies between samples k and k+1 with v_k < level <= v_(k+1); a falling one
    with v_k > level >= v_(k+1). Its time is

        t_x = t_k + (level - v_k) (t_(k+1) - t_k) / (v_(k+1) - v_k).
    """
    t, v = _check_wave(t, v)
    if not math.isfinite(level):
        raise MeasureError("the crossing level is not finite")
    a, b = v[:-1], v[1:]
    if rising:
        k = np.flatnonzero((a < level) & (b >= level))
    else:
        k = np.flatnonzero((a > level) & (b <= level))
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def mean_power(t, i_supply, vdd: float, t_start: float, t_stop: float, f_ref: float) -> float:
    """Mean power delivered by the supply source over whole reference cycles, in W.

    i_supply is ngspice's i(vsource): the current into the source's + node through the source,
    negative while the source delivers current. The delivered power is p(t) = -vdd i(t) (charge
    handed back to the supply counts against consumption). Over the last n = floor((t_stop -
    t_start) f_ref) whole reference cycles that end at t_stop,

        P = (1 / (n T)) integral_{t_stop - n T}^{t_stop} p(t) dt,   T = 1 / f_ref,

    by the trapezoidal rule on the samples, with the window's ends interpolated. A mean that
    comes out negative (the source absorbs power: a swapped sign or the wrong vector) is refused.
    """
    t, i = _check_wave(t, i_supply)
    for name, x in (("vdd", vdd), ("t_start", t_start), ("t_stop", t_stop), ("f_ref", f_ref)):
        if not math.isfinite(x):
            raise MeasureError(f"{name} is not finite")
    if vdd <= 0 or f_ref <= 0:
        raise MeasureError("vdd and f_ref must be positive")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(
            f"power window [{t_start:.6g}, {t_stop:.6g}] s is not inside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    period = 1.0 / f_ref
    n = math.floor((t_stop - t_start) / period * (1 + 1e-12))
    if n < 1:
        raise MeasureError("the power window holds no whole reference cycle")
    t0 = max(t_stop - n * period, t_start)
    inside = (t > t0) & (t < t_stop)
    tw = np.concatenate(([t0], t[inside], [t_stop]))
    iw = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t_stop, t, i)]))
    p = -vdd * iw
    energy = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tw)))
    power = energy / (t_stop - t0)
    if power < 0:
        raise MeasureError(
            f"the supply absorbs {-power:.6g} W on average: i(vsupply) of the wrong sign or vector"
        )
    return power
