"""Worst-lane figures from lane currents."""
import numpy as np


class LaneError(ValueError):
    pass


def _checked(currents, count=8):
    values = np.asarray(currents, dtype=float)
    if values.shape != (count,):
        raise LaneError(f"expected {count} lane currents, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise LaneError("a lane current is not finite")
    if np.any(values <= 0):
        raise LaneError("a lane current is zero or negative")
    return values


def worst_deviation_pct(currents):
    """Largest deviation of one lane from the lane mean, in percent of the mean, and its lane."""
    values = _checked(currents)
    deviation = 100.0 * (values / values.mean() - 1.0)
    lane = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[lane])), lane


def worst_error_pct(currents, target):
    """Largest error of one lane from the target current, in percent, and its lane."""
    if not target > 0:
        raise LaneError("the target current must be positive")
    values = _checked(currents)
    error = 100.0 * (values / target - 1.0)
    lane = int(np.argmax(np.abs(error)))
    return float(abs(error[lane])), lane


def worst_change_pct(reference, swept):
    """Largest change of any lane from its reference current over a sweep (rows are sweep points)."""
    base = _checked(reference)
    points = np.asarray(swept, dtype=float)
    if points.ndim != 2 or points.shape[1] != base.size or points.shape[0] < 1:
        raise LaneError(f"swept currents of shape {points.shape} do not fit {base.size} lanes")
    if not np.all(np.isfinite(points)):
        raise LaneError("a swept lane current is not finite")
    change = 100.0 * np.abs(points / base - 1.0)
    row, lane = np.unravel_index(int(np.argmax(change)), change.shape)
    return float(change[row, lane]), int(lane)
