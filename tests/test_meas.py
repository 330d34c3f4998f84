from pathlib import Path

import numpy as np
import pytest

from meas import chain, chain_plan
from meas.signal import charge, count_in, extremum, line_deviation, mean_in, rising_edges
from meas.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"


# reading

def test_wrdata_reads_columns():
    waves = read_wrdata(CASES / "wrdata_good.dat", ["v(a)", "v(b)"])
    assert list(waves["v(b)"]) == [2.0, 2.5, 3.0]
    assert waves["time"][2] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_line.dat", "absent.dat"])
def test_wrdata_refuses_bad_files(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


def test_wrdata_refuses_missing_column():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_good.dat", ["v(c)"])


# edges

def square(t, rises, width, high=1.8):
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + width)] = high
    return v


def test_rising_edges_only_rising():
    t = np.linspace(0, 1e-6, 10001)
    v = square(t, [100e-9, 500e-9], 50e-9)
    edges = rising_edges(t, v, 0.9)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(100e-9, abs=0.2e-9)
    assert edges[1] == pytest.approx(500e-9, abs=0.2e-9)
    # the falling edges at 150 and 550 ns are not counted
    assert count_in(edges, 140e-9, 160e-9) == 0


def test_rising_edges_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 2.0])
    assert rising_edges(t, v, 0.5)[0] == pytest.approx(1.25)


# peaks

def test_extremum_finds_peak_between_samples():
    t = np.arange(0, 100e-9, 1e-9)
    v = 0.8 - 0.12 * np.exp(-0.5 * ((t - 40.3e-9) / 5e-9) ** 2)
    time, value = extremum(t, v, 10e-9, 90e-9, -1)
    assert time == pytest.approx(40.3e-9, abs=0.05e-9)
    assert value == pytest.approx(0.68, abs=1e-3)
    time, value = extremum(t, v, 10e-9, 90e-9, 1)
    assert value == pytest.approx(0.8, abs=1e-6)


def test_extremum_refuses_window_outside():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        extremum(t, t, 0.5, 2.0, 1)


# charge

def test_charge_subtracts_standing_current():
    t = np.linspace(0, 1e-6, 100001)
    i = 5e-6 + np.where((t > 400e-9) & (t < 410e-9), 16e-6, 0.0)
    q = charge(t, i, 350e-9, 500e-9, 100e-9, 300e-9)
    assert q == pytest.approx(160e-15, rel=2e-3)
    assert mean_in(t, i, 0, 300e-9) == pytest.approx(5e-6)


# line fits

def test_line_deviation():
    x = np.array([1, 10, 40, 70, 100.0])
    y = 0.006 * x + 0.1
    y[2] += 0.6 * 0.03
    _, _, deviation = line_deviation(x, y, 0.6)
    worst = np.argmax(np.abs(deviation))
    assert worst == 2
    assert 2.0 < deviation[2] < 3.0
    with pytest.raises(ValueError):
        line_deviation(x[:2], y[:2], 0.6)


# the chain's figures

def chain_waves(shift_held=None, drop=None, extra=None, double=None):
    pulses, loads, end = chain_plan.plan()
    t = np.arange(0, end + 100e-9, 0.5e-9)
    rises = [p.time + 20e-9 for p in pulses if p.counted and p.time != drop]
    rises += [p.time + 20e-9 for p in pulses if not p.counted]
    if extra is not None:
        rises.append(extra)
    if double is not None:
        rises.append(double + 80e-9)
    trig = square(t, rises, 30e-9)
    qout = np.full_like(t, 0.3)
    for p in pulses:
        if p.counted:
            gain = 2.875 if p.code == 15 else 1.0
            value = 0.3 + 0.002 * gain * p.pe
            if shift_held is not None and p.time == shift_held:
                value += 0.03 * 0.002 * gain * 100
            start = p.time + chain_plan.HOLD_DELAY
            qout[(t >= start) & (t < start + chain_plan.HOLD_LENGTH)] = value
    flat = np.full_like(t, 0.9)
    waves = {"time": t, "v(trig)": trig, "v(qout)": qout, "v(vbl_f)": flat}
    return waves, pulses, loads, end


def test_chain_clean_sequence_has_no_errors():
    waves, pulses, loads, end = chain_waves()
    result = chain.evaluate(waves, 1.8, pulses, loads, end)
    assert result.errors == 0
    assert result.slopes[15] / result.slopes[0] == pytest.approx(2.875)
    assert min(result.recovered) == 1


def test_chain_counts_each_kind_of_error():
    pulses = chain_plan.plan()[0]
    small = next(p for p in pulses if p.counted and p.pe == 0.33)
    large = next(p for p in pulses if p.code == 15 and p.pe == 70)
    cases = [
        (dict(drop=small.time), "missed"),
        (dict(extra=small.time + 900e-9), "false_triggers"),
        (dict(double=small.time), "extra"),
        (dict(shift_held=large.time), "off_line"),
    ]
    for change, kind in cases:
        waves, pulses, loads, end = chain_waves(**change)
        result = chain.evaluate(waves, 1.8, pulses, loads, end)
        assert getattr(result, kind) == 1, kind
        assert result.errors == 1, kind


def test_chain_refuses_short_run():
    waves, pulses, loads, end = chain_waves()
    keep = waves["time"] < end / 2
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(ValueError):
        chain.evaluate(short, 1.8, pulses, loads, end)


def test_generated_decks_match_their_plans():
    from meas import gain_plan
    benches = Path(__file__).parent.parent / "benches"
    assert (benches / "chain.sp").read_text() == chain_plan.deck()
    assert (benches / "gain_ratio.sp").read_text() == gain_plan.deck()


def test_pulse_peaks_finds_small_beside_large():
    from meas.signal import pulse_peaks
    t = np.linspace(0, 4e-6, 400001)
    s = 1.274e-9
    i = -(50e-6 * 10 * np.exp(-0.5 * ((t - 1e-6) / s) ** 2)
          + 50e-6 * 0.33 * np.exp(-0.5 * ((t - 3e-6) / s) ** 2))
    peaks = pulse_peaks(t, i, 2e-6)
    assert len(peaks) == 2
    assert peaks[0] == pytest.approx(1e-6, abs=0.02e-9)
    assert peaks[1] == pytest.approx(3e-6, abs=0.02e-9)
    with pytest.raises(ValueError):
        pulse_peaks(t[t > 1e-6], i[t > 1e-6], 2e-6)


def cr_rc(t, start, tau, amplitude):
    x = np.clip((t - start) / tau, 0, None)
    return amplitude * x * np.exp(1 - x)


def test_fast_shape_peaking_time_and_undershoot():
    from meas.fast_tp import shape
    t = np.arange(0, 2e-6, 0.1e-9)
    fsout = 0.9 - cr_rc(t, 1e-6, 5e-9, 0.12)
    tp, amplitude, undershoot = shape(t, fsout, 1e-6)
    assert tp == pytest.approx(5e-9, abs=0.05e-9)
    assert amplitude == pytest.approx(0.12, rel=1e-3)
    assert undershoot == pytest.approx(0, abs=1e-6)
    # a 10% positive lobe later on
    fsout = fsout + cr_rc(t, 1.05e-6, 20e-9, 0.012)
    assert shape(t, fsout, 1e-6)[2] == pytest.approx(0.10, abs=0.01)


def test_fast_shape_refuses_upward_pulse():
    from meas.fast_tp import shape
    t = np.arange(0, 2e-6, 0.1e-9)
    with pytest.raises(ValueError):
        shape(t, 0.9 + cr_rc(t, 1e-6, 5e-9, 0.12), 1e-6)


def trigger_waves(rises):
    t = np.arange(0, 7e-6, 0.5e-9)
    s = 1.274e-9
    current = sum(-16.6e-6 * np.exp(-0.5 * ((t - t0) / s) ** 2) for t0 in (1.5e-6, 5e-6))
    g3 = np.where(t > 3.5e-6, 1.8, 0.0)
    return t, square(t, rises, 20e-9), g3, current


def test_trigger_counts_fires_and_false_by_code():
    from meas.trigger import count
    t, trig, g3, current = trigger_waves([1.52e-6, 5.02e-6, 6.5e-6])
    assert count(t, trig, g3, current, 1.8) == {0: (1, 0), 15: (1, 1)}
    t, trig, g3, current = trigger_waves([2.9e-6, 5.02e-6])
    assert count(t, trig, g3, current, 1.8) == {0: (0, 1), 15: (1, 0)}


def test_trigger_refuses_missing_charge():
    from meas.trigger import count
    t, trig, g3, current = trigger_waves([1.52e-6])
    current[t > 4e-6] = 0
    with pytest.raises(ValueError):
        count(t, trig, g3, current, 1.8)


def test_gain_nominal_bit_weights():
    from meas.gain_ratio import nominal
    assert nominal(0) == 1
    assert nominal(1) == 1.125
    assert nominal(8) == 2
    assert nominal(15) == 2.875


def test_gain_errors_and_worst_in_both_orders():
    from meas.gain_ratio import errors, nominal, worst
    found = {(bank, code): scale * nominal(code) for bank, scale in (("slow", 0.25), ("fast", 0.5))
             for code in range(16)}
    found[("slow", 5)] *= 1.02
    found[("fast", 9)] *= 0.97
    result = errors(found)
    assert result[("slow", 5)] == pytest.approx(2.0)
    assert result[("fast", 9)] == pytest.approx(-3.0)
    assert result[("slow", 4)] == pytest.approx(0.0)
    assert worst(result) == ("fast", 9)
    assert worst({("a", 1): 1.0, ("b", 2): -2.0}) == ("b", 2)
    assert worst({("b", 2): -2.0, ("a", 1): 1.0}) == ("b", 2)
    assert worst({("a", 1): 2.0, ("b", 2): -1.0}) == ("a", 1)
    del found[("fast", 3)]
    with pytest.raises(ValueError):
        errors(found)


def test_gain_bank_charges_from_waves():
    from meas import gain_plan
    from meas.gain_ratio import bank_charges, nominal
    t = np.arange(0, gain_plan.end_time(), 0.25e-9)
    s = 1.274e-9
    vpmt = np.zeros_like(t)
    slow = np.full_like(t, 3e-6)
    fast = np.full_like(t, -1e-6)
    pins = {f"v(g{bit})": np.zeros_like(t) for bit in range(4)}
    for code in range(16):
        start = gain_plan.FIRST_LOAD + code * gain_plan.STEP if code else 0
        for bit in range(4):
            if code >> bit & 1:
                pins[f"v(g{bit})"][t >= start] = 1.8
            else:
                pins[f"v(g{bit})"][t >= start] = 0.0
    for time, pe in gain_plan.charges():
        code = int(round((time - gain_plan.WAIT - gain_plan.FIRST_LOAD) / gain_plan.STEP))
        pulse = pe * 160e-15 / (s * 2.50663) * np.exp(-0.5 * ((t - time) / s) ** 2)
        vpmt -= pulse
        if pe > 5:
            slow += 0.25 * nominal(code) * np.roll(pulse, 8)
        else:
            fast += 0.5 * nominal(code) * np.roll(pulse, 8)
    waves = {"time": t, "i(vpmt)": vpmt, "i(vms)": slow, "i(vmf)": fast, **pins}
    found = bank_charges(waves, 1.8)
    assert found[("slow", 0)] == pytest.approx(0.25, rel=1e-3)
    assert found[("fast", 15)] == pytest.approx(0.5 * 2.875, rel=1e-3)
