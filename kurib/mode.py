"""The mode pin MID: the lanes' settling when MID changes."""
from dataclasses import dataclass

import numpy as np

from kurib import settle


class ModeError(ValueError):
    pass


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
    try:
        rise = settle.crossing(time, mid, vdd / 2)
        fall = settle.crossing(time, mid, vdd / 2, rising=False, after=rise)
    except settle.SettleError as error:
        raise ModeError(f"MID: {error}") from error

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
