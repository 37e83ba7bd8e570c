"""Loop gain from Middlebrook's double injection, and its crossover and phase margin."""
import numpy as np


class LoopError(ValueError):
    pass


def double_injection(voltage_driver, voltage_load, current_load):
    """Loop gain T from the two injections at one break point.

    voltage_driver and voltage_load are the complex node voltages on the driver and load side with a
    1 V series injection; current_load is the complex current into the load side with a 1 A shunt
    injection at the driver side (the rest flows into the driver).
    """
    vd = np.asarray(voltage_driver, dtype=complex)
    vl = np.asarray(voltage_load, dtype=complex)
    il = np.asarray(current_load, dtype=complex)
    if not (vd.shape == vl.shape == il.shape) or vd.ndim != 1:
        raise LoopError("injection records differ in length")
    if np.any(vl == 0) or np.any(il == 0):
        raise LoopError("an injection record has a zero where it divides")
    tv = -vd / vl
    ti = (1.0 - il) / il
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain T (positive at DC)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise LoopError("frequency and gain records do not fit")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("the loop gain is below 1 at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise LoopError("the loop gain never falls below 1")
    k = below[0]
    lm = np.log(magnitude[k - 1:k + 1])
    lf = np.log(frequency[k - 1:k + 1])
    crossover = float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    phase = np.unwrap(np.angle(gain))
    phase_at = float(np.interp(np.log(crossover), np.log(frequency), phase))
    return crossover, 180.0 + np.degrees(phase_at)
