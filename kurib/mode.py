"""The mode pin MID: the lanes' settling when MID changes."""
from dataclasses import dataclass

import numpy as np

from kurib import settle


class ModeError(ValueError):
    pass


def crossing(time, signal, level, rising, after=None):
    """First time after `after` that the signal passes level in the given direction, linear between points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ModeError("time and signal must be records of the same length")
    side = signal >= level if rising else signal <= level
    start = 0 if after is None else int(np.searchsorted(time, after, side="right"))
    if start >= time.size:
        raise ModeError("nothing is recorded after the given time")
    if side[start]:
        raise ModeError(f"MID is already {'high' if rising else 'low'} where the search starts")
    hits = np.flatnonzero(side[start:]) + start
    if hits.size == 0:
        raise ModeError(f"MID never {'rises' if rising else 'falls'} through {level:g} V")
    k = hits[0]
    fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


@dataclass
class ModeChange:
    rise_us: float
    fall_us: float
    lane_max_ua: float
    lane_min_ua: float

    @property
    def settle_us(self):
        return max(self.rise_us, self.fall_us)


def mode_change(time, currents, mid, vdd, band=0.01):
    """Settling of the lanes after MID rises and after it falls, and their extremes over the record.

    currents holds one row a lane (uA). MID starts low, rises once and falls once. The record before
    the rise must already be settled: every lane within band of its value where MID rises. Each edge's
    settling is settle.settle_time over its own window (rise to fall, fall to the end), whose final value
    is the lane's value at the end of that window.
    """
    time = np.asarray(time, dtype=float)
    lanes = np.atleast_2d(np.asarray(currents, dtype=float))
    mid = np.asarray(mid, dtype=float)
    if time.ndim != 1 or mid.shape != time.shape or lanes.shape[1:] != time.shape:
        raise ModeError("time, MID and the lane records differ in length")
    if not (np.all(np.isfinite(lanes)) and np.all(np.isfinite(mid))):
        raise ModeError("a record holds a value that is not finite")
    if not vdd > 0:
        raise ModeError("the supply must be positive")
    rise = crossing(time, mid, vdd / 2, rising=True)
    fall = crossing(time, mid, vdd / 2, rising=False, after=rise)

    before = time <= rise
    at_rise = np.array([np.interp(rise, time, lane) for lane in lanes])
    if np.any(at_rise == 0) or np.any(np.abs(lanes[:, before] / at_rise[:, None] - 1.0) > band):
        raise ModeError("the lanes are not settled before MID rises")

    try:
        first = time < fall
        rise_s = settle.settle_time(time[first], lanes[:, first], rise)
        second = time >= rise
        fall_s = settle.settle_time(time[second], lanes[:, second], fall)
    except settle.SettleError as error:
        raise ModeError(str(error)) from error
    return ModeChange(1e6 * rise_s, 1e6 * fall_s, float(lanes.max()), float(lanes.min()))
