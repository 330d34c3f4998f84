"""Figures of the fast_tp bench: peaking time, amplitude and undershoot a gain code."""

import os
import sys
from pathlib import Path

from meas.signal import extremum, mean_in, pulse_peaks
from meas.waves import read_wrdata

INPUT_LEVEL = 2e-6  # a pulse of the anode current exceeds this
SEARCH = 100e-9     # fsout's peak lies within this after the input's
TAIL = 400e-9       # undershoot searched over this after fsout's peak


def shape(t, fsout, peak):
    """Peaking time, amplitude and undershoot (fraction of the amplitude) of one pulse.

    fsout pulses down from its baseline, so its peak is a minimum and an
    undershoot rises above the baseline.
    """
    baseline = mean_in(t, fsout, peak - 300e-9, peak - 20e-9)
    time, low = extremum(t, fsout, peak, peak + SEARCH, -1)
    amplitude = baseline - low
    if amplitude <= 0:
        raise ValueError(f"no downward fast pulse after the input at {peak:.4g} s")
    _, high = extremum(t, fsout, time, time + TAIL, 1)
    return time - peak, amplitude, max(high - baseline, 0.0) / amplitude


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(folder) / "fast_tp.dat", ["i(vpmt)", "v(xdut.fsout)", "v(g3)"])
    t = waves["time"]
    peaks = pulse_peaks(t, waves["i(vpmt)"], INPUT_LEVEL)
    if len(peaks) != 2:
        sys.exit(f"expected two input pulses, found {len(peaks)}")
    worst_tp, worst_undershoot = 0.0, 0.0
    for peak in peaks:
        code = 15 if waves["v(g3)"][t.searchsorted(peak)] > vdd / 2 else 0
        tp, amplitude, undershoot = shape(t, waves["v(xdut.fsout)"], peak)
        print(f"tp{code}_ns = {tp * 1e9:.3f}")
        print(f"amplitude{code}_mv = {amplitude * 1e3:.2f}")
        print(f"undershoot{code}_pct = {undershoot * 100:.2f}")
        worst_tp = max(worst_tp, tp)
        worst_undershoot = max(worst_undershoot, undershoot)
    print(f"undershoot_pct = {worst_undershoot * 100:.2f}")
    print(f"tp_ns = {worst_tp * 1e9:.3f}")


if __name__ == "__main__":
    main()
