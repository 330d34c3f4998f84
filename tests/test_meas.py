from pathlib import Path

import numpy as np
import pytest

from meas import calibration, fast_tp
from meas.signal import (charge, count_in, extremum, line_deviation, mean_in, pulse_height,
                         pulse_peaks, rising_edges)
from meas.waves import WaveError, read_ac, read_wrdata
from tests.helpers import spec_row, write_wrdata

CASES = Path(__file__).parent / "cases"
S = 1.274e-9  # the anode pulse's sigma, 3 ns FWHM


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


def test_ac_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency n1 n1 i1 i1\n 1e3 1.0 -0.5 2.0 0.25\n 1e4 0.5 -1.0 1.0 0.5\n")
    waves = read_ac(path, ["n1", "i1"])
    assert waves["n1"][0] == 1.0 - 0.5j
    assert waves["i1"][1] == 1.0 + 0.5j
    assert waves["frequency"][1] == 1e4


def test_ac_refuses_half_a_complex_column(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency n1 n1 i1\n 1e3 1.0 -0.5 2.0\n 1e4 0.5 -1.0 1.0\n")
    with pytest.raises(WaveError):
        read_ac(path)
    with pytest.raises(WaveError):
        read_ac(CASES / "wrdata_good.dat")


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
    bump = 0.8 + 0.05 * np.exp(-0.5 * ((t - 60.6e-9) / 5e-9) ** 2)
    time, value = extremum(t, bump, 10e-9, 90e-9, 1)
    assert time == pytest.approx(60.6e-9, abs=0.05e-9)
    assert value == pytest.approx(0.85, abs=1e-3)


def test_extremum_refuses_window_outside():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        extremum(t, t, 0.5, 2.0, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_extremum_on_either_edge_is_an_error(sign):
    t = np.arange(0, 100e-9, 1e-9)
    ramp = sign * t
    # the largest value sits on the right edge, the smallest on the left
    with pytest.raises(ValueError, match="edge"):
        extremum(t, ramp, 10e-9, 50e-9, 1)
    with pytest.raises(ValueError, match="edge"):
        extremum(t, ramp, 10e-9, 50e-9, -1)


def test_pulse_height_against_its_baseline():
    t = np.arange(0, 2e-6, 0.5e-9)
    v = 0.9 - cr_rc(t, 1e-6, 5e-9, 0.12)
    time, baseline, height = pulse_height(t, v, 1e-6, 100e-9, -1)
    assert time == pytest.approx(1.005e-6, abs=0.05e-9)
    assert baseline == pytest.approx(0.9)
    assert height == pytest.approx(0.12, rel=1e-3)
    with pytest.raises(ValueError):
        pulse_height(t, 0.9 + cr_rc(t, 1e-6, 5e-9, 0.12), 1e-6, 100e-9, -1)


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


def test_pulse_peaks_finds_small_beside_large():
    t = np.linspace(0, 4e-6, 400001)
    i = -(50e-6 * 10 * np.exp(-0.5 * ((t - 1e-6) / S) ** 2)
          + 50e-6 * 0.33 * np.exp(-0.5 * ((t - 3e-6) / S) ** 2))
    peaks = pulse_peaks(t, i, 2e-6)
    assert len(peaks) == 2
    assert peaks[0] == pytest.approx(1e-6, abs=0.02e-9)
    assert peaks[1] == pytest.approx(3e-6, abs=0.02e-9)
    with pytest.raises(ValueError):
        pulse_peaks(t[t > 1e-6], i[t > 1e-6], 2e-6)


# the fast shaper's pulse

def cr_rc(t, start, tau, amplitude):
    x = np.clip((t - start) / tau, 0, None)
    return amplitude * x * np.exp(1 - x)


def anode(t, starts, pe=1.0):
    return sum(-pe * 160e-15 / (S * 2.50663) * np.exp(-0.5 * ((t - start) / S) ** 2) for start in starts)


def fast_tp_waves(tau0, tau15, amplitude0=0.12, amplitude15=0.345):
    t = np.arange(0, 4e-6, 0.2e-9)
    fsout = 0.9 - cr_rc(t, 1e-6, tau0, amplitude0) - cr_rc(t, 3e-6, tau15, amplitude15)
    return {"time": t, "i(vpmt)": anode(t, (1e-6, 3e-6)), "v(xdut.fsout)": fsout,
            "v(g3)": np.where(t > 2e-6, 1.8, 0.0)}


def run_post(module, tmp_path, monkeypatch, capsys, name, waves, vdd=1.8):
    write_wrdata(tmp_path / name, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    module.main()
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_fast_shape_peaking_time_and_undershoot():
    t = np.arange(0, 2e-6, 0.1e-9)
    fsout = 0.9 - cr_rc(t, 1e-6, 5e-9, 0.12)
    tp, amplitude, undershoot = fast_tp.shape(t, fsout, 1e-6)
    assert tp == pytest.approx(5e-9, abs=0.05e-9)
    assert amplitude == pytest.approx(0.12, rel=1e-3)
    assert undershoot == pytest.approx(0, abs=1e-9)
    # a 10% positive lobe later on
    fsout = fsout + cr_rc(t, 1.05e-6, 20e-9, 0.012)
    assert fast_tp.shape(t, fsout, 1e-6)[2] == pytest.approx(0.10, abs=0.01)


def test_fast_shape_refuses_upward_pulse_and_unsettled_tail():
    t = np.arange(0, 2e-6, 0.1e-9)
    with pytest.raises(ValueError):
        fast_tp.shape(t, 0.9 + cr_rc(t, 1e-6, 5e-9, 0.12), 1e-6)
    # a lobe that still grows at the end of the undershoot window
    fsout = 0.9 - cr_rc(t, 1e-6, 5e-9, 0.12) + cr_rc(t, 1.05e-6, 400e-9, 0.02)
    with pytest.raises(ValueError, match="still rises"):
        fast_tp.shape(t, fsout, 1e-6)


def test_fast_shape_refuses_a_peak_before_the_input():
    t = np.arange(0, 2e-6, 0.1e-9)
    early = 0.9 - cr_rc(t, 0.99e-6, 5e-9, 0.12)
    with pytest.raises(ValueError, match="edge"):
        fast_tp.shape(t, early, 1e-6)


@pytest.mark.parametrize("taus, slower", [((5e-9, 6e-9), 15), ((6e-9, 5e-9), 0)])
def test_fast_tp_takes_the_slower_code(tmp_path, monkeypatch, capsys, taus, slower):
    figures = run_post(fast_tp, tmp_path, monkeypatch, capsys, "fast_tp.dat", fast_tp_waves(*taus))
    assert figures["tp_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures[f"tp{slower}_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["amplitude_ratio"] == pytest.approx(2.875, rel=1e-3)
    assert figures["amp_ratio_err_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("amplitudes, worst", [((0.1, 0.05), 0), ((0.05, 0.1), 15)])
def test_fast_tp_takes_the_larger_undershoot(tmp_path, monkeypatch, capsys, amplitudes, worst):
    waves = fast_tp_waves(5e-9, 5e-9)
    t = waves["time"]
    waves["v(xdut.fsout)"] = (waves["v(xdut.fsout)"] + cr_rc(t, 1.03e-6, 20e-9, 0.12 * amplitudes[0])
                              + cr_rc(t, 3.03e-6, 20e-9, 0.345 * amplitudes[1]))
    figures = run_post(fast_tp, tmp_path, monkeypatch, capsys, "fast_tp.dat", waves)
    assert figures["undershoot_pct"] == pytest.approx(10, abs=1)
    assert figures[f"undershoot{worst}_pct"] == pytest.approx(10, abs=1)


def test_fast_tp_amplitude_ratio_of_the_first_circuit(tmp_path, monkeypatch, capsys):
    # 346.4 mV at code 15 against 140.7 mV at code 0, as at tt in the first circuit
    waves = fast_tp_waves(5e-9, 5e-9, 0.1407, 0.3464)
    figures = run_post(fast_tp, tmp_path, monkeypatch, capsys, "fast_tp.dat", waves)
    assert figures["amplitude_ratio"] == pytest.approx(2.462, abs=0.002)
    assert figures["amp_ratio_err_pct"] == pytest.approx(14.4, abs=0.1)
    assert figures["amp_ratio_err_pct"] > spec_row("fast_amplitude_ratio")["max"]


def test_fast_tp_fails_the_twice_differentiated_shape(tmp_path, monkeypatch, capsys):
    # fast_tp_r1.dat: (1 - t/tau) exp(-t/tau), tau 5 ns, after the 3 ns FWHM
    # anode pulse at codes 0 and 15. It passes both peaking rows, so the
    # undershoot row must fail it.
    (tmp_path / "fast_tp.dat").write_text((CASES / "fast_tp_r1.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    fast_tp.main()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in capsys.readouterr().out.splitlines() if " = " in line}
    assert figures["tp_ns"] == pytest.approx(1.12, abs=0.02)
    assert figures["undershoot_pct"] == pytest.approx(29.4, abs=0.2)
    assert figures["undershoot_pct"] > spec_row("fast_undershoot")["max"]


def test_fast_tp_refuses_a_missing_code(tmp_path, monkeypatch, capsys):
    waves = fast_tp_waves(5e-9, 5e-9)
    waves["v(g3)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="code"):
        run_post(fast_tp, tmp_path, monkeypatch, capsys, "fast_tp.dat", waves)


# calibration at the corner

def test_calibration_threshold_from_the_shared_reference():
    t = np.arange(0, 2e-6, 0.2e-9)
    vbl_f = np.full_like(t, 1.02)
    for amplitude in (0.12, 0.24):
        fsout = 0.998 - cr_rc(t, 1.5e-6, 5e-9, amplitude)
        height, baseline, vth = calibration.threshold(t, fsout, vbl_f, 1.5e-6)
        assert height == pytest.approx(amplitude, rel=1e-3)
        assert baseline == pytest.approx(0.998)
        assert vth == pytest.approx(1.02 - 0.17 * amplitude, abs=1e-5)


def cr_rc2(t, start, tau, amplitude):
    x = np.clip((t - start) / tau, 0, None)
    return amplitude * (x / 2) ** 2 * np.exp(2 - x)


@pytest.mark.parametrize("tau", [60e-9, 80e-9, 103.5e-9])
def test_calibration_slow_peak(tau):
    t = np.arange(0, 3e-6, 2e-9)
    ssout = 0.9 - cr_rc2(t, 1e-6, tau, 0.02)
    assert calibration.slow_peak(t, ssout, 1e-6) == pytest.approx(2 * tau, abs=0.2e-9)


def calibration_waves():
    t = np.arange(0, 4.6e-6, 0.2e-9)
    return {"time": t, "v(xdut.fsout)": 0.998 - cr_rc(t, 3e-6, 5e-9, 0.12),
            "v(vbl_f)": np.full_like(t, 1.0), "v(xdut.ssout)": 0.9 - cr_rc2(t, 4e-6, 80e-9, 0.02)}


def test_calibration_script_sets_the_deck_variables(tmp_path, capsys):
    write_wrdata(tmp_path / "cal.dat", calibration_waves())
    calibration.main([str(tmp_path / "cal.dat"), str(tmp_path / "cal.ngs"), "3e-6", "4e-6"])
    lines = (tmp_path / "cal.ngs").read_text().splitlines()
    assert lines[0] == "*ng_script"
    settings = {line.split()[1]: float(line.split()[3]) for line in lines[1:]}
    assert settings["a1pe"] == pytest.approx(0.12, rel=1e-3)
    assert settings["vth_cal"] == pytest.approx(1.0 - 0.17 * 0.12, abs=1e-5)
    assert settings["hold_delay"] == pytest.approx(160e-9, abs=0.2e-9)
    printed = capsys.readouterr().out
    assert "a1pe_mv = 120" in printed
    assert "slow_peak_ns = 160" in printed
    calibration.main([str(tmp_path / "cal.dat"), str(tmp_path / "fast.ngs"), "3e-6"])
    assert "hold_delay" not in (tmp_path / "fast.ngs").read_text()


@pytest.mark.parametrize("damage", ["absent", "garbled", "no pulse"])
def test_calibration_failure_writes_no_script(tmp_path, capsys, damage):
    waves = calibration_waves()
    if damage == "no pulse":
        waves["v(xdut.fsout)"] = np.full_like(waves["time"], 0.998)
    if damage != "absent":
        write_wrdata(tmp_path / "cal.dat", waves)
    if damage == "garbled":
        text = (tmp_path / "cal.dat").read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        (tmp_path / "cal.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit) as stop:
        calibration.main([str(tmp_path / "cal.dat"), str(tmp_path / "cal.ngs"), "3e-6"])
    assert stop.value.code == 1
    assert capsys.readouterr().out.startswith("error: calibration")
    assert not (tmp_path / "cal.ngs").exists()


# the trigger bench

def trigger_waves(rises):
    t = np.arange(0, 7e-6, 0.5e-9)
    current = anode(t, (1.5e-6, 5e-6), 0.33)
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
