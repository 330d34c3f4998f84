import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import trapezoid

from meas import model, model_fit, model_plan
from meas.model_fit import FitError
from meas.waves import WaveError
from tests.helpers import ROOT, write_wrdata

CASES = Path(__file__).parent / "cases"
Y_CAP = 25.9e-12


def slow_wave(charge, t0, y_tau=150e-9, slow_tau=70e-9, gain=3.0, span=3e-6):
    t = np.arange(0, span, 0.25e-9)
    return t, model_fit.slow_response(t, model_fit.gaussian(t, charge, t0), y_tau, slow_tau, gain, Y_CAP)


# pulse and responses

def test_anode_pulse_carries_its_charge():
    t = np.arange(0, 40e-9, 0.05e-9)
    assert trapezoid(model_fit.gaussian(t, 1.6e-12, 20e-9), t) == pytest.approx(1.6e-12, rel=1e-6)


def test_slow_response_settles_to_its_dc_gain():
    t = np.arange(0, 4e-6, 1e-9)
    swing = model_fit.slow_response(t, np.full(len(t), 1e-6), 100e-9, 50e-9, 2.0, Y_CAP)
    assert swing[-1] == pytest.approx(2.0 * 100e-9 / Y_CAP * 1e-6, rel=1e-4)


def test_fast_response_peaks_near_its_time_constant():
    t = np.arange(0, 100e-9, 0.05e-9)
    swing = model_fit.fast_response(t, model_fit.gaussian(t, 1e-13, 10e-9), 5e-9, 0.01e-9, 1e4)
    assert t[np.argmax(swing)] - 10e-9 == pytest.approx(5.3e-9, abs=0.3e-9)
    assert np.max(swing) > 0


# slow shaper

def test_slow_shape_recovers_known_poles_and_gain():
    t, swing = slow_wave(1e-12, 1e-6)
    fitted = model_fit.fit_slow_shape(t, swing, 1e-12, 1e-6, Y_CAP)
    assert fitted["y_tau"] == pytest.approx(150e-9, rel=0.01)
    assert fitted["slow_tau"] == pytest.approx(70e-9, rel=0.01)
    assert fitted["slow_gain"] == pytest.approx(3.0, rel=0.005)


def test_slow_shape_gain_follows_the_charge():
    t, swing = slow_wave(1e-12, 1e-6)
    fitted = model_fit.fit_slow_shape(t, swing, 0.5e-12, 1e-6, Y_CAP)
    assert fitted["slow_gain"] == pytest.approx(6.0, rel=0.005)


def test_slow_shape_refuses_a_flat_or_short_wave():
    t, swing = slow_wave(1e-12, 1e-6)
    with pytest.raises(FitError):
        model_fit.fit_slow_shape(t, 0 * swing, 1e-12, 1e-6, Y_CAP)
    with pytest.raises(FitError):
        model_fit.fit_slow_shape(t[:4000], swing[:4000], 1e-12, 1e-6, Y_CAP)
    swing[5000] = np.nan
    with pytest.raises(FitError):
        model_fit.fit_slow_shape(t, swing, 1e-12, 1e-6, Y_CAP)


def test_floor_recovers_a_known_soft_clip():
    linear = np.array([0.6, 0.3, 0.1, -0.2, -0.6])
    measured = model_fit.soft_floor(linear, 0.05, 0.02)
    floor, soft = model_fit.fit_floor(linear, measured)
    assert floor == pytest.approx(0.05, abs=1e-4)
    assert soft == pytest.approx(0.02, rel=0.01)


def test_floor_refuses_levels_that_never_clip():
    with pytest.raises(FitError):
        model_fit.fit_floor([0.6, 0.5, 0.4], [0.6, 0.5, 0.4])


def test_unclipped_inverts_the_soft_clip_and_refuses_the_floor():
    level = float(model_fit.soft_floor(0.2, 0.05, 0.02))
    assert model.unclipped(level, 0.9, 0.05, 0.02) == pytest.approx(0.7, abs=1e-9)
    assert model.unclipped(0.06, 0.9, 0.05, 0.02) is None


# slow bank

def test_delivered_is_linear_without_compression_and_keeps_the_order():
    charges = np.array([16e-12, 1.6e-12, 8e-12])
    out = model_fit.delivered(charges, 0.25, 2.875, 0.0, 0.0, Y_CAP)
    assert out == pytest.approx(0.25 * 2.875 * charges, rel=1e-7)


def test_delivered_compresses_by_the_known_slope():
    # dq/dQ = r G (1 + c q / C): q = C/c (exp(r G c Q / C) - 1)
    q, c, rg = 16e-12, -0.5, 0.7
    expected = Y_CAP / c * np.expm1(rg * c * q / Y_CAP)
    assert model_fit.delivered([q], rg, 1.0, c, 0.0, Y_CAP)[0] == pytest.approx(expected, rel=1e-6)


def test_bank_recovers_ratio_and_compression():
    charges = np.array([1, 3, 20, 30, 100]) * 160e-15
    per_charge = 0.04e12
    heights = per_charge * model_fit.delivered(charges, 0.24, 2.875, -0.4, 0.3, Y_CAP)
    fitted = model_fit.fit_bank(charges, heights, per_charge, 2.875, Y_CAP)
    assert fitted["slow_ratio"] == pytest.approx(0.24, rel=1e-4)
    assert fitted["compress1"] == pytest.approx(-0.4, abs=2e-3)
    assert fitted["compress2"] == pytest.approx(0.3, abs=5e-3)
    doubled = model_fit.fit_bank(charges, 2 * heights, per_charge, 2.875, Y_CAP)
    assert doubled["slow_ratio"] == pytest.approx(0.48, rel=1e-3)


def test_bank_refuses_too_few_or_bad_points():
    with pytest.raises(FitError):
        model_fit.fit_bank([1e-13, 2e-13], [1e-3, 2e-3], 0.04e12, 2.875, Y_CAP)
    with pytest.raises(FitError):
        model_fit.fit_bank([1e-13, 2e-13, 3e-13], [1e-3, -2e-3, 3e-3], 0.04e12, 2.875, Y_CAP)
    with pytest.raises(FitError):
        model_fit.fit_bank([1e-13, 2e-13, 3e-13], [1e-3, np.nan, 3e-3], 0.04e12, 2.875, Y_CAP)


# fast path

def test_fast_recovers_known_poles_and_gain():
    t = np.arange(0, 200e-9, 0.1e-9)
    swing = model_fit.fast_response(t, model_fit.gaussian(t, 1e-13, 100e-9), 5e-9, 2e-9, 3e4)
    fitted = model_fit.fit_fast(t, swing, 1e-13, 100e-9)
    assert sorted([fitted["fast_tau"], fitted["tau_mirror"]]) != [5e-9, 5e-9]
    assert fitted["fast_tau"] == pytest.approx(5e-9, rel=0.02)
    assert fitted["tau_mirror"] == pytest.approx(2e-9, rel=0.05)
    assert fitted["fast_gain"] == pytest.approx(3e4, rel=0.01)


# track and hold

def test_hold_recovers_offset_pedestal_and_floor():
    levels = np.array([0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0])
    tracked = model_fit.soft_floor(levels + 0.002, 0.15, 0.01)
    held = tracked - 0.001 + 0.003 * (levels - 0.6)
    fitted = model_fit.fit_hold(levels, tracked, held)
    assert fitted["buffer_offset"] == pytest.approx(0.002, abs=1e-5)
    assert fitted["pedestal0"] == pytest.approx(-0.001, abs=1e-5)
    assert fitted["pedestal1"] == pytest.approx(0.003, abs=1e-4)
    assert fitted["buffer_floor"] == pytest.approx(0.15, abs=2e-3)
    assert fitted["floor_seen"]


def test_hold_refuses_too_few_levels():
    with pytest.raises(FitError):
        model_fit.fit_hold([0.3, 0.5, 0.7], [0.3, 0.5, 0.7], [0.3, 0.5, 0.7])


# figures

def test_linearity_reads_a_known_bump_for_either_slope():
    charges = np.array([0, 25, 50, 75, 100.0])
    bump = np.array([0, 0, 0.01, 0, 0])
    # the bump lifts the line by a fifth of itself: 0.8 x 10 mV over 0.5 V of full scale
    for slope in (-0.005, 0.005):
        worst, deviation = model_fit.linearity_pct_fs(charges, 0.9 + slope * charges + bump, 100)
        assert worst == pytest.approx(1.6, rel=1e-6)
        assert deviation[2] == pytest.approx(1.6, rel=1e-6)
    assert model_fit.linearity_pct_fs(charges, 0.9 - 0.005 * charges, 100)[0] == pytest.approx(0, abs=1e-9)


def test_linearity_refuses_flat_or_broken_records():
    with pytest.raises(FitError):
        model_fit.linearity_pct_fs([1, 2, 3], [0.5, 0.5, 0.5], 100)
    with pytest.raises(FitError):
        model_fit.linearity_pct_fs([1, 2, 3], [0.5, np.nan, 0.4], 100)


def test_error_is_relative_to_the_transistors_in_either_order():
    assert model_fit.error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert model_fit.error_pct(1.0, 1.03) == pytest.approx(100 * 0.03 / 1.03)
    assert model_fit.error_pct(0.5, 1.0) == pytest.approx(50.0)
    with pytest.raises(FitError):
        model_fit.error_pct(1.0, 0.0)


# plan

def test_checks_are_no_fitting_charges_and_lie_between_them():
    assert model_plan.PEAK_PE == 10 and model_plan.PEAK_PE not in model_plan.FIT_PE
    second = [pe for pe in model_plan.CHECK_PE if pe > model_plan.PEAK_PE]
    assert second and all(pe not in model_plan.FIT_PE for pe in second)
    assert all(min(model_plan.FIT_PE) < pe < max(model_plan.FIT_PE) for pe in model_plan.CHECK_PE)
    assert len(model_plan.RECORD_PE) == 25
    assert model_plan.RECORD_PE[0] == 1 and model_plan.RECORD_PE[-1] == 100


# bench inputs

@pytest.mark.parametrize("name", ["absent.dat", "wrdata_garbled.dat"])
def test_block_reading_refuses_missing_or_garbled_waves(name):
    with pytest.raises(WaveError):
        model.blocks(CASES / name)
    with pytest.raises(WaveError):
        model.shaper(CASES / name, Y_CAP)
    with pytest.raises(WaveError):
        model.hold(CASES / name)


def test_block_reading_refuses_an_unsettled_start(tmp_path):
    t = np.arange(0, 20e-6, 1e-9)
    drifting = 0.9 - 0.1 * t / 20e-6
    write_wrdata(tmp_path / "blocks.dat", {"time": t, "v(in)": 0 * t + 0.5, "v(fsout)": 0 * t + 1.0,
                                           "v(ssout)": drifting, "i(vmf)": 0 * t})
    with pytest.raises(model.BenchError):
        model.blocks(tmp_path / "blocks.dat")


def test_bench_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, "-m", "meas.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_bench_fails_when_its_decks_cannot_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = ROOT / "build" / "model" / "roc_channel.osdi"
    assert osdi.is_file(), "the model is not built (make model)"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "meas.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "lin_pct_fs" not in done.stdout


# the compiled model against its own equations

def test_model_slow_peak_matches_its_equations(tmp_path, monkeypatch):
    assert shutil.which("openvaf") and shutil.which("ngspice"), "openvaf and ngspice are needed"
    osdi = tmp_path / "roc_channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "roc_channel.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    parameters = {"in_rest": 0.5, "in_resistance": 20, "tau_mirror": 2e-9, "fast_ratio": 0.45, "fast_tau": 5e-9,
                  "fast_gain": 3e4, "fast_rest": 1.0, "fast_floor": 0.3, "y_cap": Y_CAP, "y_tau": 150e-9,
                  "slow_tau": 70e-9, "slow_gain": 4.0, "slow_rest": 0.9, "slow_floor": 0.02, "slow_soft": 0.01,
                  "slow_ratio": 0.24, "compress1": -0.3, "compress2": 0.2, "buffer_offset": 0.0,
                  "pedestal0": 0.0, "pedestal1": 0.0, "pedestal_level": 0.6, "buffer_floor": 0.0,
                  "buffer_soft": 0.01}
    peaks = model.model_peaks(tmp_path, parameters, osdi)
    per_charge = model_fit.slow_peak_per_charge(150e-9, 70e-9, 4.0, Y_CAP, 2e-9)
    for pe in (1, 10, 50, 100):
        expected = per_charge * model_fit.delivered([pe * 160e-15], 0.24, 2.875, -0.3, 0.2, Y_CAP)[0]
        assert peaks[pe][0] == pytest.approx(expected, rel=0.005)
