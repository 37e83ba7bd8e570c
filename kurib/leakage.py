"""Current into a core pin from the rest of the top level, sensed in every wire that reaches it."""

from kurib import netlist, probe


def sense_pin(text, ports, pin, top="kurib"):
    """The top-level text with a 0 V source in series with every wire that reaches a core pin.

    Each wire's end on the pin's net moves to a new node sense_N, and vsense_N runs from sense_N (+)
    to the pin's net (-), so i(vsense_N) is the current that the wire carries into the core's pin.
    Returns the new text and the sense sources with the wires they sit in.
    """
    circuit = netlist.read_subcircuits(text).get(top)
    if circuit is None:
        raise netlist.NetlistError(f"no .subckt {top}")
    if probe.CORE not in ports:
        raise netlist.NetlistError(f"the cell netlist holds no {probe.CORE}")
    core = netlist.instance_of(circuit, probe.CORE)
    pins = dict(zip(ports[probe.CORE], core.nodes))
    if pin not in pins:
        raise netlist.NetlistError(f"{probe.CORE} has no pin {pin.upper()}")
    net = pins[pin]
    wires = [i for i in circuit.instances if i.model in probe.WIRES and net in i.nodes]
    if not wires:
        raise netlist.NetlistError(f"no wire reaches the core's {pin.upper()} ({net})")
    others = [i for i in circuit.instances if net in i.nodes and i is not core and i not in wires
              and i.model not in ("cparasitic",)]
    if others:
        raise netlist.NetlistError(f"{', '.join(i.name for i in others)} sit on {net} without a wire")

    lines = text.splitlines()
    sources = []
    for number, wire in enumerate(wires):
        probe.move_wire_end(lines, wire, net, f"sense_{number}")
        sources.append((f"vsense_{number}", wire.name))
    probe.insert_before_end(lines, top, [f"vsense_{k} sense_{k} {net} 0" for k in range(len(wires))])
    return "\n".join(lines) + "\n", sources


def total_na(currents):
    """Sum of the magnitudes of the wires' currents (A), in nA: no credit for one source cancelling another."""
    if not currents:
        raise ValueError("no currents")
    for value in currents.values():
        if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise ValueError(f"current {value!r} is not a finite number")
    return 1e9 * sum(abs(v) for v in currents.values())
