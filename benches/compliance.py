#!/usr/bin/env python3
"""Post script of the compliance bench: worst lane change from its 0.6 V current down to 0.4 V."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, lanes, waves  # noqa: E402

LANES = [f"i(vlane{k})" for k in range(8)]


def main():
    data = waves.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "compliance.txt", expect=["v-sweep", *LANES])
    sweep = data["v-sweep"]
    if not (np.isclose(sweep.min(), 0.4) and np.isclose(sweep.max(), 0.6)):
        raise ValueError(f"the sweep runs from {sweep.min()} to {sweep.max()} V, not 0.4 to 0.6 V")
    currents = -np.column_stack([data[name] for name in LANES])
    reference = currents[int(np.argmax(sweep))]
    worst, lane = lanes.worst_change_pct(reference, currents)
    print(f"worst_drop_pct = {worst:.4f}")
    print(f"worst_lane = {lane}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "compliance.py")
