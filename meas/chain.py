"""Figures of the chain bench: triggers, held values against their line, slow gain and recovery.

Run by the sign-off command after the chain deck, in the project's root, with
the run's folder in SIGNOFF_DIR.
"""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import chain_plan as planned
from meas.signal import count_in, extremum, line_deviation, rising_edges
from meas.waves import read_wrdata

LIMIT_PCT_FS = 2.0
BUFFER_FLOOR = 0.25     # lowest input that the track-and-hold buffer follows
SLOW_SEARCH = (50e-9, 500e-9)
COLUMNS = ["v(xdut.fsout)", "v(trig)", "v(xdut.ssout)", "v(qout)", "v(vbl_f)", "v(hold)", "v(hit)"]
CODE_ONE_GAIN = 1.125   # nominal gain of code 1 over code 0


@dataclass
class Result:
    missed: int = 0
    extra: int = 0
    false_triggers: int = 0
    off_line: int = 0
    load_triggers: int = 0
    hit_errors: int = 0
    load_hits: int = 0
    code_one_gain: float = None
    recovered: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    worst_pct_fs: float = 0.0
    slopes: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    gain_100_10: dict = field(default_factory=dict)
    hold_skew: float = 0.0
    vbl_excursion: float = 0.0

    @property
    def errors(self):
        return self.missed + self.extra + self.false_triggers + self.off_line + self.hit_errors


def pulse_window(pulse):
    return pulse.time - 10e-9, pulse.time + planned.TRIGGER_WINDOW


def _triggers(result, edges, pulses, loads):
    """One edge in each charge's window, none in an empty slot or between pulses."""
    excluded = []
    for pulse in pulses:
        if not pulse.pe:
            continue
        start, stop = pulse_window(pulse)
        excluded.append((start, stop))
        inside = edges[(edges >= start) & (edges < stop)]
        when = f"{(inside[0] - pulse.time) * 1e9:.1f} ns after" if len(inside) else "none"
        if pulse.counted:
            result.missed += len(inside) == 0
            result.extra += max(len(inside) - 1, 0)
        else:
            result.recovered[pulse.code] = int(len(inside) >= 1)
        kind = "counted" if pulse.counted else "recovery, not counted"
        result.lines.append(
            f"pulse {pulse.pe:g} p.e. at {pulse.time * 1e6:.2f} us, code {pulse.code} ({kind}): "
            f"{len(inside)} trigger edge(s), first {when}")
    for time, _ in loads:
        stop = time + planned.LOAD_WAIT
        excluded.append((time, stop))
        result.load_triggers += count_in(edges, time, stop)
    for edge in edges:
        if edge < planned.SETTLE - 100e-9:
            continue
        if not any(start <= edge < stop for start, stop in excluded):
            result.false_triggers += 1
            result.lines.append(f"false trigger at {edge * 1e6:.3f} us")


def _hits(result, waves, vdd, pulses, loads, edges):
    """chctl's hit latch: set by each trigger edge of a slot, clear otherwise, never set by a load.

    A slot's edges count from 400 ns before it, after the previous slot's clear.
    """
    t = waves["time"]
    hit = waves["v(hit)"]

    def level(time):
        return float(np.interp(time, t, hit)) > vdd / 2

    for pulse in pulses:
        if not pulse.counted:
            continue
        read = pulse.time + planned.HIT_READ
        expected = count_in(edges, pulse.time - 400e-9, read - 10e-9) > 0
        if level(read) != expected:
            result.hit_errors += 1
            result.lines.append(f"hit {'set' if level(read) else 'clear'} after {pulse.pe:g} p.e. at "
                                f"{pulse.time * 1e6:.2f} us, code {pulse.code}, "
                                f"with{'' if expected else 'out'} a trigger")
    for time, code in loads:
        if level(time + planned.LOAD_WAIT - 20e-9):
            result.load_hits += 1
            result.lines.append(f"hit set by the load of code {code} at {time * 1e6:.2f} us")


def _held_values(result, waves, vdd, pulses):
    """Each held slot's value on qout, read after its own hold strobe, and the strobe's time."""
    t = waves["time"]
    strobes = rising_edges(t, waves["v(hold)"], vdd / 2)
    times = {}
    for pulse in pulses:
        if not pulse.counted:
            continue
        found = strobes[(strobes >= pulse.time) & (strobes < pulse.time + planned.SPACING / 2)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} hold strobes after the slot at {pulse.time:.6g} s, expected one")
        times[pulse] = found[0]
        result.held[(pulse.code, pulse.pe)] = float(np.interp(found[0] + planned.READ_DELAY, t, waves["v(qout)"]))
    return times


def _slow_gain(result, code):
    """Slow gain at 100 p.e. over that at 10 p.e., each from the code's held zero."""
    zero = result.held[(code, 0)]
    gain = {pe: (zero - result.held[(code, pe)]) / pe for pe in (10, 100)}
    if not gain[10] > 0:
        raise ValueError(f"code {code}: the held value does not fall with charge ({gain[10]:.4g} V/p.e. at 10 p.e.)")
    result.gain_100_10[code] = gain[100] / gain[10]
    result.lines.append(
        f"code {code}: held {zero:.4f} V without charge, slow gain {gain[10] * 1e3:.4f} mV/p.e. at 10 p.e., "
        f"{gain[100] * 1e3:.4f} mV/p.e. at 100 p.e.")


def _line(result, code, pulses):
    """Held values of the code's charges against their best-fit line, in % of the code's full scale."""
    charged = [pulse for pulse in pulses if pulse.counted and pulse.pe and pulse.code == code]
    charges = np.array([pulse.pe for pulse in charged])
    held = np.array([result.held[(code, pulse.pe)] for pulse in charged])
    slope, _, _ = line_deviation(charges, held, 1.0)
    full_scale = abs(slope) * planned.FULL_SCALE_PE
    if full_scale <= 0:
        raise ValueError(f"code {code}: held values do not move with charge")
    _, _, deviation = line_deviation(charges, held, full_scale)
    result.slopes[code] = slope
    for pulse, value, pct in zip(charged, held, deviation):
        off = abs(pct) > LIMIT_PCT_FS
        result.off_line += off
        result.worst_pct_fs = max(result.worst_pct_fs, abs(pct))
        result.lines.append(
            f"held {value:.4f} V for {pulse.pe:g} p.e. at code {code}: "
            f"{pct:+.2f}% of full scale from the line{' (off the line)' if off else ''}")


def evaluate(waves, vdd, pulses, loads, end):
    """The chain's figures from waveforms `waves` (a dict of arrays)."""
    t = waves["time"]
    if t[-1] < end - 1e-9:
        raise ValueError(f"the run stops at {t[-1]:.4g} s, before the sequence's end {end:.4g} s")
    result = Result()
    edges = rising_edges(t, waves["v(trig)"], vdd / 2)
    _triggers(result, edges, pulses, loads)
    _hits(result, waves, vdd, pulses, loads, edges)
    full = [code for code in planned.FULL_CODES if any(pulse.code == code for pulse in pulses)]
    missing = [code for code in full if code not in result.recovered]
    if missing:
        raise ValueError(f"no recovery pulse at codes {missing}")

    strobes = _held_values(result, waves, vdd, pulses)
    for code in full:
        _slow_gain(result, code)
        _line(result, code, pulses)
    pe = planned.CODE_ONE_PE
    if (1, pe) in result.held and (0, pe) in result.held:
        one = (result.held[(1, 0)] - result.held[(1, pe)]) / (result.held[(0, 0)] - result.held[(0, pe)])
        result.code_one_gain = one
        result.lines.append(f"code 1: slow gain at {pe} p.e. {one:.4f} times that of code 0")

    # Hold strobe against the slow peak. The hold's own kick dips ssout by about
    # 10 mV at the strobe, deeper than the peak of 10 p.e. at code 0, so only
    # the large charges are read.
    large = [(pulse, strobe) for pulse, strobe in strobes.items() if pulse.pe >= 40]
    if not large:
        raise ValueError("no charge of 40 p.e. or more to time the hold strobe against")
    for pulse, strobe in large:
        peak, _ = extremum(t, waves["v(xdut.ssout)"], pulse.time + SLOW_SEARCH[0], pulse.time + SLOW_SEARCH[1], -1)
        result.hold_skew = max(result.hold_skew, abs(strobe - peak))

    settled = t >= planned.SETTLE - 500e-9
    vbl = waves["v(vbl_f)"][settled]
    result.vbl_excursion = float(np.max(np.abs(vbl - vbl[0])))
    return result


def report(result):
    """The printed lines, figures last."""
    lines = list(result.lines)
    figures = {
        "missed": result.missed,
        "extra": result.extra,
        "false_triggers": result.false_triggers,
        "off_line": result.off_line,
        "worst_line_pct_fs": f"{result.worst_pct_fs:.3f}",
        "load_triggers": result.load_triggers,
        "hit_errors": result.hit_errors,
        "load_hits": result.load_hits,
    }
    for code, ratio in sorted(result.gain_100_10.items()):
        figures[f"gain_100_10_c{code}"] = f"{ratio:.4f}"
    figures["gain_100_10"] = f"{min(result.gain_100_10.values()):.4f}"
    figures["recovered"] = int(all(result.recovered.values()))
    if 0 in result.slopes and 15 in result.slopes:
        figures["gain15_over_0"] = f"{result.slopes[15] / result.slopes[0]:.4f}"
    if (15, 100) in result.held:
        figures["held_100_c15_v"] = f"{result.held[(15, 100)]:.4f}"
        figures["floor_margin_mv"] = f"{(result.held[(15, 100)] - BUFFER_FLOOR) * 1e3:.1f}"
    if result.code_one_gain is not None:
        figures["code1_gain"] = f"{result.code_one_gain:.4f}"
        figures["code1_err_pct"] = f"{100 * abs(result.code_one_gain / CODE_ONE_GAIN - 1):.3f}"
    figures["hold_skew_ns"] = f"{result.hold_skew * 1e9:.2f}"
    figures["vbl_excursion_mv"] = f"{result.vbl_excursion * 1e3:.3f}"
    figures["errors"] = result.errors
    return lines + [f"{name} = {value}" for name, value in figures.items()]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(folder) / "chain.dat", COLUMNS)
    pulses, loads, end = planned.plan()
    for line in report(evaluate(waves, vdd, pulses, loads, end)):
        print(line)


if __name__ == "__main__":
    main()
