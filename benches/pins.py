#!/usr/bin/env python3
"""Post script of the pins bench: EN input thresholds."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, transfer, waves  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    enable = waves.read_wrdata(folder / "pins_enable.txt", expect=["time", "v(en)", "v(xdut.enb)"])
    if not (np.isclose(enable["v(en)"][0], 0, atol=1e-3) and np.isclose(enable["v(en)"][-1], vdd, atol=1e-3)):
        raise ValueError(f"the EN ramp runs from {enable['v(en)'][0]} to {enable['v(en)'][-1]} V, not 0 V to VDD")
    low, switch, high = transfer.input_thresholds(enable["v(en)"], enable["v(xdut.enb)"])
    print(f"en_low_v = {low:.4f}")
    print(f"en_switch_v = {switch:.4f}")
    print(f"en_high_v = {high:.4f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "pins.py")
