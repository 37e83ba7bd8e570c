#!/usr/bin/env python3
"""Writes the sweep cases (output_sweep*.txt, noise_*.txt) beside this script, in ngspice's wrdata layout."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def table(path, names, columns):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + " ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def output_sweep():
    """Eight sinks of 100 uA at 0.6 V: 1 MOhm each but lane 5 at 0.8 MOhm, with a knee below 0.4 V."""
    voltage = np.round(np.arange(0.2, 1.2001, 0.1), 10)
    knee = np.where(voltage < 0.35, 10e-6 * (0.4 - voltage) / 0.2, 0.0)
    ohms = np.full(8, 1e6)
    ohms[5] = 0.8e6
    # ngspice's sign: a sink draws current out of its sense source, so the source current is negative
    lanes = [-(100e-6 + (voltage - 0.6) / r - knee) for r in ohms]
    names = ["v-sweep"] + [f"i(vlane{k})" for k in range(8)]
    table(HERE / "output_sweep.txt", names, [voltage] + lanes)
    table(HERE / "output_sweep_seven_lanes.txt", names[:-1], [voltage] + lanes[:-1])


def output_sweep_fine():
    """0.2 V to 1.2 V in 5 mV steps: 2 MOhm sinks but lane 3 at 1.5 MOhm, 20%/V lower below 0.45 V."""
    voltage = np.round(np.arange(0.2, 1.2001, 0.005), 10)
    ohms = np.full(8, 2e6)
    ohms[3] = 1.5e6
    lanes = [-(100e-6 * (1 - 0.2 * np.clip(0.45 - voltage, 0, None)) + (voltage - 0.6) / r) for r in ohms]
    table(HERE / "output_sweep_fine.txt", ["v-sweep"] + [f"i(vlane{k})" for k in range(8)], [voltage] + lanes)


def noise():
    """A 1/sqrt(f) density of 10 pA/rtHz at 1 MHz, 20 points a decade from 1 kHz to 100 MHz."""
    frequency = np.logspace(3, 8, 101)
    table(HERE / "noise_power_law.txt", ["frequency", "onoise_spectrum"], [frequency, 1e-11 * np.sqrt(1e6 / frequency)])
    text = (HERE / "noise_power_law.txt").read_text().splitlines()
    text[40] = text[40].split()[0] + " nan"
    (HERE / "noise_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    output_sweep()
    output_sweep_fine()
    noise()
