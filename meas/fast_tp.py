"""Figures of the fast_tp bench: peaking time, amplitude and undershoot a gain code."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.signal import extremum, pulse_height, pulse_peaks
from meas.waves import read_wrdata

INPUT_LEVEL = 2e-6      # a pulse of the anode current exceeds this
SEARCH = 100e-9         # fsout's peak lies within this after the input's
TAIL = 400e-9           # undershoot searched over this after fsout's peak
NOMINAL_RATIO = 2.875   # gain of code 15 over code 0
COLUMNS = ["i(vpmt)", "v(xdut.fsout)", "v(g3)"]


def undershoot(t, fsout, time, baseline, height):
    """Largest rise above the baseline after the peak at time, as a fraction of height.

    A tail that returns to the baseline from below has none. A tail still above
    the baseline and rising at the window's end is an error.
    """
    t = np.asarray(t, float)
    fsout = np.asarray(fsout, float)
    inside = np.nonzero((t >= time) & (t <= time + TAIL))[0]
    if len(inside) < 3 or t[-1] < time + TAIL:
        raise ValueError(f"the run ends before the undershoot window after {time:.6g} s")
    last = inside[np.argmax(fsout[inside])]
    if last == inside[-1]:
        if fsout[last] - baseline > 1e-3 * height:
            raise ValueError(f"fsout still rises {TAIL * 1e9:.0f} ns after the peak at {time:.6g} s")
        return 0.0
    _, high = extremum(t, fsout, time, time + TAIL, 1)
    return max(high - baseline, 0.0) / height


def shape(t, fsout, start):
    """Peaking time, amplitude and undershoot (a fraction of the amplitude) of one pulse.

    fsout pulses down from its baseline, so its peak is a minimum and an
    undershoot rises above the baseline. The search starts at the input's peak,
    so a shape that peaks with its input or before it is refused.
    """
    time, baseline, height = pulse_height(t, fsout, start, SEARCH, -1)
    return time - start, height, undershoot(t, fsout, time, baseline, height)


def figures(waves, vdd):
    """{code: (tp, amplitude, undershoot)} for the 1 p.e. pulses at codes 0 and 15."""
    t = waves["time"]
    found = {}
    for peak in pulse_peaks(t, waves["i(vpmt)"], INPUT_LEVEL):
        code = 15 if waves["v(g3)"][t.searchsorted(peak)] > vdd / 2 else 0
        if code in found:
            raise ValueError(f"two input pulses at code {code}")
        found[code] = shape(t, waves["v(xdut.fsout)"], peak)
    if sorted(found) != [0, 15]:
        raise ValueError(f"expected one input pulse at each of codes 0 and 15, found codes {sorted(found)}")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = figures(read_wrdata(Path(folder) / "fast_tp.dat", COLUMNS), vdd)
    for code, (tp, height, under) in sorted(found.items()):
        print(f"tp{code}_ns = {tp * 1e9:.3f}")
        print(f"amplitude{code}_mv = {height * 1e3:.2f}")
        print(f"undershoot{code}_pct = {under * 100:.2f}")
    ratio = found[15][1] / found[0][1]
    print(f"amplitude_ratio = {ratio:.4f}")
    print(f"amp_ratio_err_pct = {100 * abs(ratio / NOMINAL_RATIO - 1):.3f}")
    print(f"undershoot_pct = {max(value[2] for value in found.values()) * 100:.2f}")
    print(f"tp_ns = {max(value[0] for value in found.values()) * 1e9:.3f}")


if __name__ == "__main__":
    main()
