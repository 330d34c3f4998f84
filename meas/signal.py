"""Edges, peaks, charges and line fits on sampled waveforms."""

import numpy as np


def _window(t, t0, t1):
    if not t0 < t1:
        raise ValueError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0} to {t1} lies outside the waveform {t[0]} to {t[-1]}")
    return (t >= t0) & (t <= t1)


def rising_edges(t, v, level):
    """Times at which v crosses level going up, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def count_in(times, t0, t1):
    """How many of the times lie in [t0, t1)."""
    times = np.asarray(times, float)
    return int(np.count_nonzero((times >= t0) & (times < t1)))


def extremum(t, v, t0, t1, sign):
    """Time and value of the maximum (sign +1) or minimum (sign -1) in [t0, t1].

    The sample at the extremum and its two neighbours are fitted by a parabola,
    which places the peak between samples. An extremum on either edge of the
    window is an error: the waveform there is still moving towards it, so the
    true peak lies outside.
    """
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    inside = np.nonzero(_window(t, t0, t1))[0]
    if len(inside) < 3:
        raise ValueError(f"fewer than three samples in {t0} to {t1}")
    k = inside[np.argmax(sign * v[inside])]
    if k == inside[0] or k == inside[-1]:
        raise ValueError(f"the extremum in {t0:.6g} to {t1:.6g} lies on the window's edge, at {t[k]:.6g}")
    # parabola in time relative to the middle sample
    ua, uc = t[k - 1] - t[k], t[k + 1] - t[k]
    va, vb, vc = sign * v[k - 1], sign * v[k], sign * v[k + 1]
    slope_a = (va - vb) / ua
    slope_c = (vc - vb) / uc
    a = (slope_c - slope_a) / (uc - ua)
    b = slope_a - a * ua
    if a >= 0:
        return t[k], v[k]
    u = -b / (2 * a)
    return t[k] + u, sign * (vb + b * u + a * u * u)


def mean_in(t, v, t0, t1):
    """Time average of v over [t0, t1], by the trapezoid rule."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    inside = _window(t, t0, t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw))) / (t1 - t0)


def charge(t, i, t0, t1, pre0, pre1):
    """Integral of i over [t0, t1], less the mean current of [pre0, pre1]."""
    return (mean_in(t, i, t0, t1) - mean_in(t, i, pre0, pre1)) * (t1 - t0)


def line_deviation(x, y, full_scale):
    """Least-squares line through (x, y) and each point's deviation from it, in % of full_scale."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise ValueError("a line fit needs three or more points")
    if not full_scale > 0:
        raise ValueError("full scale must be positive")
    slope, intercept = np.polyfit(x, y, 1)
    deviation = 100 * (y - (slope * x + intercept)) / full_scale
    return slope, intercept, deviation


def pulse_peaks(t, i, level):
    """Peak times of the separate pulses in a current, in time order.

    A pulse is a run of samples whose magnitude exceeds `level`.
    """
    t = np.asarray(t, float)
    magnitude = np.abs(np.asarray(i, float))
    above = magnitude > level
    if above[0] or above[-1]:
        raise ValueError("a pulse runs into the start or end of the waveform")
    starts = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    stops = np.nonzero(~above[1:] & above[:-1])[0] + 1
    return np.array([t[start + np.argmax(magnitude[start:stop])] for start, stop in zip(starts, stops)])


def pulse_height(t, v, start, search, sign, before=(300e-9, 20e-9)):
    """Time of a pulse's extremum in [start, start + search], its baseline, and its height.

    The baseline is v's mean over [start - before[0], start - before[1]]. The
    height counts in the direction of sign and must be positive.
    """
    baseline = mean_in(t, v, start - before[0], start - before[1])
    time, value = extremum(t, v, start, start + search, sign)
    height = sign * (value - baseline)
    if not height > 0:
        direction = "upward" if sign > 0 else "downward"
        raise ValueError(f"no {direction} pulse in {start:.6g} to {start + search:.6g}")
    return time, baseline, height
