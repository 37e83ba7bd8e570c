"""Output resistance of the lane sinks from a sweep of their output voltage."""
from pathlib import Path

import numpy as np

from kurib import waves

LANES = [f"i(vlane{k})" for k in range(8)]

# The flat region that the datasheet's figure is fitted over: the compliance floor up to 0.1 V
# below the supply, where the sink's drain comes too near VDD to be a use.
LOW_V = 0.4
BELOW_VDD_V = 0.1


def fit_range(vdd):
    """The voltage range of the datasheet's output resistance at a supply of vdd volts."""
    high = vdd - BELOW_VDD_V
    if not high > LOW_V:
        raise OutputError(f"a supply of {vdd} V leaves no range above {LOW_V} V")
    return LOW_V, high


class OutputError(ValueError):
    pass


def read_sweep(path, sweep="v-sweep"):
    """Output voltage and lane sink currents (A, positive into the pins, one column a lane) of a wrdata file.

    The file holds the sweep and each lane's sense source current in ngspice's sign, which is
    negative for a current that the sink draws from the source.
    """
    data = waves.read_wrdata(Path(path), expect=[sweep, *LANES])
    return data[sweep], -np.column_stack([data[name] for name in LANES])


def output_resistance(voltage, currents, low, high, min_points=5):
    """Output resistance of every lane by a least-squares line over low..high volts.

    voltage is the rising sweep and currents has one row a sweep point and one column a lane, as
    positive sink currents in A. Returns the lowest resistance in ohm, its lane, and every lane's.
    A lane whose current does not rise with its voltage is not a sink (or its sign is swapped) and
    is refused, as is a range that the sweep does not cover.
    """
    voltage = np.asarray(voltage, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[:, None]
    if voltage.ndim != 1 or currents.ndim != 2 or currents.shape[0] != voltage.size or currents.shape[1] < 1:
        raise OutputError(f"a sweep of {voltage.shape} points does not fit currents of shape {currents.shape}")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(currents))):
        raise OutputError("a voltage or current is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise OutputError("the output voltage does not rise")
    if not low < high:
        raise OutputError(f"the range {low} to {high} V is empty")
    tolerance = 1e-9
    if low < voltage[0] - tolerance or high > voltage[-1] + tolerance:
        raise OutputError(f"the range {low} to {high} V is not inside the sweep, {voltage[0]} to {voltage[-1]} V")
    inside = (voltage >= low - tolerance) & (voltage <= high + tolerance)
    if inside.sum() < min_points:
        raise OutputError(f"only {inside.sum()} sweep points from {low} to {high} V, fewer than {min_points}")
    if np.any(currents[inside] <= 0):
        raise OutputError("a lane current is zero or negative in the range; sink currents must be positive")
    slopes = np.polyfit(voltage[inside], currents[inside], 1)[0]
    slopes = np.atleast_1d(slopes)
    falling = np.flatnonzero(slopes <= 0)
    if falling.size:
        raise OutputError(f"lane {falling[0]}'s current does not rise with its voltage from {low} to {high} V")
    ohms = 1.0 / slopes
    lane = int(np.argmin(ohms))
    return float(ohms[lane]), lane, ohms
