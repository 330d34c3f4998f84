"""Datasheet figures, drawn from the run folders that `signoff run signoff/channel.toml` leaves.

`python3 -m meas.figures RUN_FOLDER FIGURE_FOLDER` reads RUN_FOLDER/spec/BENCH/CORNER
and writes one PNG a figure; each figure's caption names the bench and corner.
"""

import re
import sys
from math import erf, sqrt
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas.signal import pulse_peaks  # noqa: E402
from meas.waves import WaveError, read_wrdata  # noqa: E402

RATIO_LINE = re.compile(r"^(fast|slow) bank, ([0-9.]+) p\.e\., code +(\d+): ratio error ([+-]?[0-9.]+)%$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")


def ratio_errors(text):
    """{(bank, pe): [error % of codes 1..15]} from the gain_ratio bench's printout."""
    found = {}
    for line in text.splitlines():
        match = RATIO_LINE.match(line.strip())
        if match:
            bank, pe, code, error = match.groups()
            found.setdefault((bank, float(pe)), {})[int(code)] = float(error)
    if not found:
        raise ValueError("no ratio error lines")
    result = {}
    for key, codes in found.items():
        if sorted(codes) != list(range(1, 16)):
            raise ValueError(f"{key[0]} bank at {key[1]:g} p.e.: codes {sorted(codes)}, expected 1 to 15")
        result[key] = [codes[code] for code in range(1, 16)]
    return result


def figure_value(text, name):
    """The last value printed as 'name = number'; a missing one is an error."""
    values = [float(match.group(2)) for match in map(FIGURE_LINE.match, map(str.strip, text.splitlines()))
              if match and match.group(1) == name]
    if not values:
        raise ValueError(f"no figure {name}")
    return values[-1]


def fired_fraction(charges, thresholds, sigma):
    """Share of channels that fire at each charge: thresholds spread by noise of rms sigma."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.size == 0 or sigma <= 0:
        raise ValueError("need thresholds and a positive noise")
    return np.array([np.mean([0.5 * (1 + erf((q - t) / (sigma * sqrt(2)))) for t in thresholds])
                     for q in charges])


def _save(figure, target, caption):
    figure.text(0.01, 0.005, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def fast_pulses(run, target):
    folder = run / "spec" / "fast_tp" / "tt"
    waves = read_wrdata(folder / "fast_tp.dat", ["i(vpmt)", "v(xdut.fsout)", "v(g3)"])
    t = waves["time"]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for peak in pulse_peaks(t, waves["i(vpmt)"], 2e-6):
        code = 15 if waves["v(g3)"][t.searchsorted(peak)] > 0.9 else 0
        keep = (t > peak - 20e-9) & (t < peak + 300e-9)
        rest = np.median(waves["v(xdut.fsout)"][(t > peak - 200e-9) & (t < peak - 20e-9)])
        axis.plot((t[keep] - peak) * 1e9, (waves["v(xdut.fsout)"][keep] - rest) * 1e3,
                  label=f"gain code {code}")
    axis.set_xlabel("time after the input current's peak (ns)")
    axis.set_ylabel("fsout from rest (mV)")
    axis.set_title("Fast shaper output, 1 p.e.")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    _save(figure, target, "fast_tp bench, tt (1.8 V, 27 C), drawn core extracted")


def gain_ratios(run, target):
    base = run / "spec" / "gain_ratio"
    typical = ratio_errors((base / "tt" / "post.log").read_text())
    samples = [ratio_errors(path.read_text()) for path in sorted(base.glob("tt_sample_*/post.log"))]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    codes = np.arange(1, 16)
    for key, errors in sorted(typical.items()):
        line, = axis.plot(codes, errors, marker="o", markersize=3, label=f"{key[0]} bank, {key[1]:g} p.e.")
        if samples:
            spread = np.array([sample[key] for sample in samples])
            axis.fill_between(codes, spread.min(axis=0), spread.max(axis=0), color=line.get_color(), alpha=0.15)
    axis.axhline(3, color="0.4", linewidth=0.8, linestyle="--")
    axis.axhline(-3, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("gain code")
    axis.set_ylabel("ratio to code 0, error (%)")
    axis.set_title("Gain code ratios against 1 + code/8")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    _save(figure, target, f"gain_ratio bench, tt without mismatch (lines) and {len(samples)} mismatch samples "
          "(bands), drawn preamp extracted")


def threshold_curve(run, target):
    thresholds = [figure_value(path.read_text(), "thr_pe")
                  for path in sorted((run / "spec" / "thr_spread").glob("tt_sample_*/run.log"))]
    if not thresholds:
        raise ValueError("no thr_spread samples")
    noise = figure_value((run / "spec" / "fast_noise" / "tt" / "run.log").read_text(), "noise_pe")
    charges = np.linspace(0.05, 0.35, 121)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    axis.plot(charges, fired_fraction(charges, thresholds, noise), label=f"with noise of {noise:.3f} p.e. rms")
    ordered = np.sort(thresholds)
    axis.step(ordered, np.arange(1, len(ordered) + 1) / len(ordered), where="post",
              label=f"thresholds of {len(ordered)} channels, noiseless")
    axis.axvline(1 / 3, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("charge (p.e. at gain code 0)")
    axis.set_ylabel("fraction fired")
    axis.set_title("Trigger threshold at gain code 0")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    _save(figure, target, "thr_spread bench, 30 mismatch samples, tt, core extracted; noise from fast_noise "
          "(.noise, code 15): an estimate")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m meas.figures RUN_FOLDER FIGURE_FOLDER")
    run, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, draw in (("fast_pulses", fast_pulses), ("gain_ratios", gain_ratios),
                       ("threshold_curve", threshold_curve)):
        try:
            draw(run, folder / f"{name}.png")
            print(f"wrote {folder / name}.png")
        except (OSError, ValueError, WaveError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
