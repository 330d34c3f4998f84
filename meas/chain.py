"""Figures of the chain bench: missed and false triggers, held values off the line.

Run by the sign-off command after the chain deck, in the project's root, with
the run's folder in SIGNOFF_DIR; prints `errors = N` and the figures behind it.
"""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import chain_plan as planned
from meas.signal import count_in, line_deviation, rising_edges
from meas.waves import read_wrdata

LIMIT_PCT_FS = 2.0
COLUMNS = ["v(in)", "v(xdut.fsout)", "v(trig)", "v(xdut.ssout)", "v(qout)", "v(vbl_f)", "v(hold)"]


@dataclass
class Result:
    missed: int = 0
    extra: int = 0
    false_triggers: int = 0
    off_line: int = 0
    load_triggers: int = 0
    recovered: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    worst_pct_fs: float = 0.0
    slopes: dict = field(default_factory=dict)
    vbl_excursion: float = 0.0

    @property
    def errors(self):
        return self.missed + self.extra + self.false_triggers + self.off_line


def pulse_window(pulse):
    return pulse.time - 10e-9, pulse.time + planned.TRIGGER_WINDOW


def evaluate(waves, vdd, pulses, loads, end):
    """Count the chain's errors on waveforms `waves` (a dict of arrays)."""
    t = waves["time"]
    if t[-1] < end - 1e-9:
        raise ValueError(f"the run stops at {t[-1]:.4g} s, before the sequence's end {end:.4g} s")
    edges = rising_edges(t, waves["v(trig)"], vdd / 2)
    result = Result()

    # triggers: one in each counted pulse's window, none elsewhere
    excluded = []
    for pulse in pulses:
        start, stop = pulse_window(pulse)
        excluded.append((start, stop))
        count = count_in(edges, start, stop)
        first = edges[(edges >= start) & (edges < stop)]
        when = f"{(first[0] - pulse.time) * 1e9:.1f} ns after" if len(first) else "none"
        if pulse.counted:
            result.missed += count == 0
            result.extra += max(count - 1, 0)
        else:
            result.recovered.append(int(count >= 1))
        kind = "counted" if pulse.counted else "recovery, not counted"
        result.lines.append(
            f"pulse {pulse.pe:g} p.e. at {pulse.time * 1e6:.2f} us, code {pulse.code} ({kind}): "
            f"{count} trigger edge(s), first {when}")
    for time, code in loads:
        stop = time + planned.LOAD_WAIT
        excluded.append((time, stop))
        result.load_triggers += count_in(edges, time, stop)
    for edge in edges:
        if edge < planned.SETTLE - 100e-9:
            continue
        if not any(start <= edge < stop for start, stop in excluded):
            result.false_triggers += 1
            result.lines.append(f"false trigger at {edge * 1e6:.3f} us")

    # held values: a line a code, deviations in % of that code's full scale
    for code in sorted({pulse.code for pulse in pulses}):
        counted = [pulse for pulse in pulses if pulse.counted and pulse.code == code]
        charges = np.array([pulse.pe for pulse in counted])
        held = np.array([
            np.interp(pulse.time + planned.HOLD_DELAY + planned.READ_DELAY, t, waves["v(qout)"])
            for pulse in counted])
        slope, intercept, _ = line_deviation(charges, held, 1.0)
        full_scale = abs(slope) * planned.FULL_SCALE_PE
        if full_scale <= 0:
            raise ValueError(f"code {code}: held values do not move with charge")
        _, _, deviation = line_deviation(charges, held, full_scale)
        result.slopes[code] = slope
        for pulse, value, pct in zip(counted, held, deviation):
            off = abs(pct) > LIMIT_PCT_FS
            result.off_line += off
            result.worst_pct_fs = max(result.worst_pct_fs, abs(pct))
            result.lines.append(
                f"held {value:.4f} V for {pulse.pe:g} p.e. at code {code}: "
                f"{pct:+.2f}% of full scale from the line{' (off the line)' if off else ''}")

    settled = t >= planned.SETTLE - 500e-9
    vbl = waves["v(vbl_f)"][settled]
    result.vbl_excursion = float(np.max(np.abs(vbl - vbl[0])))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(folder) / "chain.dat", COLUMNS)
    pulses, loads, end = planned.plan()
    result = evaluate(waves, vdd, pulses, loads, end)
    for line in result.lines:
        print(line)
    print(f"missed = {result.missed}")
    print(f"extra = {result.extra}")
    print(f"false_triggers = {result.false_triggers}")
    print(f"off_line = {result.off_line}")
    print(f"worst_line_pct_fs = {result.worst_pct_fs:.3f}")
    print(f"load_triggers = {result.load_triggers}")
    print(f"recovered = {min(result.recovered) if result.recovered else 0}")
    if 0 in result.slopes and 15 in result.slopes:
        print(f"gain15_over_0 = {result.slopes[15] / result.slopes[0]:.4f}")
    print(f"vbl_excursion_mv = {result.vbl_excursion * 1e3:.3f}")
    print(f"errors = {result.errors}")


if __name__ == "__main__":
    main()
