"""Loop probes in the buffers' unity-gain wiring of the top level."""
import re

from kurib import netlist

# a plain R card, or the kit's wire resistor
WIRES = ("", "rparasitic")


def insert_probes(text, top="kurib", buffer="kurib_buffer"):
    """The top-level text with a series voltage and a shunt current injection in each buffer loop.

    Each buffer's OUT reaches its INN through one wire resistor. That resistor's INN end is moved to a
    new node probe_N, a voltage source from INN (+) to probe_N (-) closes the loop again, and a current
    source feeds probe_N; both start at zero AC. Returns the new text and, per buffer, its
    (instance, INN node, probe node, voltage source, current source).
    """
    circuit = netlist.read_subcircuits(text).get(top)
    if circuit is None:
        raise netlist.NetlistError(f"no .subckt {top}")
    buffers = [i for i in circuit.instances if i.model == buffer]
    if not buffers:
        raise netlist.NetlistError(f"{top} holds no {buffer}")
    lines = text.splitlines()
    probes = []
    added = []
    for number, instance in enumerate(buffers):
        if len(instance.nodes) != 7:
            raise netlist.NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, not 7")
        inn, out = instance.nodes[5], instance.nodes[6]
        wires = [i for i in circuit.instances if i.model in WIRES and set(i.nodes) == {inn, out}]
        if len(wires) != 1:
            raise netlist.NetlistError(f"{len(wires)} resistors join {out} to {inn}, not one")
        wire = wires[0]
        pattern = re.compile(rf"^{re.escape(wire.name)}\s", re.I)
        hits = [k for k, line in enumerate(lines) if pattern.match(line.strip())]
        if len(hits) != 1:
            raise netlist.NetlistError(f"{wire.name} is not on exactly one line")
        probe = f"probe_{number}"
        words = lines[hits[0]].split()
        words = [probe if word.lower() == inn else word for word in words]
        lines[hits[0]] = " ".join(words)
        voltage, current = f"vinject_{number}", f"iinject_{number}"
        added += [f"{voltage} {inn} {probe} dc 0 ac 0", f"{current} 0 {probe} dc 0 ac 0"]
        probes.append((instance.name, inn, probe, voltage, current))
    ends = [k for k, line in enumerate(lines) if re.match(rf"^\.ends\b(\s+{top}\b)?", line.strip(), re.I)]
    starts = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{top}\b", line.strip(), re.I)]
    end = next(k for k in ends if k > starts[0])
    lines[end:end] = added
    return "\n".join(lines) + "\n", probes
