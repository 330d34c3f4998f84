import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import gain_plan
from meas.gain_ratio import bank_charges, errors, nominal, worst
from meas.waves import WaveError, read_wrdata

ROOT = Path(__file__).parent.parent
SIGMA = 1.274e-9
BANK_SCALE = {"slow": 0.25, "fast": 0.5}


def waves_for(gain=None, plan=None, pins_code=None):
    """Bench waveforms of an ideal preamp, each charge times gain(charge)."""
    plan = plan or gain_plan.charges()
    t = np.arange(0, gain_plan.end_time(), 0.25e-9)
    vpmt = np.zeros_like(t)
    outputs = {"slow": np.full_like(t, 3e-6), "fast": np.full_like(t, -1e-6)}
    pins = {f"v(g{bit})": np.zeros_like(t) for bit in range(4)}
    for code in range(16):
        shown = pins_code(code) if pins_code else code
        for bit in range(4):
            pins[f"v(g{bit})"][t >= gain_plan.load_time(code)] = 1.8 * (shown >> bit & 1)
    for charge in plan:
        pulse = charge.pe * 160e-15 / (SIGMA * 2.50663) * np.exp(-0.5 * ((t - charge.time) / SIGMA) ** 2)
        vpmt -= pulse
        scale = BANK_SCALE[charge.bank] * nominal(charge.code)
        if gain:
            scale *= gain(charge)
        # the bank output lags the input by 2 ns
        outputs[charge.bank] += scale * np.roll(pulse, 8)
    return {"time": t, "i(vpmt)": vpmt, "i(vms)": outputs["slow"], "i(vmf)": outputs["fast"], **pins}


# plan and deck

def test_deck_matches_its_plan():
    assert (ROOT / "benches" / "gain_ratio.sp").read_text() == gain_plan.deck()


def test_plan_reads_both_banks_at_every_code():
    plan = gain_plan.charges()
    assert len(plan) == 48
    assert {(charge.bank, charge.pe) for charge in plan} == {("slow", 1), ("slow", 10), ("fast", 0.5)}
    assert [charge.time for charge in plan] == sorted(charge.time for charge in plan)
    for charge in plan:
        next_load = gain_plan.load_time(charge.code + 1) if charge.code < 15 else gain_plan.end_time()
        assert gain_plan.load_time(charge.code) + 0.9e-6 < charge.time < next_load - 0.3e-6


# bit weights

def test_nominal_bit_weights():
    assert nominal(0) == 1
    assert nominal(1) == 1.125
    assert nominal(2) == 1.25
    assert nominal(4) == 1.5
    assert nominal(8) == 2
    assert nominal(15) == 2.875


# charges from waveforms

def test_ideal_preamp_reads_its_gains():
    found = bank_charges(waves_for(), 1.8, gain_plan.charges())
    assert found[("slow", 1, 0)] == pytest.approx(0.25, rel=1e-3)
    assert found[("slow", 10, 15)] == pytest.approx(0.25 * 2.875, rel=1e-3)
    assert found[("fast", 0.5, 15)] == pytest.approx(0.5 * 2.875, rel=1e-3)
    assert max(abs(error) for error in errors(found).values()) < 0.01


def test_error_has_its_sign_and_size():
    def gain(charge):
        return 1.02 if (charge.bank, charge.pe, charge.code) == ("slow", 1, 13) else 1.0

    def low(charge):
        return 0.5 if (charge.bank, charge.code) == ("fast", 15) else 1.0

    result = errors(bank_charges(waves_for(gain), 1.8, gain_plan.charges()))
    assert worst(result) == ("slow", 1, 13)
    assert result[("slow", 1, 13)] == pytest.approx(2.0, abs=0.01)
    assert result[("slow", 10, 13)] == pytest.approx(0.0, abs=0.01)
    result = errors(bank_charges(waves_for(low), 1.8, gain_plan.charges()))
    assert result[("fast", 0.5, 15)] == pytest.approx(-50.0, abs=0.05)


def test_code_zero_is_the_reference():
    # a low code 0 raises every other code of its bank and charge alike
    def gain(charge):
        return 0.98 if (charge.bank, charge.pe, charge.code) == ("slow", 10, 0) else 1.0

    result = errors(bank_charges(waves_for(gain), 1.8, gain_plan.charges()))
    expected = 100 * (1 / 0.98 - 1)
    assert all(result[("slow", 10, code)] == pytest.approx(expected, abs=0.01) for code in range(1, 16))
    assert result[("slow", 1, 7)] == pytest.approx(0.0, abs=0.01)


def test_standing_current_is_subtracted():
    waves = waves_for()
    waves["i(vms)"] = waves["i(vms)"] + 40e-6
    found = bank_charges(waves, 1.8, gain_plan.charges())
    assert found[("slow", 1, 0)] == pytest.approx(0.25, rel=1e-3)


def test_worst_in_both_orders():
    assert worst({("slow", 1, 5): -1.5, ("fast", 0.5, 9): 1.2}) == ("slow", 1, 5)
    assert worst({("fast", 0.5, 9): 1.2, ("slow", 1, 5): -1.5}) == ("slow", 1, 5)
    assert worst({("slow", 1, 5): -1.2, ("fast", 0.5, 9): 1.5}) == ("fast", 0.5, 9)
    assert worst({("fast", 0.5, 9): 1.5, ("slow", 1, 5): -1.2}) == ("fast", 0.5, 9)


# inputs that must fail

def test_missing_charge_fails():
    plan = gain_plan.charges()
    waves = waves_for(plan=plan[:20] + plan[21:])
    with pytest.raises(ValueError):
        bank_charges(waves, 1.8, plan)


def test_wrong_code_on_the_pins_fails():
    # gain pins wired in reverse order: code 1 reads as code 8
    def reversed_bits(code):
        return int(f"{code:04b}"[::-1], 2)

    with pytest.raises(ValueError):
        bank_charges(waves_for(pins_code=reversed_bits), 1.8, gain_plan.charges())


def test_missing_code_fails():
    found = bank_charges(waves_for(), 1.8, gain_plan.charges())
    del found[("fast", 0.5, 3)]
    with pytest.raises(ValueError):
        errors(found)


def test_main_fails_without_waveforms(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, "-m", "meas.gain_ratio"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "err_pct" not in run.stdout


def test_main_fails_on_garbled_waveforms(tmp_path):
    (tmp_path / "gain_ratio.dat").write_text((ROOT / "tests" / "cases" / "wrdata_garbled.dat").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, "-m", "meas.gain_ratio"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "err_pct" not in run.stdout
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "gain_ratio.dat", ["i(vpmt)"])
