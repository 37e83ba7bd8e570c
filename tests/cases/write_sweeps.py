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


def noise():
    """A 1/sqrt(f) density of 10 pA/rtHz at 1 MHz, 20 points a decade from 1 kHz to 100 MHz."""
    frequency = np.logspace(3, 8, 101)
    table(HERE / "noise_power_law.txt", ["frequency", "onoise_spectrum"], [frequency, 1e-11 * np.sqrt(1e6 / frequency)])
    text = (HERE / "noise_power_law.txt").read_text().splitlines()
    text[40] = text[40].split()[0] + " nan"
    (HERE / "noise_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    output_sweep()
    noise()
