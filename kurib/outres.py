"""Lane sink currents from a sweep of their output voltage."""
from pathlib import Path

import numpy as np

from kurib import waves

LANES = [f"i(vlane{k})" for k in range(8)]


def read_sweep(path, sweep="v-sweep"):
    """Output voltage and lane sink currents (A, positive into the pins, one column a lane) of a wrdata file.

    The file holds the sweep and each lane's sense source current in ngspice's sign, which is
    negative for a current that the sink draws from the source.
    """
    data = waves.read_wrdata(Path(path), expect=[sweep, *LANES])
    return data[sweep], -np.column_stack([data[name] for name in LANES])


# The floor keeps 50 mV below the specification's 0.4 V compliance point where that point is held
# (ss, 1.08 V, -40 C), and stays at most 0.45 V at every other corner and crossing.
COLD_C = -40.0
COLD_FLOOR_V = 0.35
FLOOR_V = 0.45


def floor_budget_v(temp_c):
    """Highest allowed compliance floor at a run's temperature in C."""
    try:
        temp = float(temp_c)
    except (TypeError, ValueError):
        raise ValueError(f"temperature {temp_c!r} is not a number") from None
    if not np.isfinite(temp):
        raise ValueError(f"temperature {temp_c!r} is not finite")
    return COLD_FLOOR_V if temp <= COLD_C else FLOOR_V
