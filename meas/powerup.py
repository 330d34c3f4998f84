"""Time to a working trigger after a supply ramp, from the powerup bench."""

import sys

import numpy as np

from meas.signal import count_in, pulse_peaks, rising_edges
from meas.waves import read_wrdata

INPUT_LEVEL = 2e-6    # anode current that marks a pulse
LEAD = 20e-9          # trig must be low this long before a pulse's peak
FIRE_WINDOW = 200e-9  # the pulse's own trigger edge lies within this after the peak
REST_AFTER = 500e-9   # fsout counts as at rest from this long after a peak
TOLERANCE = 1e-3      # settled: within 1 mV of the final value
CONFIRM = 3           # pulses that must fire in a row at the end of the run


def fire_time(t, trig, current, vdd):
    """Time of the trigger edge from which every later pulse fires once and nothing else fires.

    A pulse counts only if trig is low just before it, rises once within its
    window, and does not rise again before the next pulse (or the run's end).
    """
    t = np.asarray(t, float)
    trig = np.asarray(trig, float)
    level = vdd / 2
    edges = rising_edges(t, trig, level)
    peaks = pulse_peaks(t, current, INPUT_LEVEL)
    if len(peaks) < CONFIRM:
        raise ValueError(f"{len(peaks)} pulses found, at least {CONFIRM} needed")
    good = []
    for k, peak in enumerate(peaks):
        start = peak - LEAD
        stop = peak + FIRE_WINDOW
        following = peaks[k + 1] - LEAD if k + 1 < len(peaks) else t[-1] + 1e-12
        if stop > following:
            raise ValueError("pulses lie closer than the fire window")
        low_before = np.interp(start, t, trig) < level
        fired = count_in(edges, start, stop) == 1
        quiet = count_in(edges, stop, following) == 0
        good.append(low_before and fired and quiet)
    if not all(good[-CONFIRM:]):
        raise ValueError(f"the last {CONFIRM} pulses do not all fire cleanly: the run ends before the trigger works")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    peak = peaks[first]
    return float(edges[(edges >= peak - LEAD) & (edges < peak + FIRE_WINDOW)][0])


def settle_time(t, v, final, keep=None):
    """Time after which v stays within TOLERANCE of final, over the samples in keep.

    The crossing into the band is linearly interpolated; a waveform that is
    outside the band at its last kept sample has not settled.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    keep = np.ones(len(t), bool) if keep is None else np.asarray(keep, bool)
    index = np.nonzero(keep)[0]
    if len(index) < 2:
        raise ValueError("fewer than two samples to judge settling on")
    error = np.abs(v[index] - final)
    outside = np.nonzero(error > TOLERANCE)[0]
    if len(outside) == 0:
        return float(t[index[0]])
    last = outside[-1]
    if last == len(index) - 1:
        raise ValueError(f"still {error[-1] * 1e3:.3g} mV from its final value at the end of the run")
    a, b = index[last], index[last + 1]
    if b != a + 1:
        return float(t[b])
    fraction = (error[last] - TOLERANCE) / (error[last] - error[last + 1])
    return float(t[a] + fraction * (t[b] - t[a]))


def at_rest(t, current):
    """Samples away from every pulse: from LEAD before a peak to REST_AFTER after it is excluded."""
    t = np.asarray(t, float)
    keep = np.ones(len(t), bool)
    for peak in pulse_peaks(t, current, INPUT_LEVEL):
        keep &= ~((t >= peak - LEAD) & (t <= peak + REST_AFTER))
    return keep


def ready(waves, vth_final, fsout_final, vdd):
    """Figures in us: the trigger's, the threshold's, the baseline's time, and the latest of them."""
    t = waves["time"]
    current = waves["i(vpmt)"]
    rest = at_rest(t, current)
    # vth is judged at rest as well: while the comparator fires, its input kicks
    # vth by a few mV for some 30 ns through the threshold source's 10 kOhm
    figures = {
        "t_fire_us": fire_time(t, waves["v(trig)"], current, vdd),
        "t_vth_us": settle_time(t, waves["v(vth)"], vth_final, rest),
        "t_baseline_us": settle_time(t, waves["v(xdut.fsout)"], fsout_final, rest),
    }
    figures = {name: value * 1e6 for name, value in figures.items()}
    figures["t_ready_us"] = max(figures.values())
    return figures


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m meas.powerup WAVES VTH_FINAL FSOUT_FINAL VDD")
    try:
        vth_final, fsout_final, vdd = (float(value) for value in argv[1:])
        waves = read_wrdata(argv[0], ["v(trig)", "v(vth)", "v(xdut.fsout)", "i(vpmt)"])
        figures = ready(waves, vth_final, fsout_final, vdd)
    except ValueError as error:
        print(f"error: powerup: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
