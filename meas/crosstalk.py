"""Figures of the crosstalk bench: a quiet channel's triggers and shifts while its neighbour takes a large charge."""

import sys

import numpy as np

from meas.signal import extremum, mean_in, rising_edges
from meas.waves import read_wrdata

AGGRESSORS = 31     # the other channels of a 32-channel chip
BEFORE = (300e-9, 20e-9)


def window(t, v, start, stop):
    """v's rest level (its mean over BEFORE start) and its samples in [start, stop]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    rest = mean_in(t, v, start - BEFORE[0], start - BEFORE[1])
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise ValueError(f"no samples in {start} to {stop}")
    return rest, v[inside]


def excursion(t, v, start, stop):
    """Largest excursion of v from its rest level in [start, stop], signed, in V.

    The side of the larger deviation is taken and its extremum placed by the
    peak routine, so one on the window's edge is an error.
    """
    rest, inside = window(t, v, start, stop)
    deviation = inside - rest
    sign = 1 if deviation.max() >= -deviation.min() else -1
    _, value = extremum(t, v, start, stop, sign)
    return value - rest


def fall_toward(t, v, start, stop):
    """Largest fall of v below its rest level in [start, stop], in V, and 0 if it never falls.

    Channel b fires when its fsout falls below its threshold, so only this
    side of fsout less vth counts against the gap between them.
    """
    rest, inside = window(t, v, start, stop)
    return max(0.0, rest - float(inside.min()))


def figures(waves, start, stop, vdd):
    t = waves["time"]
    shift = excursion(t, waves["v(xb.fsout)"], start, stop)
    kick = excursion(t, waves["v(vbl_f)"], start, stop)
    edges = rising_edges(t, waves["v(trig_b)"], vdd / 2)
    a_edges = rising_edges(t, waves["v(trig_a)"], vdd / 2)
    if len(a_edges) == 0:
        raise ValueError("channel a does not fire on its charge")
    printed = {
        "a_triggers": len(a_edges),
        "b_triggers": len(edges),
        "b_shift_mv": shift * 1e3,
        "b_shift_31_mv": AGGRESSORS * shift * 1e3,
        "vblf_kick_mv": kick * 1e3,
    }
    toward = fall_toward(t, waves["v(xb.fsout)"] - waves["v(vth_b)"], start, stop)
    printed["b_toward_mv"] = toward * 1e3
    printed["b_toward_31_mv"] = AGGRESSORS * toward * 1e3
    return printed


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m meas.crosstalk WAVES START STOP VDD")
    try:
        start, stop, vdd = (float(value) for value in argv[1:])
        waves = read_wrdata(argv[0], ["v(xb.fsout)", "v(vth_b)", "v(vbl_f)", "v(trig_a)", "v(trig_b)"])
        printed = figures(waves, start, stop, vdd)
    except ValueError as error:
        print(f"error: crosstalk: {error}")
        sys.exit(1)
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
