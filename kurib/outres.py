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
