#!/usr/bin/env python3
"""VM leakage bench: the current that every wire at the core's VM carries into the string, MID as the run sets it."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, leakage, netlist, probe  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"


def main():
    header, cells, folder = deck.signoff_inputs()
    if deck.middle_on(header):
        raise deck.DeckError("the VM leakage is measured with MID low; this run holds MID high")
    ports = {name: circuit.ports for name, circuit in netlist.read_file(cells).items()}
    text, sources = leakage.sense_pin(probe.top_text(TOP), ports, "vm")
    top = folder / "kurib_sensed.spice"
    top.write_text(text)

    body = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
            ".control", "op"]
    for source, _ in sources:
        body += [f"let value = i(v.xdut.{source})", f"echo \"{source}_a = $&value\""]
    body += ["let value = v(xdut.vm)", "echo \"vm_node_v = $&value\"", ".endc"]
    log = deck.run(folder, "leakage", deck.compose("Kurib VM leakage", header, cells, top, "\n".join(body)))

    currents = {}
    for source, wire in sources:
        currents[wire] = deck.figure(log, f"{source}_a")
        print(f"{wire.removeprefix('xwire_')}_na = {1e9 * currents[wire]:.5f}")
    print(f"vm_v = {deck.figure(log, 'vm_node_v'):.5f}")
    print(f"vm_leak_na = {leakage.total_na(currents):.5f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "leakage.py")
