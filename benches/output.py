#!/usr/bin/env python3
"""Post script of the output bench: every lane's output resistance over 0.4 V to VDD - 0.1 V."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, outres  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    voltage, currents = outres.read_sweep(folder / "output.txt")
    if voltage[0] > 0.2 + 1e-9 or voltage[-1] < vdd - 1e-9:
        raise ValueError(f"the sweep runs from {voltage[0]} to {voltage[-1]} V, not 0.2 V to VDD ({vdd} V)")
    low, high = outres.fit_range(vdd)
    worst, lane, ohms = outres.output_resistance(voltage, currents, low, high)
    for k, value in enumerate(ohms):
        print(f"lane{k}_rout_mohm = {value / 1e6:.4f}")
    print(f"rout_mohm = {worst / 1e6:.4f}")
    print(f"rout_lane = {lane}")
    print(f"fit_low_v = {low:.3f}")
    print(f"fit_high_v = {high:.3f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "output.py")
