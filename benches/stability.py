#!/usr/bin/env python3
"""Stability bench: loop gain of each buffer and each reference loop in the whole circuit by double injection."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, loop, netlist, probe  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
SWEEP = "ac dec 40 10 1g"


def stability_deck(header, cells, top, middle_on):
    """The bench's deck text and its probes, with the probed top level written beside it as top.

    With MID low the middle generator is off, so its buffer and shift loops are left out.
    """
    ports = {name: circuit.ports for name, circuit in netlist.read_file(cells).items()}
    text = probe.top_text(TOP)
    middle = probe.middle_generator(netlist.read_subcircuits(text)["kurib"], ports)
    text, probes = probe.insert_probes(text, ports, leave_out=() if middle_on else middle)
    Path(top).write_text(text)

    # The host's supply carries AC for the ripple bench; it is zeroed so that each record holds
    # only its own injection.
    body = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
            ".control", "set wr_singlescale", "set wr_vecnames", "alter @vsupply[acmag] = 0", "op"]
    for instance, load, node, voltage, current in probes:
        source_v, source_i = f"@v.xdut.{voltage}[acmag]", f"@i.xdut.{current}[acmag]"
        body += [f"alter {source_v} = 1", SWEEP,
                 f"wrdata {instance}_voltage.txt real(v(xdut.{node})) imag(v(xdut.{node})) real(v(xdut.{load})) imag(v(xdut.{load}))",
                 f"alter {source_v} = 0", f"alter {source_i} = 1", SWEEP,
                 f"wrdata {instance}_current.txt real(i(v.xdut.{voltage})) imag(i(v.xdut.{voltage}))",
                 f"alter {source_i} = 0"]
    body.append(".endc")
    return deck.compose("Kurib stability", header, cells, top, "\n".join(body)), probes


def main():
    header, cells, folder = deck.signoff_inputs()
    middle_on = deck.middle_on(header)
    if not middle_on:
        print("MID low: the middle generator is off, and its buffer and shift loops are not probed")
    text, probes = stability_deck(header, cells, folder / "kurib_probed.spice", middle_on)
    deck.run(folder, "stability", text)

    margins = {"buffer": [], "reference": []}
    gain_margins = {"buffer": [], "reference": []}
    crossovers = []
    for instance, load, node, voltage, current in probes:
        kind = "buffer" if instance.startswith("xbuffer") else "reference"
        frequency, gain = loop.read_injection(folder, instance, load, node, voltage)
        crossover, phase_margin = loop.margin(frequency, gain)
        gain_margin, phase_crossover = loop.gain_margin(frequency, gain)
        name = instance.removeprefix("x")
        print(f"{name}_dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
        print(f"{name}_unity_mhz = {crossover / 1e6:.4f}")
        print(f"{name}_phase_margin_deg = {phase_margin:.3f}")
        print(f"{name}_gain_margin_db = {gain_margin:.3f}")
        print(f"{name}_phase_crossover_mhz = {phase_crossover / 1e6:.4f}")
        margins[kind].append(phase_margin)
        gain_margins[kind].append(gain_margin)
        if kind == "buffer":
            crossovers.append(crossover)
    expected = 3 if middle_on else 2
    if len(margins["buffer"]) != expected or len(margins["reference"]) != expected:
        raise deck.DeckError(f"probed {len(margins['buffer'])} buffer and {len(margins['reference'])} reference loops, "
                             f"not {expected} of each")
    print(f"phase_margin_deg = {min(margins['buffer']):.3f}")
    print(f"unity_mhz = {min(crossovers) / 1e6:.4f}")
    print(f"gain_margin_db = {min(gain_margins['buffer']):.3f}")
    print(f"reference_phase_margin_deg = {min(margins['reference']):.3f}")
    print(f"reference_gain_margin_db = {min(gain_margins['reference']):.3f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "stability.py")
