"""Fits for the Verilog-A model's parameters, from block simulations, and its agreement figure."""
import numpy as np


class FitError(ValueError):
    pass


def _values(name, values, count=None, positive=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name}: expected a list of numbers")
    if count is not None and array.size != count:
        raise FitError(f"{name}: expected {count} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: a value is not finite")
    if positive and np.any(array <= 0):
        raise FitError(f"{name}: a value is zero or negative")
    return array


def _spread(name, values, points):
    if values.size < points or np.ptp(values) == 0:
        raise FitError(f"{name}: need {points} distinct points to fit")


def reference_law(currents, gates, current):
    """Reference gate against its current: gate = gate0 + slope ln(I/current) + curvature ln^2.

    Returns (gate0, slope, curvature) at the given current.
    """
    currents = _values("reference currents", currents, positive=True)
    gates = _values("reference gates", gates, count=currents.size)
    if not current > 0:
        raise FitError("the fit current must be positive")
    x = np.log(currents / current)
    _spread("reference currents", x, 3)
    curvature, slope, gate0 = np.polyfit(x, gates, 2)
    if slope <= 0:
        raise FitError(f"the reference gate falls as its current rises (slope {slope:.4g} V)")
    return float(gate0), float(slope), float(curvature)


def sink_law(gates, currents, gate):
    """Sink current against gate voltage: ln(I/current0) = gm_id u + curvature u^2, u = gate less the given gate.

    Returns (current0, gm_id, curvature) at the given gate voltage.
    """
    gates = _values("sink gates", gates)
    currents = _values("sink currents", currents, count=gates.size, positive=True)
    u = gates - gate
    _spread("sink gates", u, 3)
    curvature, gm_id, log_current = np.polyfit(u, np.log(currents), 2)
    if gm_id <= 0:
        raise FitError(f"the sink current falls as its gate rises (gm/ID {gm_id:.4g} 1/V)")
    return float(np.exp(log_current)), float(gm_id), float(curvature)


def log_slope(voltages, currents):
    """d ln(I) / dV from a straight-line fit, e.g. the IREF pin's gm/ID."""
    voltages = _values("voltages", voltages)
    currents = _values("currents", currents, count=voltages.size, positive=True)
    _spread("voltages", voltages, 2)
    slope, _ = np.polyfit(voltages, np.log(currents), 1)
    return float(slope)


def string_resistance(difference, current_a, current_b):
    """String resistance from its end currents with VA - VB = difference.

    current_a and current_b flow out of the two end sources into the string. The sinks' gate
    current splits evenly between them and drops out of the difference.
    """
    if difference == 0:
        raise FitError("the string ends must differ to read its resistance")
    through = 0.5 * (current_a - current_b)
    if through == 0 or np.sign(through) != np.sign(difference):
        raise FitError("the string current does not follow the voltage across it")
    return float(difference / through)


def gate_current(current_a, current_b, lanes=8):
    """Gate current of one sink, from the end currents with both string ends at one voltage."""
    if lanes <= 0:
        raise FitError("the lane count must be positive")
    return float((current_a + current_b) / lanes)


def green(a, b):
    """Resistance between string positions a and b, per ohm of string, with both ends held."""
    return min(a, b) * (1.0 - max(a, b))


def sag_factors(fractions):
    """Each tap's sag per volt of (gate current times string resistance), one sink at each tap."""
    fractions = _values("fractions", fractions)
    if np.any(fractions <= 0) or np.any(fractions >= 1):
        raise FitError("a tap fraction lies outside the string")
    return np.array([sum(green(f, g) for g in fractions) for f in fractions])


def relative_sensitivity(step, low, high, middle):
    """(high - low) / (2 step middle): a fractional change per unit, from a centred difference."""
    if step <= 0 or middle == 0:
        raise FitError("the step must be positive and the middle value non-zero")
    return float((high - low) / (2.0 * step * middle))


def worst_difference(model, transistor):
    """Largest |model - transistor| over the lanes, and its lane."""
    model = _values("model lane currents", model)
    transistor = _values("transistor lane currents", transistor, count=model.size)
    difference = np.abs(model - transistor)
    lane = int(np.argmax(difference))
    return float(difference[lane]), lane


def tagged_rows(log, tag, columns):
    """Rows of numbers that a deck printed as 'tag v1 v2 ...', each with the given number of columns."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise FitError(f"'{line.strip()}' has {len(words) - 1} values, not {columns}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError as error:
            raise FitError(f"'{line.strip()}' holds a value that is not a number") from error
    if not rows:
        raise FitError(f"no '{tag}' rows in the log")
    return np.array(rows)


def model_card(name, parameters):
    """A .model line for the kurib module, one parameter a continuation line."""
    lines = [f".model {name} kurib"]
    for key, value in parameters.items():
        if not np.isfinite(value):
            raise FitError(f"parameter {key} is not finite")
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines)
