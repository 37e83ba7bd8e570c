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


def _sweep(voltage, currents):
    volts = np.asarray(voltage, dtype=float)
    points = np.asarray(currents, dtype=float)
    if volts.ndim != 1 or volts.size < 3:
        raise LaneError("too few sweep points")
    if points.ndim != 2 or points.shape[0] != volts.size:
        raise LaneError(f"lane currents of shape {points.shape} do not fit {volts.size} sweep points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(points))):
        raise LaneError("a sweep value is not finite")
    if np.any(np.diff(volts) <= 0):
        raise LaneError("the sweep voltage does not rise")
    if np.any(points <= 0):
        raise LaneError("a lane current is zero or negative")
    return volts, points


def _band_exits(voltage, currents, reference, band_pct, rows):
    """Each lane's first exit from the band about its current at reference, walking the sweep along rows."""
    volts, points = _sweep(voltage, currents)
    if not volts[0] < reference < volts[-1]:
        raise LaneError(f"the reference {reference} V lies outside the sweep")
    base = np.array([np.interp(reference, volts, points[:, lane]) for lane in range(points.shape[1])])
    change = 100.0 * np.abs(points / base - 1.0)
    exits = np.full(points.shape[1], np.nan)
    for lane in range(points.shape[1]):
        last_v, last_change = reference, 0.0
        for row in rows(volts):
            if change[row, lane] > band_pct:
                fraction = (band_pct - last_change) / (change[row, lane] - last_change)
                exits[lane] = last_v + fraction * (volts[row] - last_v)
                break
            last_v, last_change = volts[row], change[row, lane]
    return volts, exits


def compliance_floor(voltage, currents, reference=0.6, band_pct=1.0):
    """Lowest output voltage down to which every lane stays within band_pct of its current at reference.

    Rows of currents are sweep points, columns lanes. Each lane's first exit from the band below the
    reference is interpolated between sweep points, and the highest exit over the lanes is the floor.
    The sweep must reach low enough to show every lane's exit.
    """
    volts, exits = _band_exits(voltage, currents, reference, band_pct,
                               lambda volts: np.flatnonzero(volts < reference)[::-1])
    if np.any(np.isnan(exits)):
        lane = int(np.flatnonzero(np.isnan(exits))[0])
        raise LaneError(f"lane {lane} stays within {band_pct}% down to {volts[0]} V, so the sweep shows no floor")
    lane = int(np.argmax(exits))
    return float(exits[lane]), lane


def compliance_ceiling(voltage, currents, reference=0.6, band_pct=1.0):
    """Highest output voltage up to which every lane stays within band_pct of its current at reference.

    The lowest exit above the reference over the lanes, and its lane. Where no lane leaves the band,
    the top of the sweep is returned with no lane.
    """
    volts, exits = _band_exits(voltage, currents, reference, band_pct,
                               lambda volts: np.flatnonzero(volts > reference))
    if np.all(np.isnan(exits)):
        return float(volts[-1]), None
    lane = int(np.nanargmin(exits))
    return float(exits[lane]), lane


def output_resistance(voltage, currents, at, span):
    """Lowest incremental output resistance over the lanes, from a straight-line fit within span of at."""
    volts, points = _sweep(voltage, currents)
    window = np.abs(volts - at) <= span * (1 + 1e-9)
    if np.count_nonzero(window) < 3:
        raise LaneError(f"fewer than three sweep points within {span} V of {at} V")
    slopes = np.array([np.polyfit(volts[window], points[window, lane], 1)[0] for lane in range(points.shape[1])])
    if np.any(slopes <= 0):
        lane = int(np.flatnonzero(slopes <= 0)[0])
        raise LaneError(f"lane {lane} current does not rise with its output voltage")
    lane = int(np.argmax(slopes))
    return float(1.0 / slopes[lane]), lane
