"""Fits of the Verilog-A model's parameters to block waveforms, and the figures of its record.

The responses here are those of model/roc_channel.va's equations, computed in
numpy, so that a fitted parameter means the same in the model.
"""

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares
from scipy.signal import lsim

from meas.signal import line_deviation

PULSE_SIGMA = 1.274e-9     # benches/pmt.spice: 3 ns FWHM
STEP = 0.25e-9


class FitError(ValueError):
    """A fit that has too little or unusable data, or that does not converge."""


def gaussian(t, charge, t0):
    """The anode model's current for one pulse."""
    return charge / (PULSE_SIGMA * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((np.asarray(t) - t0) / PULSE_SIGMA) ** 2)


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, float))):
            raise FitError(f"{name}: a value is not finite")


def _grid(span):
    return np.arange(0, span, STEP)


def _poles(t, current, poles, numerator=(1.0,)):
    """Response of numerator(s) / prod(1 + s tau) to current on the uniform grid t."""
    denominator = np.array([1.0])
    for tau in poles:
        denominator = np.polymul(denominator, [tau, 1.0])
    _, out, _ = lsim((list(numerator), list(denominator)), current, t)
    return out


# slow shaper

def slow_response(t, current, y_tau, slow_tau, slow_gain, y_cap, mirror_tau=0.0):
    """Slow shaper's swing (rest minus ssout) for a current into Y: Y's pole, then two equal poles."""
    poles = [y_tau, slow_tau, slow_tau] + ([mirror_tau] if mirror_tau > 0 else [])
    return slow_gain * y_tau / y_cap * _poles(t, current, poles)


def slow_peak_per_charge(y_tau, slow_tau, slow_gain, y_cap, mirror_tau=0.0):
    """The slow swing's peak per coulomb of a 3 ns pulse."""
    t = _grid(8 * (y_tau + 2 * slow_tau))
    swing = slow_response(t, gaussian(t, 1.0, 10e-9), y_tau, slow_tau, slow_gain, y_cap, mirror_tau)
    return float(np.max(swing))


def fit_slow_shape(t, swing, charge, t0, y_cap, span=1.5e-6):
    """Y's pole, the two poles and the gain of the slow shaper, from its swing after a small pulse at t0.

    The poles come from the waveform's shape by least squares; the gain then
    makes the model's peak equal to the measured one.
    """
    _finite("slow shape", t, swing)
    t = np.asarray(t, float)
    grid = t0 - 20e-9 + _grid(span)
    if grid[-1] > t[-1] or grid[0] < t[0]:
        raise FitError("slow shape: the waveform does not cover the pulse's response")
    measured = np.interp(grid, t, swing)
    peak = np.max(measured)
    if not peak > 0:
        raise FitError("slow shape: no swing")
    current = gaussian(grid, charge, t0)

    def residual(logs):
        y_tau, slow_tau = np.exp(logs)
        model = slow_response(grid - grid[0], current, y_tau, slow_tau, 1.0, y_cap)
        return (model / np.max(model) - measured / peak)

    fit = least_squares(residual, np.log([200e-9, 60e-9]), bounds=(np.log([10e-9, 5e-9]), np.log([5e-6, 1e-6])))
    if not fit.success:
        raise FitError(f"slow shape: {fit.message}")
    y_tau, slow_tau = np.exp(fit.x)
    unit = slow_response(grid - grid[0], current, y_tau, slow_tau, 1.0, y_cap)
    return {"y_tau": float(y_tau), "slow_tau": float(slow_tau), "slow_gain": float(peak / np.max(unit)),
            "shape_rms": float(np.sqrt(np.mean(fit.fun ** 2)))}


def soft_floor(x, floor, soft):
    """The model's soft clip: x above the floor, floor + soft ln 2 at it, the floor far below."""
    return floor + soft * np.logaddexp(0, (np.asarray(x, float) - floor) / soft)


def fit_floor(linear, measured, start=(0.0, 0.02)):
    """Floor and softness of a soft clip from levels that the linear model predicts and those measured."""
    _finite("floor", linear, measured)
    linear, measured = np.asarray(linear, float), np.asarray(measured, float)
    if len(linear) < 2 or len(linear) != len(measured):
        raise FitError("floor: needs two or more pairs of levels")
    if not np.any(measured - linear > 0.01):
        raise FitError("floor: no level is clipped, so the floor is not seen")
    fit = least_squares(lambda p: soft_floor(linear, p[0], p[1]) - measured, start,
                        bounds=([-1.0, 1e-3], [2.0, 0.2]))
    if not fit.success:
        raise FitError(f"floor: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


# slow bank and its compression

def delivered(charges, ratio, gain, compress1, compress2, y_cap):
    """Charge that the slow bank puts into Y for each input charge.

    The model's bank gives ratio gain i (1 + compress1 v + compress2 v^2) with v
    Y's own swing; over a 3 ns pulse Y does not decay, so v is the charge
    delivered so far over y_cap.
    """
    charges = np.asarray(charges, float)
    if np.any(charges < 0):
        raise FitError("delivered: a charge is negative")
    order = np.argsort(charges)

    def slope(_, q):
        v = q / y_cap
        return [ratio * gain * max(1 + compress1 * v + compress2 * v * v, 0.0)]

    solution = solve_ivp(slope, (0, charges[order][-1]), [0.0], t_eval=charges[order], rtol=1e-9, atol=1e-21)
    if not solution.success:
        raise FitError(f"delivered: {solution.message}")
    out = np.empty_like(charges)
    out[order] = solution.y[0]
    return out


def fit_bank(charges, heights, peak_per_charge, gain, y_cap):
    """The slow bank's ratio and compression from slow-shaper peaks at the fitting charges.

    heights are the transistors' slow swings, already free of the shaper's own
    clipping; three fitting charges at least.
    """
    _finite("bank", charges, heights)
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    if len(charges) < 3 or len(charges) != len(heights):
        raise FitError("bank: needs three or more charges, each with its peak")
    if np.any(charges <= 0) or np.any(heights <= 0):
        raise FitError("bank: charges and peaks must be positive")
    smallest = np.argmin(charges)
    ratio0 = heights[smallest] / (charges[smallest] * gain * peak_per_charge)

    def residual(p):
        ratio, compress1, compress2 = p
        model = peak_per_charge * delivered(charges, ratio, gain, compress1, compress2, y_cap)
        return model / heights - 1

    fit = least_squares(residual, [ratio0, 0.0, 0.0], x_scale=[ratio0, 0.1, 0.1])
    if not fit.success:
        raise FitError(f"bank: {fit.message}")
    ratio, compress1, compress2 = fit.x
    return {"slow_ratio": float(ratio), "compress1": float(compress1), "compress2": float(compress2),
            "worst_fit_pct": float(100 * np.max(np.abs(fit.fun)))}


# fast path

def fast_response(t, current, fast_tau, mirror_tau, fast_gain):
    """Fast swing (rest minus fsout) for a bank current: X's CR and the RC, two equal poles, after the mirror's pole."""
    return fast_gain * _poles(t, current, [fast_tau, fast_tau, mirror_tau])


def fit_fast(t, swing, bank_charge, t0, span=60e-9):
    """CR-RC time constant, the mirror's pole and the gain, from the fast swing of a small pulse at t0."""
    _finite("fast", t, swing)
    t = np.asarray(t, float)
    grid = t0 - 20e-9 + _grid(span + 20e-9)
    if grid[-1] > t[-1] or grid[0] < t[0]:
        raise FitError("fast: the waveform does not cover the pulse's response")
    measured = np.interp(grid, t, swing)
    peak = np.max(measured)
    if not peak > 0:
        raise FitError("fast: no swing")
    current = gaussian(grid, bank_charge, t0)

    def residual(logs):
        model = fast_response(grid - grid[0], current, *np.exp(logs), 1.0)
        return model / np.max(model) - measured / peak

    fit = least_squares(residual, np.log([5e-9, 1e-9]), bounds=(np.log([0.5e-9, 0.05e-9]), np.log([50e-9, 20e-9])))
    if not fit.success:
        raise FitError(f"fast: {fit.message}")
    fast_tau, mirror_tau = np.exp(fit.x)
    unit = fast_response(grid - grid[0], current, fast_tau, mirror_tau, 1.0)
    return {"fast_tau": float(fast_tau), "tau_mirror": float(mirror_tau), "fast_gain": float(peak / np.max(unit)),
            "fast_shape_rms": float(np.sqrt(np.mean(fit.fun ** 2)))}


# track and hold

def fit_hold(levels, tracked, held, window=0.05):
    """Buffer offset, pedestal against level and the buffer's floor from levels tracked and then held.

    The offset and the pedestal's line are fitted where the buffer follows
    (tracked within `window` of level plus offset); the floor from every level.
    """
    _finite("hold", levels, tracked, held)
    levels, tracked, held = (np.asarray(a, float) for a in (levels, tracked, held))
    if len(levels) < 4 or not len(levels) == len(tracked) == len(held):
        raise FitError("hold: needs four or more levels, each tracked and held")
    offset = float(np.median(tracked - levels))
    follows = np.abs(tracked - levels - offset) < 0.005
    if np.count_nonzero(follows) < 3:
        raise FitError("hold: the buffer follows fewer than three levels")
    pedestal1, pedestal0 = np.polyfit(levels[follows] - 0.6, (held - tracked)[follows], 1)
    clipped = ~follows & (levels < np.median(levels))
    if np.any(clipped):
        floor, soft = fit_floor(levels + offset, tracked)
    else:
        floor, soft = float(np.min(levels) - 0.1), 0.01
    return {"buffer_offset": offset, "pedestal0": float(pedestal0), "pedestal1": float(pedestal1),
            "pedestal_level": 0.6, "buffer_floor": floor, "buffer_soft": soft, "floor_seen": bool(np.any(clipped))}


# figures of the record

def linearity_pct_fs(charges, held, full_scale_charge):
    """Largest deviation of held values from their best-fit line, in % of the line's swing over full_scale_charge."""
    _finite("linearity", charges, held)
    slope, _, _ = line_deviation(charges, held, 1.0)
    full_scale = abs(slope) * full_scale_charge
    if not full_scale > 1e-3:
        raise FitError(f"linearity: the held values move {full_scale * 1e3:.3g} mV over full scale")
    _, _, deviation = line_deviation(charges, held, full_scale)
    return float(np.max(np.abs(deviation))), deviation


def error_pct(model, reference):
    """|model / reference - 1| in %."""
    _finite("error", model, reference)
    if not reference > 0 or not model > 0:
        raise FitError(f"error: peaks must be positive ({model!r}, {reference!r})")
    return float(100 * abs(model / reference - 1))
