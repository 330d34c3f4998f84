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


def linearity_tables(text):
    """The model bench's record: [(charge, held)] of the model and [(charge, transistors, model)] of the swing."""
    blocks, current = [], None
    for line in text.splitlines():
        if line.startswith("#"):
            current = []
            blocks.append(current)
        elif line.strip():
            if current is None:
                raise ValueError("a value before the first header")
            current.append([float(field) for field in line.split()])
    if len(blocks) != 2 or not blocks[0] or not blocks[1]:
        raise ValueError("expected two tables, the held record and the slow swing")
    if any(len(row) != 2 for row in blocks[0]) or any(len(row) != 3 for row in blocks[1]):
        raise ValueError("expected two columns in the held record and three in the swing table")
    return np.array(blocks[0]), np.array(blocks[1])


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


def slow_linearity(run, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        path = run / "spec" / "model" / corner / "model_linearity.dat"
        held, swing = linearity_tables(path.read_text())
        slope, offset = np.polyfit(held[:, 0], held[:, 1], 1)
        scale = abs(slope) * 100
        left.plot(held[:, 0], 100 * (held[:, 1] - (slope * held[:, 0] + offset)) / scale, marker=".", label=corner)
        if corner == "tt":
            right.plot(swing[:, 0], swing[:, 1] * 1e3, "o", label="transistors")
            right.plot(swing[:, 0], swing[:, 2] * 1e3, "-", label="model")
    left.axhline(2, color="0.4", linewidth=0.8, linestyle="--")
    left.axhline(-2, color="0.4", linewidth=0.8, linestyle="--")
    left.set_xlabel("charge (p.e.), gain code 15")
    left.set_ylabel("held value off its line (% FS)")
    left.set_title("Slow channel linearity (model)")
    left.legend(fontsize=7)
    right.set_xlabel("charge (p.e.), gain code 15")
    right.set_ylabel("slow shaper swing (mV)")
    right.set_title("Model against transistors, tt")
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    _save(figure, target, "model bench at each locked corner: fitted to block runs (drawn preamp and fshaper "
          "extracted), then 25 charges through the model")


def powerup(run, target):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    for corner in ("tt", "ss_cold"):
        waves = read_wrdata(run / "spec" / "powerup" / corner / "powerup.dat", ["v(trig)", "v(vth)", "v(xdut.fsout)"])
        t = waves["time"] * 1e6
        line, = upper.plot(t, waves["v(xdut.fsout)"], linewidth=1, label=f"fsout, {corner}")
        upper.plot(t, waves["v(vth)"], linewidth=1, linestyle="--", color=line.get_color(), label=f"vth, {corner}")
        lower.plot(t, waves["v(trig)"], linewidth=1, label=f"trig, {corner}")
    upper.set_ylabel("V")
    upper.set_title("Power-up: 1 us supply ramp, 0.33 p.e. every 1 us")
    upper.legend(fontsize=7, ncol=2)
    lower.set_ylabel("trig (V)")
    lower.set_xlabel("time from the start of the ramp (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    _save(figure, target, "powerup bench, one bias with 32 channels' load, code 0, drawn core extracted")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m meas.figures RUN_FOLDER FIGURE_FOLDER")
    run, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, draw in (("fast_pulses", fast_pulses), ("gain_ratios", gain_ratios),
                       ("threshold_curve", threshold_curve), ("slow_linearity", slow_linearity),
                       ("powerup", powerup)):
        try:
            draw(run, folder / f"{name}.png")
            print(f"wrote {folder / name}.png")
        except (OSError, ValueError, WaveError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        sys.exit("\n".join(failed))


if __name__ == "__main__":
    main()
