#!/usr/bin/env python3
"""Post script of the pins bench: EN input thresholds, output compliance window and output resistance."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, lanes, transfer, waves  # noqa: E402

LANES = [f"i(vlane{k})" for k in range(8)]
OUTPUT_V = 0.6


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

    output = waves.read_wrdata(folder / "pins_output.txt", expect=["v-sweep", "v(en)", *LANES])
    volts = output["v-sweep"]
    if not (np.isclose(volts.min(), 0.2) and np.isclose(volts.max(), vdd)):
        raise ValueError(f"the output sweep runs from {volts.min()} to {volts.max()} V, not 0.2 V to VDD")
    # A point solved by ngspice's transient fallback can leave EN off its DC value.
    if np.max(np.abs(output["v(en)"] - vdd)) > 1e-3:
        raise ValueError("EN leaves VDD during the output sweep")
    currents = -np.column_stack([output[name] for name in LANES])
    floor, lane = lanes.compliance_floor(volts, currents, reference=OUTPUT_V)
    print(f"compliance_floor_v = {floor:.4f}")
    print(f"compliance_floor_lane = {lane}")

    ceiling, lane = lanes.compliance_ceiling(volts, currents, reference=OUTPUT_V)
    print(f"compliance_ceiling_v = {ceiling:.4f}")
    if lane is not None:
        print(f"compliance_ceiling_lane = {lane}")

    base = np.array([np.interp(OUTPUT_V, volts, currents[:, k]) for k in range(8)])
    rise, lane = lanes.worst_change_pct(base, currents[volts >= OUTPUT_V])
    print(f"change_to_vdd_pct = {rise:.4f}")
    print(f"change_to_vdd_lane = {lane}")

    ohms, lane = lanes.output_resistance(volts, currents, at=OUTPUT_V, span=0.05)
    print(f"rout_mohm = {ohms / 1e6:.4f}")
    print(f"rout_lane = {lane}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "pins.py")
