import subprocess
import sys

import numpy as np
import pytest

from meas import crosstalk
from tests.helpers import ROOT, write_wrdata

VDD = 1.8
T = np.arange(0, 3e-6, 1e-9)


def bump(start, height, tau=20e-9):
    x = np.clip(T - start, 0, None) / tau
    return height * x * np.exp(1 - x)


def waves(fsout, vth):
    trig_a = np.where((T >= 1.02e-6) & (T < 1.05e-6), VDD, 0.0)
    return {"time": T, "v(xb.fsout)": fsout, "v(vth_b)": vth, "v(vbl_f)": 1.0 + bump(1.0e-6, 0.1e-3),
            "v(trig_a)": trig_a, "v(trig_b)": np.zeros_like(T)}


def test_fall_toward_the_threshold_known_answer():
    # b rises 4 mV, then dips 1.5 mV under its rest: only the dip counts
    fsout = 1.0 + bump(1.0e-6, 4e-3) + bump(1.2e-6, -1.5e-3)
    found = crosstalk.figures(waves(fsout, np.full_like(T, 0.98)), 0.99e-6, 2.5e-6, VDD)
    assert found["b_shift_mv"] == pytest.approx(4.0, rel=0.01)
    assert found["b_toward_mv"] == pytest.approx(1.5, rel=0.02)
    assert found["b_toward_31_mv"] == pytest.approx(31 * 1.5, rel=0.02)


def test_threshold_that_rises_counts_as_a_fall():
    fsout = 1.0 + bump(1.0e-6, 0.2e-3)
    vth = 0.98 + bump(1.2e-6, 2e-3)
    found = crosstalk.figures(waves(fsout, vth), 0.99e-6, 2.5e-6, VDD)
    assert found["b_toward_mv"] == pytest.approx(2.0, rel=0.02)


def test_a_rise_alone_is_no_fall():
    fsout = 1.0 + bump(1.0e-6, 3e-3)
    found = crosstalk.figures(waves(fsout, np.full_like(T, 0.98)), 0.99e-6, 2.5e-6, VDD)
    assert found["b_toward_mv"] == pytest.approx(0, abs=1e-6)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        crosstalk.fall_toward(T, np.ones_like(T), 4e-6, 5e-6)


def test_command_needs_the_threshold_column(tmp_path):
    data = waves(1.0 + bump(1.0e-6, -1e-3), np.full_like(T, 0.98))
    write_wrdata(tmp_path / "full.dat", data)
    done = subprocess.run([sys.executable, "-m", "meas.crosstalk", str(tmp_path / "full.dat"), "0.99e-6", "2.5e-6",
                           "1.8"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "b_toward_mv = 1" in done.stdout
    del data["v(vth_b)"]
    write_wrdata(tmp_path / "short.dat", data)
    done = subprocess.run([sys.executable, "-m", "meas.crosstalk", str(tmp_path / "short.dat"), "0.99e-6", "2.5e-6",
                           "1.8"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "b_toward_mv" not in done.stdout
