"""Waveform measurements (threshold crossings, slews, charge, averages) and the aggregation
functions (greatest, least, mean, within) used by the characteriser, its tests and reports.

Every measurement that cannot be made raises MeasureError: a missing crossing is never 0.
"""
import numpy as np


class MeasureError(RuntimeError):
    pass


def greatest(values):
    """Largest of a non-empty sequence of numbers."""
    vals = list(values)
    if not vals:
        raise ValueError("greatest() of nothing")
    out = vals[0]
    for v in vals[1:]:
        if v > out:
            out = v
    return out


def least(values):
    """Smallest of a non-empty sequence of numbers."""
    vals = list(values)
    if not vals:
        raise ValueError("least() of nothing")
    out = vals[0]
    for v in vals[1:]:
        if v < out:
            out = v
    return out


def mean(values):
    vals = list(values)
    if not vals:
        raise ValueError("mean() of nothing")
    return sum(vals) / len(vals)


def within(value, reference, rel, abs_tol):
    """True when |value - reference| <= the larger of rel*|reference| and abs_tol."""
    return abs(value - reference) <= max(rel * abs(reference), abs_tol)


def crossings(t, v, level):
    """All crossings of `level`: list of (time, +1 rising / -1 falling), linear interpolation."""
    t = np.asarray(t)
    v = np.asarray(v)
    d = v - level
    out = []
    s = np.sign(d)
    # treat exact hits as belonging to the previous side so each crossing counts once
    for i in range(1, len(s)):
        if s[i] == 0:
            s[i] = s[i - 1]
    idx = np.nonzero(s[1:] != s[:-1])[0]
    for i in idx:
        if s[i] == 0:
            continue
        t0, t1, d0, d1 = t[i], t[i + 1], d[i], d[i + 1]
        tc = t0 + (t1 - t0) * (-d0) / (d1 - d0) if d1 != d0 else t0
        out.append((float(tc), 1 if d1 > d0 else -1))
    return out


def cross_after(t, v, level, direction, t_from, t_to=None, what="signal"):
    """First crossing of `level` in `direction` (+1/-1/0=any) after t_from (before t_to)."""
    for tc, sgn in crossings(t, v, level):
        if tc < t_from:
            continue
        if t_to is not None and tc > t_to:
            break
        if direction == 0 or sgn == direction:
            return tc
    raise MeasureError(f"{what}: no {'rising' if direction > 0 else 'falling' if direction < 0 else ''}"
                       f" crossing of {level:.4g} after {t_from:.4g} s"
                       + (f" before {t_to:.4g} s" if t_to is not None else ""))


def value_at(t, v, time):
    t = np.asarray(t)
    # the simulator's last point can fall short of tstop by rounding (well under 1 fs)
    if time < t[0] - 1e-15 or time > t[-1] + 1e-15:
        raise MeasureError(f"time {time:.4g} s outside the simulated span")
    return float(np.interp(time, t, v))


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] with interpolated end points."""
    t = np.asarray(t)
    y = np.asarray(y)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"integration window [{t0:.4g}, {t1:.4g}] outside the simulation")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2.0)


def average(t, y, t0, t1):
    return integral(t, y, t0, t1) / (t1 - t0)


def transition(t, v, vdd, direction, t_from, lower_pct, upper_pct, what="signal"):
    """Slew between the lower and upper thresholds of the first edge after t_from."""
    lo = vdd * lower_pct / 100.0
    hi = vdd * upper_pct / 100.0
    if direction > 0:
        a = cross_after(t, v, lo, +1, t_from, what=what)
        b = cross_after(t, v, hi, +1, a, what=what)
    else:
        a = cross_after(t, v, hi, -1, t_from, what=what)
        b = cross_after(t, v, lo, -1, a, what=what)
    return b - a
