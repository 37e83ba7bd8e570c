"""Saturation margins of stack fingers from the PSP operating point."""
import math


class MarginError(ValueError):
    pass


def worst_margin_mv(fingers):
    """Smallest VDS - vdss over the fingers, in mV, and the finger that has it.

    fingers maps a finger name to its (vds, vdss) in volts.
    """
    if not fingers:
        raise MarginError("no fingers to judge")
    margins = {}
    for name, pair in fingers.items():
        if len(pair) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in pair):
            raise MarginError(f"{name}: vds and vdss must be two finite numbers, got {pair!r}")
        vds, vdss = pair
        if vds < 0 or vdss <= 0:
            raise MarginError(f"{name}: vds {vds} V and vdss {vdss} V are not an operating point")
        margins[name] = 1000.0 * (vds - vdss)
    worst = min(margins, key=margins.get)
    return margins[worst], worst
