#!/usr/bin/env python3
"""Headroom bench: reference stack margins and one sink's gate current at the whole circuit's operating point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, margin, netlist  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
GATE_LANE = 3


def main():
    header, cells, folder = deck.signoff_inputs()
    stacks = gradient.core_stacks(cells)
    references = netlist.reference_stacks(stacks)
    lane = netlist.lane_stack(stacks, GATE_LANE)
    path = gradient.core_path(TOP)

    # probes by position in these lists, since extracted finger names mean nothing to the reader
    groups = {"cascode": [f for s in references for f in s.cascode.fingers],
              "main": [f for s in references for f in s.main.fingers]}
    body = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
            ".control", "op"]
    for role, fingers in groups.items():
        for k, finger in enumerate(fingers):
            for parameter in ("vds", "vdss"):
                body += [f"let value = {netlist.device_parameter(path, finger, parameter)}",
                         f"echo \"{role}{k}_{parameter} = $&value\""]
    for k, finger in enumerate(lane.main.fingers):
        body += [f"let value = {netlist.device_parameter(path, finger, 'ige')}", f"echo \"gate{k}_a = $&value\""]
    for name, node in (("ga_v", "xdut.ga"), ("gb_v", "xdut.gb"), ("vcas_v", "xdut.vcas_core")):
        body += [f"let value = v({node})", f"echo \"{name} = $&value\""]
    body.append(".endc")
    log = deck.run(folder, "headroom", deck.compose("Kurib headroom", header, cells, TOP, "\n".join(body)))

    for role, fingers in groups.items():
        values = {finger: (deck.figure(log, f"{role}{k}_vds"), deck.figure(log, f"{role}{k}_vdss"))
                  for k, finger in enumerate(fingers)}
        worst, _ = margin.worst_margin_mv(values)
        print(f"{'ref_cascode' if role == 'cascode' else 'main'}_margin_mv = {worst:.3f}")
    for name in ("ga_v", "gb_v", "vcas_v"):
        print(f"{name} = {deck.figure(log, name):.5f}")
    # ige is the PSP's whole gate terminal current, positive into the gate
    gate = sum(deck.figure(log, f"gate{k}_a") for k in range(len(lane.main.fingers)))
    print(f"lane{GATE_LANE}_gate_na = {1e9 * gate:.5f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "headroom.py")
