"""Reading ngspice wrdata files."""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, expect=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no data file at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    for name in expect or ():
        if name not in columns:
            raise WaveError(f"{path}: no column {name}")
    return columns
