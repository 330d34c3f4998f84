"""Reading waveforms that ngspice writes with wrdata."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not as expected."""


def _table(path, scale):
    """Header and rows of a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveError(f"{path}: the first line is not a header that starts with {scale}")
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
        raise WaveError(f"{path}: {scale} runs backwards")
    return header, data


def _check(path, waves, names):
    for name in names or ():
        if name not in waves:
            raise WaveError(f"{path}: no column {name}")
    return waves


def read_wrdata(path, names=None):
    """Read a transient's wrdata file: a dict of column name to array.

    Every name in `names` must be present. Any line that does not hold one
    number per column is an error.
    """
    header, data = _table(path, "time")
    return _check(path, {name: data[:, column] for column, name in enumerate(header)}, names)


def read_ac(path, names=None):
    """Read an ac analysis's wrdata file: frequency, and a complex array for each vector.

    ngspice writes each complex vector as two columns of the same name, the
    real part first.
    """
    header, data = _table(path, "frequency")
    waves = {"frequency": data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 >= len(header) or header[column + 1] != name:
            raise WaveError(f"{path}: {name} has no imaginary column")
        waves[name] = data[:, column] + 1j * data[:, column + 1]
        column += 2
    return _check(path, waves, names)
