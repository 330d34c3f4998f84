"""Plot of the whole channel for 1 and 10 p.e. at gain code 0, from the chain bench's waveforms."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import chain_plan as planned  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

PANELS = [("v(in)", "in (V)"), ("v(xdut.fsout)", "fsout (V)"), ("v(trig)", "trig (V)"),
          ("v(xdut.ssout)", "ssout (V)"), ("v(qout)", "qout (V)"), ("v(hold)", "hold (V)")]


def plot(data, target, title):
    waves = read_wrdata(data, [name for name, _ in PANELS])
    t = waves["time"]
    pulses = [pulse for pulse in planned.plan()[0]
              if pulse.code == 0 and pulse.counted and pulse.pe in (1, 10)]
    figure, axes = plt.subplots(len(PANELS), len(pulses), sharex="col", figsize=(8, 8), dpi=80)
    for column, pulse in enumerate(sorted(pulses, key=lambda p: p.pe)):
        keep = (t > pulse.time - 50e-9) & (t < pulse.time + 1.2e-6)
        for row, (name, label) in enumerate(PANELS):
            axis = axes[row][column]
            axis.plot((t[keep] - pulse.time) * 1e9, waves[name][keep], linewidth=1)
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(label)
        axes[0][column].set_title(f"{pulse.pe:g} p.e., gain code 0")
        axes[-1][column].set_xlabel("time after the input peak (ns)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m meas.plot CHAIN_DAT TARGET_PNG TITLE")
    plot(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
