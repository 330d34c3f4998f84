"""Threshold and hold timing at the corner, from a bench's calibration run."""

import sys
from pathlib import Path

from meas import fast_tp
from meas.signal import extremum, mean_in, pulse_height
from meas.waves import read_wrdata

THRESHOLD_PE = 0.17        # threshold below the baseline reference, in A_1pe
SLOW_SEARCH = (50e-9, 500e-9)  # ssout's peak lies this long after its input


def threshold(t, fsout, vbl_f, start):
    """A_1pe, fsout's baseline and the threshold for the 1 p.e. pulse whose input peaks at start.

    The threshold is set from the shared reference vbl_f, as the chip's
    threshold DAC takes it.
    """
    _, baseline, height = pulse_height(t, fsout, start, fast_tp.SEARCH, -1)
    reference = mean_in(t, vbl_f, start - 300e-9, start - 20e-9)
    return height, baseline, reference - THRESHOLD_PE * height


def slow_peak(t, ssout, start):
    """Delay from the input's peak at start to ssout's peak (a minimum)."""
    time, _ = extremum(t, ssout, start + SLOW_SEARCH[0], start + SLOW_SEARCH[1], -1)
    return time - start


def script(waves, fast_start, slow_start=None):
    """An ngspice script that sets a1pe, fast_baseline, vth_cal (and hold_delay), and the figures to print."""
    t = waves["time"]
    height, baseline, vth = threshold(t, waves["v(xdut.fsout)"], waves["v(vbl_f)"], fast_start)
    settings = {"a1pe": height, "fast_baseline": baseline, "vth_cal": vth}
    printed = {"a1pe_mv": height * 1e3, "vth_v": vth}
    if slow_start is not None:
        delay = slow_peak(t, waves["v(xdut.ssout)"], slow_start)
        settings["hold_delay"] = delay
        printed["slow_peak_ns"] = delay * 1e9
    lines = ["*ng_script"] + [f"set {name} = {value:.9g}" for name, value in settings.items()]
    return "\n".join(lines) + "\n", printed


def main(argv):
    # On any failure the script is not written, so the deck's source command stops the run.
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 -m meas.calibration WAVES SCRIPT FAST_START [SLOW_START]")
    columns = ["v(xdut.fsout)", "v(vbl_f)"] + ["v(xdut.ssout)"] * (len(argv) == 4)
    try:
        starts = [float(value) for value in argv[2:]]
        text, printed = script(read_wrdata(argv[0], columns), *starts)
    except ValueError as error:
        print(f"error: calibration: {error}")
        sys.exit(1)
    Path(argv[1]).write_text(text)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
