"""Threshold profiles along the row (bow, linear gradient, cascodes alone) and the shift of every finger."""
import os

import numpy as np

from kurib import netlist

ROW_UM = netlist.ROW_UM
MIDDLE_UM = netlist.MIDDLE_UM


class ProfileError(ValueError):
    pass


def corner_mv(name):
    """A corner parameter in mV from its SIGNOFF_ variable, e.g. corner_mv('bow_mv')."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if text is None:
        raise ProfileError(f"{variable} is not set")
    try:
        return float(text)
    except ValueError:
        raise ProfileError(f"{variable} = {text!r} is not a number") from None


def bow_v(x_um, bow_mv, gradient_mv):
    """delvto in volts at x: bow (1 - ((x - 450) / 450)^2) + g (x / 900 - 1/2)."""
    if not 0.0 <= x_um <= ROW_UM:
        raise ProfileError(f"x = {x_um:g} um lies outside the row")
    curve = 1.0 - ((x_um - MIDDLE_UM) / MIDDLE_UM) ** 2
    return (bow_mv * curve + gradient_mv * (x_um / ROW_UM - 0.5)) / 1000.0


def bow_shifts(stacks, bow_mv, gradient_mv):
    """The bowed profile with its linear part on every main and cascode finger."""
    return netlist.finger_shifts(stacks, lambda x: bow_v(x, bow_mv, gradient_mv))


def cascode_shifts(stacks, gradient_mv):
    """The linear gradient on the cascode fingers alone, the main devices left as they are."""
    return netlist.finger_shifts(stacks, lambda x: bow_v(x, 0.0, gradient_mv), roles=("cascode",))


def deviation_change_pct(base, shifted):
    """Largest change of one lane's deviation from the lane mean between two runs, in percent, and its lane.

    Each deviation is 100 (I / mean - 1) within its own run, so a shift that moves every lane alike
    changes nothing here.
    """
    runs = []
    for name, currents in (("base", base), ("shifted", shifted)):
        values = np.asarray(currents, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ProfileError(f"the {name} run holds {values.size} lane currents, not a row of lanes")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ProfileError(f"a lane current of the {name} run is not a positive number")
        runs.append(100.0 * (values / values.mean() - 1.0))
    if runs[0].shape != runs[1].shape:
        raise ProfileError(f"{runs[0].size} lanes in the base run and {runs[1].size} in the shifted one")
    change = np.abs(runs[1] - runs[0])
    lane = int(np.argmax(change))
    return float(change[lane]), lane
