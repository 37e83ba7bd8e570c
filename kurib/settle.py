"""Settling time of the lane currents after EN rises."""
import numpy as np


class SettleError(ValueError):
    pass


def settle_time(time, currents, start, band=0.01, final_window=0.05, margin=0.2):
    """Time from start until every lane stays within band of its final value.

    The final value of a lane is its mean over the last final_window of the record. The record must
    be long enough to show the lanes settled: the last excursion has to end more than margin of the
    record's length before its end, or the result is refused.
    """
    time = np.asarray(time, dtype=float)
    lanes = np.atleast_2d(np.asarray(currents, dtype=float))
    if time.ndim != 1 or time.size < 10:
        raise SettleError("too few time points")
    if lanes.shape[1] != time.size:
        raise SettleError(f"lane records of length {lanes.shape[1]} against {time.size} time points")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not rise")
    if not np.all(np.isfinite(lanes)):
        raise SettleError("a lane value is not finite")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"start {start} lies outside the record")
    length = time[-1] - start
    tail = time >= time[-1] - final_window * length
    settled_at = start
    for lane in lanes:
        final = lane[tail].mean()
        if final == 0:
            raise SettleError("a lane's final value is zero")
        outside = np.abs(lane / final - 1.0) > band
        outside &= time >= start
        if outside.any():
            last = np.flatnonzero(outside)[-1]
            if last + 1 >= time.size:
                raise SettleError("a lane is outside its band at the end of the record")
            settled_at = max(settled_at, time[last + 1])
    if settled_at > time[-1] - margin * length:
        raise SettleError(f"settled at {settled_at:.3g} s, too near the end of the record to be sure")
    return settled_at - start


def crossing(time, signal, level, rising=True, after=None):
    """First time after `after` that the signal passes level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SettleError("time and signal must be records of the same length")
    past = signal >= level if rising else signal <= level
    start = 0 if after is None else int(np.searchsorted(time, after, side="right"))
    if start >= time.size:
        raise SettleError("nothing is recorded after the given time")
    if past[start]:
        raise SettleError(f"the signal starts {'above' if rising else 'below'} the level")
    hits = np.flatnonzero(past[start:]) + start
    if hits.size == 0:
        raise SettleError("the signal never reaches the level")
    k = hits[0]
    fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])
