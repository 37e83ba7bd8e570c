"""Loop probes in the top level: each buffer's unity-gain wiring and each reference's gate wire."""
import re
from pathlib import Path

from kurib import netlist

# a plain R card, or the kit's wire resistor
WIRES = ("", "rparasitic")
CORE = "kurib_core"
SHIFT = "kurib_shift"


def buffer_loops(circuit, buffer="kurib_buffer"):
    """(instance, load node, wire) of every buffer: the one wire that reaches its INN."""
    buffers = [i for i in circuit.instances if i.model == buffer]
    if not buffers:
        raise netlist.NetlistError(f"{circuit.name} holds no {buffer}")
    loops = []
    for instance in buffers:
        if len(instance.nodes) != 7:
            raise netlist.NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, not 7")
        inn = instance.nodes[5]
        wires = [i for i in circuit.instances if i.model in WIRES and inn in i.nodes]
        if len(wires) != 1:
            raise netlist.NetlistError(f"{len(wires)} resistors reach {instance.name}'s INN ({inn}), not one")
        loops.append((instance.name, inn, wires[0]))
    return loops


def _core_pins(circuit, ports):
    for cell in (CORE, SHIFT):
        if cell not in ports:
            raise netlist.NetlistError(f"the cell netlist holds no {cell}")
    core = netlist.instance_of(circuit, CORE)
    return dict(zip(ports[CORE], core.nodes))


def reference_loops(circuit, ports):
    """(instance, load node, wire) of every level shift: the one wire from its GA to a gate pin of the core.

    ports maps a cell name to its port list, from the cell netlist that is simulated. The gate pins
    are GA, GB and, where the core has reference M, GM.
    """
    pins = _core_pins(circuit, ports)
    gates = {pins.get(name) for name in ("ga", "gb", "gm")} - {None}
    shifts = [i for i in circuit.instances if i.model == SHIFT]
    if len(shifts) != len(gates):
        raise netlist.NetlistError(f"{circuit.name} holds {len(shifts)} instances of {SHIFT} for "
                                   f"{len(gates)} reference gates")
    loops = []
    for instance in shifts:
        if len(instance.nodes) != len(ports[SHIFT]):
            raise netlist.NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, not {len(ports[SHIFT])}")
        output = dict(zip(ports[SHIFT], instance.nodes)).get("ga")
        if output is None:
            raise netlist.NetlistError(f"{SHIFT} has no port GA")
        wires = [w for w in circuit.instances if w.model in WIRES and output in w.nodes
                 and (set(w.nodes) - {output}) & gates]
        if len(wires) != 1:
            raise netlist.NetlistError(f"{len(wires)} resistors join {instance.name}'s GA to a core gate, not one")
        load = next(n for n in wires[0].nodes if n != output)
        loops.append((instance.name, load, wires[0]))
    return loops


def middle_generator(circuit, ports):
    """Instance names of the middle generator's loops: the buffer whose INN wire reaches the core's
    VM and the shift whose GA wire reaches GM."""
    pins = _core_pins(circuit, ports)
    if "vm" not in pins or "gm" not in pins:
        raise netlist.NetlistError(f"{CORE} has no VM or GM pin")
    names = [name for name, _, wire in buffer_loops(circuit) if pins["vm"] in wire.nodes]
    names += [name for name, load, _ in reference_loops(circuit, ports) if load == pins["gm"]]
    if len(names) != 2:
        raise netlist.NetlistError(f"{len(names)} loops reach VM and GM, not a buffer and a shift")
    return names


def insert_probes(text, ports=None, top="kurib", leave_out=()):
    """The top-level text with a series voltage and a shunt current injection in each loop.

    Every buffer loop is broken in the wire that reaches its INN, and, where ports (cell name to
    port list) is given, every reference loop in the wire from its level shift's GA to the core's
    gate pin. That wire's load end is moved to a new node probe_N, a voltage source from the load
    node (+) to probe_N (-) closes the loop again, and a current source feeds probe_N; both start
    at zero AC. Returns the new text and, per loop, its (instance, load node, probe node, voltage
    source, current source).
    """
    circuit = netlist.read_subcircuits(text).get(top)
    if circuit is None:
        raise netlist.NetlistError(f"no .subckt {top}")
    loops = buffer_loops(circuit)
    if ports is not None:
        loops += reference_loops(circuit, ports)
    unknown = set(leave_out) - {name for name, _, _ in loops}
    if unknown:
        raise netlist.NetlistError(f"no loop of {', '.join(sorted(unknown))} to leave out")
    loops = [loop for loop in loops if loop[0] not in leave_out]
    lines = text.splitlines()
    probes, added = [], []
    for number, (instance, load, wire) in enumerate(loops):
        probe = f"probe_{number}"
        move_wire_end(lines, wire, load, probe)
        voltage, current = f"vinject_{number}", f"iinject_{number}"
        added += [f"{voltage} {load} {probe} dc 0 ac 0", f"{current} 0 {probe} dc 0 ac 0"]
        probes.append((instance, load, probe, voltage, current))
    insert_before_end(lines, top, added)
    return "\n".join(lines) + "\n", probes


def move_wire_end(lines, wire, node, new):
    """Move the wire instance's end on node to new, in place in the netlist's lines."""
    pattern = re.compile(rf"^{re.escape(wire.name)}\s", re.I)
    hits = [k for k, line in enumerate(lines) if pattern.match(line.strip())]
    if len(hits) != 1:
        raise netlist.NetlistError(f"{wire.name} is not on exactly one line")
    lines[hits[0]] = " ".join(new if word.lower() == node else word for word in lines[hits[0]].split())


def insert_before_end(lines, top, added):
    """Put the added lines just before the .ends of subcircuit top."""
    ends = [k for k, line in enumerate(lines) if re.match(rf"^\.ends\b(\s+{top}\b)?", line.strip(), re.I)]
    starts = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{top}\b", line.strip(), re.I)]
    end = next(k for k in ends if k > starts[0])
    lines[end:end] = added


SOURCE = re.compile(r"^([vi]\S*)\s+\S+\s+\S+\s+(.*)$", re.I)
ALTER = re.compile(r"^alter\s+@(?:[vi]\.)?(?:\S+\.)?([vi][^.\s\[]*)\[acmag\]\s*=\s*(\S+)\s*$", re.I)
ANALYSIS = re.compile(r"^(ac|noise)\s", re.I)


def _ac_magnitude(rest):
    words = rest.lower().split()
    if "ac" not in words:
        return 0.0
    k = words.index("ac")
    if k + 1 >= len(words):
        raise netlist.NetlistError(f"source card ends at 'ac': {rest!r}")
    return netlist.number(words[k + 1])


def top_text(path):
    """A top-level netlist with the includes beside it (its wire loads) put in place, as one text."""
    return "\n".join(expand(path, [Path(path).parent])) + "\n"


def expand(path, roots):
    """A deck's lines with every .include of a file below one of roots put in its place."""
    path = Path(path)
    if not path.is_file():
        raise netlist.NetlistError(f"no deck at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line.strip(), re.I)
        target = Path(match[1].strip("'\"")) if match else None
        if target is not None and not target.is_absolute():
            # as ngspice does, beside the including file
            target = path.parent / target
        if target is not None and any(target.resolve().is_relative_to(Path(r).resolve()) for r in roots):
            lines += expand(target, roots)
        else:
            lines.append(line)
    return lines


def active_ac_sources(lines):
    """For each ac or noise analysis of a deck, in order, the sources whose AC magnitude is not zero.

    Sources start at the AC magnitude of their card, and alter lines on [acmag] change it. A source
    is known by its own card name, so v.xdut.vinject_0 and vinject_0 are one source.
    """
    state, found, analyses = {}, [], 0
    in_control = False
    for raw in lines:
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if not in_control:
            match = SOURCE.match(line)
            if match and not lower.startswith(("include", "if")):
                state[match[1].lower()] = _ac_magnitude(match[2])
            continue
        alter = ALTER.match(line)
        if alter:
            name = alter[1].lower()
            if name not in state:
                raise netlist.NetlistError(f"alter names {name}, which has no card")
            state[name] = netlist.number(alter[2])
        elif ANALYSIS.match(line):
            analyses += 1
            found.append(sorted(name for name, value in state.items() if value != 0))
    if analyses == 0:
        raise netlist.NetlistError("the deck runs no ac or noise analysis")
    return found
