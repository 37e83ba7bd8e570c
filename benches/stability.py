#!/usr/bin/env python3
"""Stability bench: each buffer's loop gain in the whole circuit by double injection at its INN."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, loop, probe  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
SWEEP = "ac dec 40 10 1g"


def main():
    header, cells, folder = deck.signoff_inputs()
    text, probes = probe.insert_probes(TOP.read_text())
    top = folder / "kurib_probed.spice"
    top.write_text(text)

    body = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
            ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for instance, inn, node, voltage, current in probes:
        source_v, source_i = f"@v.xdut.{voltage}[acmag]", f"@i.xdut.{current}[acmag]"
        body += [f"alter {source_v} = 1", SWEEP,
                 f"wrdata {instance}_voltage.txt real(v(xdut.{node})) imag(v(xdut.{node})) real(v(xdut.{inn})) imag(v(xdut.{inn}))",
                 f"alter {source_v} = 0", f"alter {source_i} = 1", SWEEP,
                 f"wrdata {instance}_current.txt real(i(v.xdut.{voltage})) imag(i(v.xdut.{voltage}))",
                 f"alter {source_i} = 0"]
    body.append(".endc")
    deck.run(folder, "stability", deck.compose("Kurib stability", header, cells, top, "\n".join(body)))

    margins, gain_margins, crossovers = [], [], []
    for instance, inn, node, voltage, current in probes:
        frequency, gain = loop.read_injection(folder, instance, inn, node, voltage)
        crossover, phase_margin = loop.margin(frequency, gain)
        gain_margin, phase_crossover = loop.gain_margin(frequency, gain)
        name = instance.removeprefix("x")
        print(f"{name}_dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
        print(f"{name}_unity_mhz = {crossover / 1e6:.4f}")
        print(f"{name}_phase_margin_deg = {phase_margin:.3f}")
        print(f"{name}_gain_margin_db = {gain_margin:.3f}")
        print(f"{name}_phase_crossover_mhz = {phase_crossover / 1e6:.4f}")
        margins.append(phase_margin)
        gain_margins.append(gain_margin)
        crossovers.append(crossover)
    print(f"phase_margin_deg = {min(margins):.3f}")
    print(f"unity_mhz = {min(crossovers) / 1e6:.4f}")
    print(f"gain_margin_db = {min(gain_margins):.3f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "stability.py")
