"""The datasheet's table of results."""

import pytest

from meas.results_table import read_values, table_lines

MAX_ROW = {"name": "noise", "figure": "fast_noise.noise_pe", "max": 0.02, "unit": "p.e."}
MIN_ROW = {"name": "margin", "figure": "stab_fast.pm_deg", "min": 45, "unit": "deg"}
SAMPLE_ROW = {"name": "ratio", "figure": "gain_ratio.err_pct", "max": 3, "samples": 30, "unit": "%"}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def row_cells(lines, name):
    return next(line for line in lines if line.startswith(name)).split()


def test_table_puts_each_corner_in_its_column_and_marks_a_miss(tmp_path):
    values = read_values(write(tmp_path, ["noise,tt,0.014,p.e.,s", "noise,ss_hot,0.025,p.e.,s",
                                          "margin,ff_cold,44,deg,s", "margin,tt,70,deg,s"]))
    lines = table_lines([MAX_ROW, MIN_ROW], values)
    assert row_cells(lines, "noise")[4:6] == ["0.014", "**0.025**"]
    assert row_cells(lines, "margin")[4] == "70"
    assert row_cells(lines, "margin")[-3] == "**44**"


@pytest.mark.parametrize("order", [(1.5, 4.2), (4.2, 1.5)])
def test_table_takes_the_worst_sample_in_either_order(tmp_path, order):
    values = read_values(write(tmp_path, [f"ratio,tt sample {n + 1},{v},%,s" for n, v in enumerate(order)]))
    line = " ".join(row_cells(table_lines([SAMPLE_ROW], values), "ratio"))
    assert "**4.2** (worst of 2, 1 miss)" in line


def test_table_refuses_a_garbled_or_empty_file(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("name;value\nx;1\n")
    with pytest.raises(ValueError):
        read_values(bad)
    with pytest.raises(ValueError):
        read_values(write(tmp_path, []))
    with pytest.raises(ValueError):
        read_values(write(tmp_path, ["noise,tt,abc,p.e.,s"]))
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "none.csv")
