"""Reading waveforms that ngspice writes with wrdata."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not as expected."""


def read_wrdata(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array. Every name in `names` must be
    present. Any line that does not hold one number per column is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveError(f"{path}: the first line is not a header that starts with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    waves = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name not in waves:
            raise WaveError(f"{path}: no column {name}")
    return waves
