import numpy as np
import pytest

from meas import loop
from meas.waves import WaveError

FREQUENCY = np.logspace(3, 9, 241)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    """Crossover and margin of a two-pole loop, in closed form."""
    a, b = 1 / first ** 2, 1 / second ** 2
    # (1 + a x)(1 + b x) = gain^2 in x = f^2
    x = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossover = np.sqrt(x)
    return crossover, 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def injected(gain, ratio):
    """The three vectors that a bench writes for a loop gain T whose break has Zs/Zl = ratio."""
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    return np.ones_like(gain), -tv, ti / (1 + ti)


@pytest.mark.parametrize("second", [3e6, 10e6, 30e6])
def test_margin_of_a_two_pole_loop(second):
    crossover, expected = two_pole_margin(1000, 1e3, second)
    found = loop.margin(FREQUENCY, two_pole(1000, 1e3, second))
    assert found[0] == pytest.approx(crossover, rel=0.02)
    assert found[1] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("ratio", [0.01, 1.0, 30 - 5j])
def test_loop_gain_from_both_injections(ratio):
    gain = two_pole(1000, 1e3, 10e6)
    assert np.allclose(loop.loop_gain(*injected(gain, ratio)), gain, rtol=1e-9)
    # the current injection read with the wrong sign gives another loop
    v_network, v_amplifier, i_source = injected(gain, ratio)
    assert not np.allclose(loop.loop_gain(v_network, v_amplifier, -i_source), gain, rtol=1e-3)


def test_margin_refuses_loops_it_cannot_read():
    with pytest.raises(ValueError, match="not above one"):
        loop.margin(FREQUENCY, two_pole(0.5, 1e3, 10e6))
    with pytest.raises(ValueError, match="no crossover"):
        loop.margin(FREQUENCY, two_pole(1e9, 1e9, 1e10))
    with pytest.raises(ValueError, match="positive feedback"):
        loop.margin(FREQUENCY, -two_pole(1000, 1e3, 10e6))


def ac_file(path, loops):
    """An ac wrdata file with vectors nK, pK and iK for each loop gain."""
    columns = [("frequency", FREQUENCY)]
    for k, gain in enumerate(loops, start=1):
        for name, values in zip(("n", "p", "i"), injected(gain, 2.0)):
            columns += [(f"{name}{k}", values.real), (f"{name}{k}", values.imag)]
    with open(path, "w") as out:
        out.write(" " + " ".join(name for name, _ in columns) + "\n")
        for row in zip(*(values for _, values in columns)):
            out.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def run_main(tmp_path, monkeypatch, capsys, loops, labels):
    ac_file(tmp_path / "stab.dat", loops)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main(["stab", *labels])
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [(3e6, 30e6), (30e6, 3e6)])
def test_worst_margin_in_either_order(tmp_path, monkeypatch, capsys, order):
    loops = [two_pole(1000, 1e3, second) for second in order]
    found = run_main(tmp_path, monkeypatch, capsys, loops, ["first", "second"])
    worst_crossover, worst = two_pole_margin(1000, 1e3, 3e6)
    assert found["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert found["ugf_mhz"] == pytest.approx(worst_crossover / 1e6, rel=0.02)


def test_missing_loop_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="loop 3"):
        run_main(tmp_path, monkeypatch, capsys, [two_pole(1000, 1e3, 3e6)] * 2, ["a", "b", "c"])
    with pytest.raises(ValueError, match="more than 1"):
        run_main(tmp_path, monkeypatch, capsys, [two_pole(1000, 1e3, 3e6)] * 2, ["a"])
    (tmp_path / "stab.dat").write_text(" frequency n1 n1 p1\n 1e3 1 0 2\n 1e4 1 0 2\n")
    with pytest.raises(WaveError):
        loop.main(["stab", "a"])
