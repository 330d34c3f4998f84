import subprocess
import sys

import numpy as np
import pytest

from meas import crosstalk, powerup
from meas.waves import WaveError
from tests.helpers import ROOT, write_wrdata

VDD = 1.8
S = 1.274e-9  # the anode pulse's sigma, 3 ns FWHM
STEP = 1e-9


def pulses(t, peaks):
    current = np.zeros_like(t)
    for peak in peaks:
        current += 16.5e-6 * np.exp(-0.5 * ((t - peak) / S) ** 2)
    return current


def trig_wave(t, edges, width=30e-9, stuck=None):
    """trig high for width after each edge, and over the interval stuck."""
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = VDD
    if stuck is not None:
        v[(t >= stuck[0]) & (t < stuck[1])] = VDD
    return v


def settling(t, final, start, step, tau):
    """final - step * exp(-(t - start)/tau) from start, 0 before it."""
    v = final - step * np.exp(-np.clip(t - start, 0, None) / tau)
    return np.where(t < start, 0.0, v)


def run(t, peaks, edges, vth, fsout, stuck=None):
    waves = {"time": t, "v(trig)": trig_wave(t, edges, stuck=stuck), "v(vth)": vth,
             "v(xdut.fsout)": fsout, "i(vpmt)": pulses(t, peaks)}
    return powerup.ready(waves, 0.98, 1.0, VDD)


T = np.arange(0, 16e-6, STEP)
PEAKS = np.arange(0.5e-6, 16e-6, 1e-6)[:-1]


# time to ready

def test_ready_known_answer():
    # stuck high from 1.0 to 5.2 us, then every pulse from 5.5 us fires 15 ns late
    edges = [peak + 15e-9 for peak in PEAKS if peak > 5.2e-6]
    vth = settling(T, 0.98, 1e-6, 0.5, 0.5e-6)       # 1 mV at 1 + 0.5 ln 500 = 4.107 us
    fsout = settling(T, 1.0, 1e-6, 0.5, 1e-6)        # 1 mV at 1 + ln 500 = 7.215 us
    figures = run(T, PEAKS, edges, vth, fsout, stuck=(1e-6, 5.2e-6))
    assert figures["t_fire_us"] == pytest.approx(5.515, abs=0.002)
    assert figures["t_vth_us"] == pytest.approx(4.107, abs=0.01)
    # fsout is judged at rest only; the first rest sample after the crossing is at most 0.5 us late
    assert 7.2 < figures["t_baseline_us"] < 7.75
    assert figures["t_ready_us"] == figures["t_baseline_us"]


def test_ready_ignores_the_kick_of_a_firing_comparator_on_vth():
    # vth settled at 4.107 us, then kicked 3 mV during each pulse; a drift at rest still counts
    edges = [peak + 15e-9 for peak in PEAKS]
    vth = settling(T, 0.98, 1e-6, 0.5, 0.5e-6)
    for peak in PEAKS:
        vth = vth + np.where((T > peak + 5e-9) & (T < peak + 40e-9), 3e-3, 0.0)
    fsout = settling(T, 1.0, 1e-6, 0.5, 0.5e-6)
    assert run(T, PEAKS, edges, vth, fsout)["t_vth_us"] == pytest.approx(4.107, abs=0.01)
    drift = vth + np.where((T > 10.1e-6) & (T < 10.3e-6), 2e-3, 0.0)
    assert run(T, PEAKS, edges, drift, fsout)["t_vth_us"] == pytest.approx(10.3, abs=0.01)


@pytest.mark.parametrize("vth_tau, fs_tau, latest", [(2e-6, 0.5e-6, "t_vth_us"), (0.5e-6, 2e-6, "t_baseline_us")])
def test_ready_takes_the_latest_in_either_order(vth_tau, fs_tau, latest):
    edges = [peak + 15e-9 for peak in PEAKS]
    figures = run(T, PEAKS, edges, settling(T, 0.98, 1e-6, 0.5, vth_tau), settling(T, 1.0, 1e-6, 0.5, fs_tau))
    assert figures["t_ready_us"] == figures[latest]
    assert figures["t_ready_us"] > 13


def test_fire_ignores_a_falling_edge():
    # trig high from the start, falling at 3 us: no rising edge before the pulse at 3.5 us
    t = T
    trig = np.where(t < 3e-6, VDD, 0.0)
    for peak in PEAKS[PEAKS > 3e-6]:
        trig[(t >= peak + 15e-9) & (t < peak + 45e-9)] = VDD
    assert powerup.fire_time(t, trig, pulses(t, PEAKS), VDD) == pytest.approx(3.515e-6, abs=2e-9)


def test_fire_counts_a_trigger_between_pulses():
    edges = [peak + 15e-9 for peak in PEAKS] + [6.9e-6]
    time = powerup.fire_time(T, trig_wave(T, edges), pulses(T, PEAKS), VDD)
    assert time == pytest.approx(7.515e-6, abs=2e-9)


def test_never_ready_fails():
    edges = [peak + 15e-9 for peak in PEAKS[:-1]]
    with pytest.raises(ValueError):
        powerup.fire_time(T, trig_wave(T, edges), pulses(T, PEAKS), VDD)
    with pytest.raises(ValueError):
        powerup.settle_time(T, settling(T, 1.0, 1e-6, 0.5, 5e-6), 1.0)


def test_too_few_pulses_fail():
    with pytest.raises(ValueError):
        powerup.fire_time(T, trig_wave(T, [1e-6]), pulses(T, [1e-6]), VDD)


def test_command_refuses_missing_and_garbled_input(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "meas.powerup", str(tmp_path / "none.dat"), "0.98", "1.0", "1.8"],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0 and "t_ready_us" not in missing.stdout
    garbled = subprocess.run([sys.executable, "-m", "meas.powerup", str(ROOT / "tests/cases/wrdata_garbled.dat"),
                              "0.98", "1.0", "1.8"], cwd=ROOT, capture_output=True, text=True)
    assert garbled.returncode != 0 and "t_ready_us" not in garbled.stdout
    bad_number = subprocess.run([sys.executable, "-m", "meas.powerup", str(ROOT / "tests/cases/wrdata_good.dat"),
                                 "x", "1.0", "1.8"], cwd=ROOT, capture_output=True, text=True)
    assert bad_number.returncode != 0


def test_command_prints_figures(tmp_path):
    edges = [peak + 15e-9 for peak in PEAKS if peak > 2e-6]
    t = np.arange(0, 16e-6, 2e-9)
    peaks = PEAKS
    waves = {"v(trig)": trig_wave(t, edges), "v(vth)": settling(t, 0.98, 1e-6, 0.5, 0.5e-6),
             "v(xdut.fsout)": settling(t, 1.0, 1e-6, 0.5, 0.5e-6), "i(vpmt)": pulses(t, peaks), "time": t}
    write_wrdata(tmp_path / "powerup.dat", waves)
    done = subprocess.run([sys.executable, "-m", "meas.powerup", str(tmp_path / "powerup.dat"), "0.98", "1.0", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert "t_fire_us = 2.515" in done.stdout
    assert "t_ready_us = 4.107" in done.stdout


# crosstalk

def bump(t, start, height, tau=50e-9):
    x = np.clip(t - start, 0, None) / tau
    return height * x * np.exp(1 - x)


CT = np.arange(0, 4e-6, STEP)


@pytest.mark.parametrize("up, down, expected", [(3e-3, -1e-3, 3e-3), (1e-3, -3e-3, -3e-3)])
def test_excursion_takes_the_larger_side(up, down, expected):
    v = 0.9 + bump(CT, 1.0e-6, up) + bump(CT, 1.5e-6, down)
    assert crosstalk.excursion(CT, v, 1e-6, 3e-6) == pytest.approx(expected, rel=0.01)


def test_crosstalk_figures_known_answer():
    waves = {"time": CT, "v(xb.fsout)": 0.98 + bump(CT, 1.01e-6, -2e-3), "v(vbl_f)": 1.0 + bump(CT, 1.0e-6, 0.5e-3),
             "v(trig_a)": trig_wave(CT, [1.02e-6]), "v(trig_b)": trig_wave(CT, []), "v(vth_b)": np.full_like(CT, 0.96)}
    figures = crosstalk.figures(waves, 1e-6, 3e-6, VDD)
    assert figures["b_toward_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["b_triggers"] == 0
    assert figures["b_shift_mv"] == pytest.approx(-2.0, rel=0.01)
    assert figures["b_shift_31_mv"] == pytest.approx(-62.0, rel=0.01)
    assert figures["vblf_kick_mv"] == pytest.approx(0.5, rel=0.01)
    waves["v(trig_b)"] = trig_wave(CT, [1.03e-6, 2e-6])
    assert crosstalk.figures(waves, 1e-6, 3e-6, VDD)["b_triggers"] == 2


def test_crosstalk_needs_a_firing_aggressor_and_an_inner_extremum():
    waves = {"time": CT, "v(xb.fsout)": 0.98 + bump(CT, 1.01e-6, -2e-3), "v(vbl_f)": 1.0 + bump(CT, 1.0e-6, 0.5e-3),
             "v(trig_a)": trig_wave(CT, []), "v(trig_b)": trig_wave(CT, []), "v(vth_b)": np.full_like(CT, 0.96)}
    with pytest.raises(ValueError):
        crosstalk.figures(waves, 1e-6, 3e-6, VDD)
    ramp = 0.98 + 1e-3 * CT / CT[-1]
    with pytest.raises(ValueError):
        crosstalk.excursion(CT, ramp, 1e-6, 3e-6)


def test_crosstalk_command_refuses_missing_input(tmp_path):
    done = subprocess.run([sys.executable, "-m", "meas.crosstalk", str(tmp_path / "none.dat"), "1e-6", "3e-6", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "b_triggers" not in done.stdout
    with pytest.raises(WaveError):
        from meas.waves import read_wrdata
        read_wrdata(tmp_path / "none.dat")
