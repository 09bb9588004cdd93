"""Frequency and settling of a simulated clock waveform.

Every function takes sample times t (s) and values v (V) as 1-D arrays. A waveform that cannot
give a trustworthy figure (truncated, flat, dying, glitching, or outside 10 to 40 MHz) raises
MeasureError with the reason; no function returns a guess.
"""
import numpy as np

F_MIN, F_MAX = 10e6, 40e6     # the band of the architecture's "Modes and limits"
MIN_SWING_V = 0.2             # a ring stage swings ~0.95 V; less than this is flat
DYING_RATIO = 0.8             # last-quarter swing below 80 % of first-quarter swing: dying


class MeasureError(ValueError):
    """The waveform does not support the requested measurement."""


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays must be 1-D and of equal length")
    if t.size < 8:
        raise MeasureError(f"only {t.size} samples: truncated waveform")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("sample times are not strictly increasing")
    return t, v


def window(t, v, t_start=None, t_stop=None):
    """Samples inside [t_start, t_stop]; a window reaching past the data is a truncated waveform."""
    t, v = _arrays(t, v)
    t0 = t[0] if t_start is None else t_start
    t1 = t[-1] if t_stop is None else t_stop
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-9) or t1 <= t0:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is not inside the data "
                           f"{t[0]:.4g}..{t[-1]:.4g} s: truncated waveform")
    keep = (t >= t0) & (t <= t1)
    return _arrays(t[keep], v[keep])


def edges(t, v, level=None):
    """Interpolated threshold crossings as (times, senses), sense +1 rising and -1 falling.

    The level defaults to the middle of the swing. Edges must alternate: two edges of one sense in
    a row (a glitch that crosses back without the other sense) raise MeasureError."""
    t, v = _arrays(t, v)
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < MIN_SWING_V:
        raise MeasureError(f"swing {hi - lo:.3g} V is below {MIN_SWING_V} V: flat waveform")
    lev = 0.5 * (lo + hi) if level is None else level
    above = v > lev
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if idx.size == 0:
        raise MeasureError("no threshold crossing: flat waveform")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    times = t0 + (lev - v0) * (t1 - t0) / (v1 - v0)
    senses = np.where(v1 > v0, 1, -1)
    return times, senses


def periods(t, v, level=None, t_start=None, t_stop=None, regular=True):
    """Rising-edge to rising-edge periods inside the window, with the rising-edge times.

    regular: every period must lie within 0.5 to 1.5 times the median; a glitch (an extra pair of
    edges) or a missed edge breaks it. A start-up transient is measured with regular=False."""
    tw, vw = window(t, v, t_start, t_stop)
    times, senses = edges(tw, vw, level)
    rise = times[senses > 0]
    if rise.size < 3:
        raise MeasureError(f"only {rise.size} rising edges in the window: truncated or flat waveform")
    per = np.diff(rise)
    if regular:
        med = float(np.median(per))
        odd = np.nonzero((per < 0.5 * med) | (per > 1.5 * med))[0]
        if odd.size:
            raise MeasureError(f"period {per[odd[0]] * 1e9:.3g} ns at {rise[odd[0]] * 1e6:.4g} us against a median "
                               f"of {med * 1e9:.3g} ns: a glitch or a missed edge")
    return per, rise


def _check_alive(tw, vw, rise):
    """Refuse a dying waveform: compare the swing of the first and last quarter of the cycles."""
    n = rise.size
    q = max(1, (n - 1) // 4)
    def swing(a, b):
        m = (tw >= a) & (tw <= b)
        return float(np.ptp(vw[m])) if np.any(m) else 0.0
    first, last = swing(rise[0], rise[q]), swing(rise[-1 - q], rise[-1])
    if first <= 0 or last < DYING_RATIO * first:
        raise MeasureError(f"swing falls from {first:.3g} V to {last:.3g} V: dying waveform")
    # a waveform whose edges stop well before the window ends has died (or was cut)
    mean_t = (rise[-1] - rise[0]) / (n - 1)
    if tw[-1] - rise[-1] > 3 * mean_t:
        raise MeasureError("no edge in the last three periods of the window: dying or stopped waveform")


def frequency(t, v, level=None, t_start=None, t_stop=None, fmin=F_MIN, fmax=F_MAX):
    """Mean frequency (Hz) over whole periods in the window, from interpolated rising crossings."""
    tw, vw = window(t, v, t_start, t_stop)
    per, rise = periods(tw, vw, level)
    _check_alive(tw, vw, rise)
    f = (rise.size - 1) / (rise[-1] - rise[0])
    if not fmin <= f <= fmax:
        raise MeasureError(f"frequency {f / 1e6:.4g} MHz is outside {fmin / 1e6:g} to {fmax / 1e6:g} MHz")
    return f


def half_windows(t, v, t_start, t_stop, tol_pct=0.05, level=None):
    """Frequency of the window and the disagreement of its two halves in %.

    Raises MeasureError when the halves differ by more than tol_pct: the run was not settled."""
    mid = 0.5 * (t_start + t_stop)
    f1 = frequency(t, v, level, t_start, mid)
    f2 = frequency(t, v, level, mid, t_stop)
    f = frequency(t, v, level, t_start, t_stop)
    err = abs(f2 / f1 - 1) * 100
    if err > tol_pct:
        raise MeasureError(f"half-windows differ by {err:.3f} % (> {tol_pct} %): not settled")
    return f, err


def counted(t, v, t_from, n, tol_pct=0.05, level=None, fmin=F_MIN, fmax=F_MAX):
    """Frequency over the first n whole periods after t_from, and the disagreement of its two halves
    (n/2 periods each) in %. Returns (f, err_pct, rising-edge times of the n periods).

    Raises MeasureError when the data hold fewer than n whole periods after t_from (truncated), when
    a period is irregular or the swing dies, when the halves differ by more than tol_pct (not settled)
    or when f lies outside fmin..fmax."""
    if n < 4 or n % 2:
        raise MeasureError(f"a counted window needs an even number of periods, at least 4 (got {n})")
    tw, vw = window(t, v, t_from, None)
    per, rise = periods(tw, vw, level)
    if rise.size < n + 1:
        raise MeasureError(f"{rise.size - 1} whole periods after {t_from * 1e6:.4g} us, {n} needed: truncated waveform")
    rise = rise[:n + 1]
    keep = tw <= rise[-1]
    _check_alive(tw[keep], vw[keep], rise)
    h = n // 2
    f = n / (rise[-1] - rise[0])
    f1, f2 = h / (rise[h] - rise[0]), h / (rise[-1] - rise[h])
    if not fmin <= f <= fmax:
        raise MeasureError(f"frequency {f / 1e6:.4g} MHz is outside {fmin / 1e6:g} to {fmax / 1e6:g} MHz")
    err = abs(f2 / f1 - 1) * 100
    if err > tol_pct:
        raise MeasureError(f"half-windows differ by {err:.3f} % (> {tol_pct} %): not settled")
    return f, err, rise


def mean_over_periods(t, x, rise):
    """Mean of x over the whole periods between the first and last rising edge (trapezoids)."""
    t, x = _arrays(t, x)
    a, b = rise[0], rise[-1]
    if a < t[0] or b > t[-1]:
        raise MeasureError("period edges lie outside the data: truncated waveform")
    grid = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    y = np.interp(grid, t, x)
    return float(np.trapezoid(y, grid) / (b - a))


def settle_time(t, v, t_from, tol_pct=1.0, level=None, n_final=20):
    """Time after t_from from which every period is within tol_pct of the final period.

    The final period is the mean of the last n_final periods. Returns (t_settle, final period)."""
    per, rise = periods(t, v, level, t_from, None, regular=False)
    if per.size < n_final + 2:
        raise MeasureError(f"{per.size} periods after start: too few to find the final period")
    tw, vw = window(t, v, t_from, None)
    _check_alive(tw, vw, rise)
    final = float(np.mean(per[-n_final:]))
    bad = np.nonzero(np.abs(per / final - 1) * 100 > tol_pct)[0]
    if bad.size == 0:
        return float(rise[0]), final
    last = bad[-1]
    if last >= per.size - n_final:
        raise MeasureError("periods are still off by more than the tolerance at the end: not settled")
    return float(rise[last + 1]), final
