"""Readers and the fired-fraction curve behind the datasheet's figures."""

import pytest

from meas.figures import figure_value, fired_fraction, linearity_tables, ratio_errors


def ratio_text(skip=None, sign="-"):
    lines = []
    for bank, pe in (("fast", "0.5"), ("slow", "1"), ("slow", "10")):
        for code in range(1, 16):
            if code != skip:
                lines.append(f"{bank} bank, {pe} p.e., code {code:2d}: ratio error {sign}{code / 10:.3f}%")
    return "\n".join(lines + ["err_pct = 1.5"])


def test_ratio_errors_read_every_code_with_its_sign():
    errors = ratio_errors(ratio_text())
    assert sorted(errors) == [("fast", 0.5), ("slow", 1.0), ("slow", 10.0)]
    assert errors[("slow", 10.0)][0] == pytest.approx(-0.1)
    assert errors[("slow", 10.0)][14] == pytest.approx(-1.5)
    assert ratio_errors(ratio_text(sign="+"))[("fast", 0.5)][3] == pytest.approx(0.4)


def test_ratio_errors_refuse_a_missing_code_or_no_lines():
    with pytest.raises(ValueError):
        ratio_errors(ratio_text(skip=7))
    with pytest.raises(ValueError):
        ratio_errors("err_pct = 1.5\n")


def test_figure_value_takes_the_last_and_refuses_a_missing_one():
    assert figure_value("thr_pe = 0.2\nthr_pe = 0.21\nnoise_pe = 0.01", "thr_pe") == pytest.approx(0.21)
    with pytest.raises(ValueError):
        figure_value("thr_pe = 0.2", "noise_pe")
    with pytest.raises(ValueError):
        figure_value("thr_pe = abc", "thr_pe")


def test_fired_fraction_is_half_at_the_threshold_and_steps_with_small_noise():
    fraction = fired_fraction([0.1, 0.2, 0.3], [0.2], 0.001)
    assert list(fraction) == pytest.approx([0.0, 0.5, 1.0], abs=1e-6)
    # two channels: a quarter of the way at one sigma below the upper threshold
    two = fired_fraction([0.25], [0.2, 0.3], 0.05)
    assert two[0] == pytest.approx(0.5 * (0.8413 + 0.1587), abs=1e-3)
    wide = fired_fraction([0.25], [0.2], 0.05)
    assert wide[0] == pytest.approx(0.8413, abs=1e-3)
    with pytest.raises(ValueError):
        fired_fraction([0.2], [], 0.01)
    with pytest.raises(ValueError):
        fired_fraction([0.2], [0.2], 0.0)


RECORD = """# model: charge (p.e.), held qout (V), code 15
1.0 0.876
100.0 0.335

# slow-shaper swing (V) at code 15: charge (p.e.), transistors, model
10.0 0.0556 0.0561
"""


def test_linearity_tables_split_the_two_records():
    held, swing = linearity_tables(RECORD)
    assert held.tolist() == [[1.0, 0.876], [100.0, 0.335]]
    assert swing.tolist() == [[10.0, 0.0556, 0.0561]]


def test_linearity_tables_refuse_a_missing_or_garbled_table():
    with pytest.raises(ValueError):
        linearity_tables(RECORD.split("\n\n")[0])
    with pytest.raises(ValueError):
        linearity_tables(RECORD.replace("0.0561", ""))
    with pytest.raises(ValueError):
        linearity_tables(RECORD.replace("0.335", "x"))
