"""Figures of the trigger bench: edges on each charge and in the quiet microsecond after it."""

import os
import sys
from pathlib import Path

from meas.signal import count_in, pulse_peaks, rising_edges
from meas.waves import read_wrdata

INPUT_LEVEL = 2e-6
FIRE_WINDOW = 1e-6   # the charge's own trigger
QUIET_WINDOW = 1e-6  # then no charge and no trigger


def count(t, trig, g3, current, vdd):
    """Edges a code: {code: (fires, false)} for each charge found in the anode current."""
    edges = rising_edges(t, trig, vdd / 2)
    figures = {}
    for peak in pulse_peaks(t, current, INPUT_LEVEL):
        code = 15 if g3[t.searchsorted(peak)] > vdd / 2 else 0
        if code in figures:
            raise ValueError(f"two charges at code {code}")
        start = peak - 10e-9
        if start + FIRE_WINDOW + QUIET_WINDOW > t[-1]:
            raise ValueError(f"the run ends before the quiet window after {peak:.4g} s")
        fires = count_in(edges, start, start + FIRE_WINDOW)
        false = count_in(edges, start + FIRE_WINDOW, start + FIRE_WINDOW + QUIET_WINDOW)
        figures[code] = (fires, false)
    if sorted(figures) != [0, 15]:
        raise ValueError(f"expected a charge at codes 0 and 15, found {sorted(figures)}")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(folder) / "trigger.dat", ["i(vpmt)", "v(trig)", "v(g3)"])
    figures = count(waves["time"], waves["v(trig)"], waves["v(g3)"], waves["i(vpmt)"], vdd)
    for code, suffix in ((0, "lo"), (15, "hi")):
        fires, false = figures[code]
        print(f"fires_{suffix} = {fires}")
        print(f"false_{suffix} = {false}")


if __name__ == "__main__":
    main()
