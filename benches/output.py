#!/usr/bin/env python3
"""Post script of the output bench: compliance window and output resistance about 0.6 V."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, lanes, outres  # noqa: E402

OUTPUT_V = 0.6
SPAN_V = 0.05


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    voltage, currents = outres.read_sweep(folder / "output.txt")
    if voltage[0] > 0.2 + 1e-9 or voltage[-1] < vdd - 1e-9:
        raise ValueError(f"the sweep runs from {voltage[0]} to {voltage[-1]} V, not 0.2 V to VDD ({vdd} V)")

    floor, lane = lanes.compliance_floor(voltage, currents, reference=OUTPUT_V)
    print(f"compliance_floor_v = {floor:.4f}")
    print(f"compliance_floor_lane = {lane}")
    budget = outres.floor_budget_v(os.environ.get("SIGNOFF_TEMP"))
    print(f"floor_budget_v = {budget:.2f}")
    print(f"floor_margin_mv = {1000 * (budget - floor):.1f}")

    ceiling, lane = lanes.compliance_ceiling(voltage, currents, reference=OUTPUT_V)
    print(f"compliance_ceiling_v = {ceiling:.4f}")
    if lane is not None:
        print(f"compliance_ceiling_lane = {lane}")

    base = np.array([np.interp(OUTPUT_V, voltage, currents[:, k]) for k in range(currents.shape[1])])
    rise, lane = lanes.worst_change_pct(base, currents[voltage >= OUTPUT_V])
    print(f"change_to_vdd_pct = {rise:.4f}")
    print(f"change_to_vdd_lane = {lane}")

    ohms, lane = lanes.output_resistance(voltage, currents, at=OUTPUT_V, span=SPAN_V)
    print(f"rout_mohm = {ohms / 1e6:.4f}")
    print(f"rout_lane = {lane}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "output.py")
