"""Helpers shared by the tests: wrdata files and the project's rows."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def write_wrdata(path, waves, scale="time"):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = [scale] + [name for name in waves if name != scale]
    with open(path, "w") as out:
        out.write(" " + " ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            out.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def spec_row(name):
    """A row of signoff/channel.toml, by name."""
    config = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"no project row {name}"
    return rows[0]
