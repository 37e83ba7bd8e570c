"""Lane currents from a CSV with columns gradient_mv,lane,current_ua (e.g. the Verilog-A model's)."""
import csv
import math
from pathlib import Path

import numpy as np

COLUMNS = ("gradient_mv", "lane", "current_ua")


class LaneCsvError(ValueError):
    pass


def read_lane_csv(path, lanes=8):
    """{gradient_mv: lane currents in uA, lane 0 first}; every gradient must give every lane once."""
    path = Path(path)
    if not path.is_file():
        raise LaneCsvError(f"no lane CSV at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = tuple(name.strip() for name in reader.fieldnames or ())
        if header != COLUMNS:
            raise LaneCsvError(f"{path}: columns {','.join(header) or '(none)'}, not {','.join(COLUMNS)}")
        found = {}
        for number, row in enumerate(reader, start=2):
            if None in row or any(value is None for value in row.values()):
                raise LaneCsvError(f"{path}:{number}: not {len(COLUMNS)} fields")
            try:
                gradient = float(row["gradient_mv"])
                lane = float(row["lane"])
                current = float(row["current_ua"])
            except ValueError as error:
                raise LaneCsvError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(v) for v in (gradient, lane, current)):
                raise LaneCsvError(f"{path}:{number}: a value is not finite")
            if lane != int(lane) or not 0 <= lane < lanes:
                raise LaneCsvError(f"{path}:{number}: lane {row['lane']} is not one of 0 to {lanes - 1}")
            if current <= 0:
                raise LaneCsvError(f"{path}:{number}: lane current {current} uA is not positive")
            series = found.setdefault(gradient, {})
            if int(lane) in series:
                raise LaneCsvError(f"{path}:{number}: lane {int(lane)} at {gradient:g} mV given twice")
            series[int(lane)] = current
    if not found:
        raise LaneCsvError(f"{path}: no rows")
    result = {}
    for gradient, series in found.items():
        missing = sorted(set(range(lanes)) - set(series))
        if missing:
            raise LaneCsvError(f"{path}: at {gradient:g} mV no lane {', '.join(map(str, missing))}")
        result[gradient] = np.array([series[k] for k in range(lanes)])
    return result


def series_at(table, gradient_mv, tolerance=1e-6):
    """The lane currents of one gradient from read_lane_csv's table."""
    for gradient, currents in table.items():
        if abs(gradient - gradient_mv) <= tolerance:
            return currents
    raise LaneCsvError(f"no lane currents at {gradient_mv:g} mV (has {', '.join(f'{g:g}' for g in sorted(table))})")
