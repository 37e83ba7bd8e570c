"""Loop gain from Middlebrook's double injection, and its crossover and phase margin."""
from pathlib import Path

import numpy as np

from kurib import waves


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


def read_injection(folder, instance, inn, node, voltage):
    """Frequency and loop gain T of one buffer from the two records that the stability bench writes.

    INSTANCE_voltage.txt holds the probe node's and INN's voltages with the series injection, and
    INSTANCE_current.txt the current of the series source VOLTAGE with the shunt injection (names
    as kurib.probe.insert_probes gives them, under xdut).
    """
    folder = Path(folder)
    driver_name, load_name = f"v(xdut.{node})", f"v(xdut.{inn})"
    current_name = f"i(v.xdut.{voltage})"
    v = waves.read_wrdata(folder / f"{instance}_voltage.txt",
                          expect=["frequency", f"real({driver_name})", f"imag({driver_name})",
                                  f"real({load_name})", f"imag({load_name})"])
    i = waves.read_wrdata(folder / f"{instance}_current.txt",
                          expect=["frequency", f"real({current_name})", f"imag({current_name})"])
    frequency = v["frequency"]
    if not np.array_equal(frequency, i["frequency"]):
        raise LoopError(f"{instance}: the two injections were swept at different points")
    driver = v[f"real({driver_name})"] + 1j * v[f"imag({driver_name})"]
    load = v[f"real({load_name})"] + 1j * v[f"imag({load_name})"]
    # i(vinject) runs from INN through the source to the probe node, against the current into the load
    into_load = -(i[f"real({current_name})"] + 1j * i[f"imag({current_name})"])
    return frequency, double_injection(driver, load, into_load)


def _records(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise LoopError("frequency and gain records do not fit")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not rise")
    return frequency, gain


def margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain T (positive at DC)."""
    frequency, gain = _records(frequency, gain)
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


def gain_margin(frequency, gain):
    """Gain margin in dB of a loop gain T, and the frequency where it is taken.

    Every point where the unwrapped phase passes -180 degrees (or -540, ...) counts, and the one
    with the largest |T| sets the margin. A loop whose phase never gets there within the sweep has
    no measured margin, which is refused rather than read as infinite.
    """
    frequency, gain = _records(frequency, gain)
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain has a zero or a value that is not finite")
    if np.real(gain[0]) <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # phase measured from the nearest -180 + k 360 below it
    turns = np.floor((phase + 180.0) / 360.0)
    crossings = np.flatnonzero(np.diff(turns) != 0)
    if crossings.size == 0:
        raise LoopError("the phase never reaches -180 degrees within the sweep")
    worst_db, worst_frequency = None, None
    log_f = np.log(frequency)
    log_m = np.log(np.abs(gain))
    for k in crossings:
        level = -180.0 + 360.0 * max(turns[k], turns[k + 1])
        fraction = (level - phase[k]) / (phase[k + 1] - phase[k])
        at = np.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        magnitude = np.exp(log_m[k] + fraction * (log_m[k + 1] - log_m[k]))
        margin_db = -20.0 * np.log10(magnitude)
        if worst_db is None or margin_db < worst_db:
            worst_db, worst_frequency = float(margin_db), float(at)
    return worst_db, worst_frequency
