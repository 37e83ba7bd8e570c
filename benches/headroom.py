#!/usr/bin/env python3
"""Headroom bench: VDS less vdss of every device of the signal path at the whole circuit's operating point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, headroom, netlist, probe  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
GATE_LANE = 3


def main():
    args = gradient.stack_arguments(__doc__)
    header, cells, folder = deck.signoff_inputs()
    middle_on = deck.middle_on(header)
    circuits = {**netlist.read_file(cells), **netlist.read_file(TOP)}
    triodes = headroom.read_triode_keys(sorted((deck.ROOT / "cells").glob("*.spice")))
    devices = headroom.flatten(circuits, "kurib", "xdut")

    # the core's stacks by connectivity, for the reference and lane groups
    stacks = gradient.core_stacks(cells, args.stacks)
    core = gradient.core_path(TOP)
    middle = netlist.middle_stack(stacks)
    references = netlist.reference_stacks(stacks) + ([middle] if middle_on else [])

    # With MID low the middle generator carries no current, so its devices have no headroom to judge.
    idle = set()
    if not middle_on:
        ports = {name: circuit.ports for name, circuit in circuits.items()}
        top_circuit = netlist.read_subcircuits(probe.top_text(TOP))["kurib"]
        instances = probe.middle_generator(top_circuit, ports)
        instances += [i.name for i in circuits["kurib"].instances if i.model == "kurib_switch"]
        fingers = [f"{core}.{f}" for f in middle.main.fingers + middle.cascode.fingers]
        idle = headroom.middle_paths(devices, [f"xdut.{name}" for name in instances], fingers)
        print(f"MID low: {len(idle)} devices of the middle generator are off and left out")
    judged = [d for d in devices if headroom.role(d, triodes) is None and d.path not in idle]
    for device in devices:
        reason = headroom.role(device, triodes) or ("middle generator, off with MID low" if device.path in idle else None)
        if reason:
            print(f"left out: {device.path} ({reason})")
    lanes = [netlist.lane_stack(stacks, k) for k in range(8)]
    top = circuits["kurib"]
    core_instance = netlist.instance_of(top, gradient.CORE)
    pins = dict(zip(circuits[gradient.CORE].ports, core_instance.nodes))

    body = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
            ".control", "op"]
    for k, device in enumerate(judged):
        for parameter in ("vds", "vdss"):
            body += [f"let value = @n.{device.path}.n{device.model}[{parameter}]",
                     f"echo \"device{k}_{parameter} = $&value\""]
    gate_lane = netlist.lane_stack(stacks, GATE_LANE)
    for k, finger in enumerate(gate_lane.main.fingers):
        body += [f"let value = {netlist.device_parameter(core, finger, 'ige')}", f"echo \"gate{k}_a = $&value\""]
    for name in ("ga", "gb", "da", "db", "vcas"):
        body += [f"let value = v(xdut.{pins[name]})", f"echo \"{name}_node_v = $&value\""]
    body.append(".endc")
    log = deck.run(folder, "headroom", deck.compose("Kurib headroom", header, cells, TOP, "\n".join(body)))

    values = {d.path: (deck.figure(log, f"device{k}_vds"), deck.figure(log, f"device{k}_vdss"))
              for k, d in enumerate(judged)}
    # extracted fingers carry numbers for names, so the worst device is given with its nets too
    nets = {d.path: f"{d.path} ({d.cell}, drain {d.drain}, gate {d.gate}, source {d.source})" for d in judged}
    worst, name = headroom.worst_margin_mv(values)
    print(f"worst_margin_mv = {worst:.3f}")
    print(f"worst device: {nets[name]}")
    for cell in sorted({d.cell for d in judged}):
        group = {d.path: values[d.path] for d in judged if d.cell == cell}
        margin, name = headroom.worst_margin_mv(group)
        print(f"{cell}_margin_mv = {margin:.3f}")
        print(f"worst device of {cell}: {nets[name]}")

    # stack groups of the core
    def finger_values(stack_list, part):
        return {f"{core}.{f}": values[f"{core}.{f}"] for s in stack_list for f in getattr(s, part).fingers}
    for group, stack_list in (("reference", references), ("lane", lanes)):
        for part in ("main", "cascode"):
            margin, _ = headroom.worst_margin_mv(finger_values(stack_list, part))
            print(f"{group}_{part}_margin_mv = {margin:.3f}")

    def main_vds(stack):
        fingers = [values[f"{core}.{f}"][0] for f in stack.main.fingers]
        return sum(abs(v) for v in fingers) / len(fingers)
    difference, signed = headroom.vds_difference_mv([main_vds(s) for s in references], [main_vds(s) for s in lanes])
    print(f"reference_vds_diff_mv = {difference:.3f}")
    print(f"reference_vds_diff_signed_mv = {signed:.3f}")
    print(f"lane_main_vds_v = {sum(main_vds(s) for s in lanes) / len(lanes):.5f}")

    for name in ("ga", "gb", "vcas"):
        print(f"{name}_v = {deck.figure(log, f'{name}_node_v'):.5f}")
    for end in ("a", "b"):
        shift = deck.figure(log, f"d{end}_node_v") - deck.figure(log, f"g{end}_node_v")
        print(f"shift_{end}_mv = {1000 * shift:.3f}")
    # ige is the PSP's whole gate terminal current, positive into the gate
    gate = sum(deck.figure(log, f"gate{k}_a") for k in range(len(gate_lane.main.fingers)))
    print(f"lane{GATE_LANE}_gate_na = {1e9 * gate:.5f}")
    print(f"devices_judged = {len(judged)}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "headroom.py")
