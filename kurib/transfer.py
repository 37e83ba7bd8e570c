"""Input thresholds of an inverting logic stage from its DC transfer."""
import numpy as np


class TransferError(ValueError):
    pass


def _crossing(x, y, level, index):
    return float(x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def input_thresholds(vin, vout):
    """VIL, switching point and VIH of an inverting stage.

    VIL and VIH are the lowest and highest inputs where the transfer's slope is -1, and the
    switching point is where the output equals the input.
    """
    x = np.asarray(vin, dtype=float)
    y = np.asarray(vout, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 5:
        raise TransferError("the transfer needs matching input and output records of five points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TransferError("a transfer value is not finite")
    if np.any(np.diff(x) <= 0):
        raise TransferError("the input does not rise")
    if not y[0] - y[-1] > 0.5 * (x[-1] - x[0]):
        raise TransferError("the output does not fall across the sweep, so the stage does not invert")
    if np.max(np.diff(y)) > 0.01 * (y[0] - y[-1]):
        raise TransferError("the output rises somewhere along the sweep")

    # slope at the midpoints, so that each crossing lies between two sweep points
    middle = 0.5 * (x[1:] + x[:-1])
    slope = np.diff(y) / np.diff(x)
    steep = slope <= -1.0
    if not np.any(steep):
        raise TransferError("the slope never reaches -1")
    first = int(np.argmax(steep))
    last = steep.size - 1 - int(np.argmax(steep[::-1]))
    if first == 0 or last == steep.size - 1:
        raise TransferError("the slope is already -1 at an end of the sweep")
    low = _crossing(middle, slope, -1.0, first - 1)
    high = _crossing(middle, slope, -1.0, last)

    difference = y - x
    above = difference > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise TransferError(f"the output meets the input {changes.size} times, not once")
    switch = _crossing(x, difference, 0.0, int(changes[0]))
    return low, switch, high
