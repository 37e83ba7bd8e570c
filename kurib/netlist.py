"""SPICE netlist reading and the search for the interpolation stacks by connectivity."""
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text, keep_case=False):
    """Every .subckt in the text, with its X, M and R instances; other cards are ignored.

    Names of circuits, ports and nets are lowered unless keep_case is set; models and parameter
    names are always lowered.
    """
    case = (lambda name: name) if keep_case else str.lower
    circuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} starts inside .subckt {current.name}")
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = Subcircuit(case(words[1]), [case(p) for p in ports])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt open")
            circuits[current.name] = current
            current = None
        elif current is not None and keyword[0] in "xmr" and not keyword.startswith("."):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if keyword[0] == "r" and len(plain) >= 3 and re.match(r"^[\d.]", plain[2]):
                current.instances.append(Instance(case(words[0]), [case(n) for n in plain[:2]], "", {"r": plain[2], **params}))
                continue
            if len(plain) < 2:
                raise NetlistError(f"instance with no model: {line!r}")
            current.instances.append(Instance(case(words[0]), [case(n) for n in plain[:-1]], plain[-1].lower(),
                                              {k.lower(): v for k, v in params.items()}))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return circuits


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


@dataclass
class Device:
    """Fingers on one gate net and one unordered pair of diffusion nets, taken as one device."""
    gate: str
    diffusions: frozenset
    fingers: list = field(default_factory=list)
    width: float = 0.0


@dataclass
class Stack:
    """One cascoded stack: its devices, the port it drains, its place in the row and its main gate's place on the string."""
    main: Device
    cascode: Device
    drain: str
    x_um: float
    string_um: float


NMOS = "sg13_lv_nmos"
STRING_RESISTOR = "rhigh"
GROUND = "vss"

# floorplan: reference A, eight lanes and reference B on a 100 um pitch, reference M in the middle
PITCH_UM = 100.0
LANES = 8
ROW_UM = PITCH_UM * (LANES + 1)
MIDDLE_UM = ROW_UM / 2
FLOORPLAN_UM = {"da": 0.0, "dm": MIDDLE_UM, "db": ROW_UM, **{f"out{k}": PITCH_UM * (k + 1) for k in range(LANES)}}

# reference gates, which the level shifts drive and the string does not reach, at their stacks' places
REFERENCE_GATES_UM = {"ga": 0.0, "gm": MIDDLE_UM, "gb": ROW_UM}


def find_devices(core):
    """The core's NMOS fingers grouped by gate net and by the unordered pair of diffusion nets."""
    devices = {}
    for finger in core.instances:
        if finger.model != NMOS:
            continue
        if len(finger.nodes) != 4:
            raise NetlistError(f"{finger.name} has {len(finger.nodes)} nodes, not drain, gate, source and body")
        drain, gate, source = finger.nodes[:3]
        try:
            width = number(finger.params["w"]) * number(finger.params.get("m", "1"))
        except KeyError:
            raise NetlistError(f"{finger.name} has no w") from None
        except NetlistError as error:
            raise NetlistError(f"{finger.name}: {error}") from error
        key = (gate, frozenset((drain, source)))
        device = devices.setdefault(key, Device(gate, key[1]))
        device.fingers.append(finger.name)
        device.width += width
    return list(devices.values())


def find_stacks(core, count):
    """The stacks of the core, found by connectivity, in order along the row.

    A cascode is a device whose gate is the VCAS port, and its main device is the one that shares
    a diffusion net with it (other than VSS). Every main gate must be on the rhigh string or on a
    reference gate port (GA, GM or GB). A stack is placed by the floorplan from the port that its
    cascode drains (DA at 0, OUTk at 100 (k + 1) um, DM at 450 um, DB at 900 um). count is the
    number of stacks that the configuration expects: 10 for the two-point core, 11 with reference M.

    We place by the drain and not by the gate's place on the string because a tap joined to the
    wrong lane would otherwise carry the applied gradient along with it and look cancelled. The
    gate's place on the string is kept as string_um: its share of the string's resistance from
    VA, scaled to the 900 um row, with GA at 0, GM at 450 and GB at 900 um. A main gate on a tap
    under the drain DM is therefore placed at 450 um and keeps the tap's place as string_um.
    """
    ports = set(core.ports)
    for needed in ("vcas", "va", "vb", "ga", "gb", GROUND):
        if needed not in ports:
            raise NetlistError(f"{core.name} has no port {needed.upper()}")
    devices = find_devices(core)
    cascodes = [d for d in devices if d.gate == "vcas"]
    mains = [d for d in devices if d.gate != "vcas"]
    if not cascodes:
        raise NetlistError(f"{core.name} has no cascode on VCAS")

    by_net = {}
    for main in mains:
        for net in main.diffusions - {GROUND}:
            by_net.setdefault(net, []).append(main)
    positions = string_positions(core, ROW_UM)

    stacks, used = [], set()
    for cascode in cascodes:
        below = [(net, main) for net in sorted(cascode.diffusions - {GROUND}) for main in by_net.get(net, [])]
        if not below:
            raise NetlistError(f"cascode {_named(cascode)} has a source that reaches no main device")
        if len(below) > 1:
            raise NetlistError(f"cascode {_named(cascode)} sits on {len(below)} main devices, not one")
        middle, main = below[0]
        if id(main) in used:
            raise NetlistError(f"main device {_named(main)} sits under more than one cascode")
        used.add(id(main))
        if main.gate not in positions:
            raise NetlistError(f"main device {_named(main)} has its gate on {main.gate}, which is neither on the "
                               f"string nor one of the reference gate ports GA, GM and GB")
        above = cascode.diffusions - {middle}
        drain = next(iter(above)) if above else middle
        if drain not in FLOORPLAN_UM or drain not in ports:
            raise NetlistError(f"cascode {_named(cascode)} drains {drain}, which is not one of the ports "
                               f"OUT0 to OUT{LANES - 1}, DA, DM and DB")
        stacks.append(Stack(main, cascode, drain, FLOORPLAN_UM[drain], positions[main.gate]))

    stray = [d for d in mains if id(d) not in used]
    if stray:
        raise NetlistError(f"{len(stray)} NMOS devices belong to no stack: {', '.join(_named(d) for d in stray)}")
    shared = sorted(net for net, n in Counter(s.drain for s in stacks).items() if n > 1)
    if shared:
        raise NetlistError(f"more than one stack drains {', '.join(n.upper() for n in shared)}")
    if len(stacks) != count:
        raise NetlistError(f"{core.name} has {len(stacks)} stacks, not {count} as the configuration expects")
    stacks.sort(key=lambda stack: stack.x_um)
    for role in ("main", "cascode"):
        _check_equal_widths(stacks, role)
    return stacks


def _named(device):
    fingers = ", ".join(sorted(device.fingers))
    return f"({fingers}) on gate {device.gate}"


def _check_equal_widths(stacks, role):
    widths_um = [round(getattr(stack, role).width * 1e6, 6) for stack in stacks]
    if len(set(widths_um)) == 1:
        return
    usual = Counter(widths_um).most_common(1)[0][0]
    odd = [f"{w:g} um at x = {s.x_um:g} um" for s, w in zip(stacks, widths_um) if w != usual]
    raise NetlistError(f"{role} devices differ in total width: {usual:g} um in most stacks, {'; '.join(odd)}")


def string_positions(core, row_um):
    """Position of every string node by its resistance from VA, scaled to the row."""
    resistors = [i for i in core.instances if i.model == STRING_RESISTOR]
    if not resistors:
        raise NetlistError(f"{core.name} has no {STRING_RESISTOR} string")
    nodes = sorted({n for r in resistors for n in r.nodes[:2]})
    index = {n: k for k, n in enumerate(nodes)}
    for end in ("va", "vb"):
        if end not in index:
            raise NetlistError(f"the string does not reach {end.upper()}")
    conductance = np.zeros((len(nodes), len(nodes)))
    for r in resistors:
        a, b = index[r.nodes[0]], index[r.nodes[1]]
        g = 1.0 / _rhigh_squares(r)
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    fixed = {index["va"]: 0.0, index["vb"]: 1.0}
    free = [k for k in range(len(nodes)) if k not in fixed]
    voltages = np.zeros(len(nodes))
    for k, v in fixed.items():
        voltages[k] = v
    if free:
        a = conductance[np.ix_(free, free)]
        rhs = -conductance[np.ix_(free, list(fixed))] @ np.array(list(fixed.values()))
        try:
            voltages[free] = np.linalg.solve(a, rhs)
        except np.linalg.LinAlgError as error:
            raise NetlistError("the string has a node that reaches neither end") from error
    positions = {n: row_um * voltages[index[n]] for n in nodes}
    for gate, place in REFERENCE_GATES_UM.items():
        if gate in positions:
            raise NetlistError(f"the reference gate {gate.upper()} is on the string")
        if gate in core.ports:
            positions[gate] = place * row_um / ROW_UM
    return positions


def _rhigh_squares(resistor):
    """Relative resistance of a string unit; equal units only need a consistent measure."""
    try:
        return number(resistor.params.get("l", "1")) / number(resistor.params.get("w", "1"))
    except NetlistError as error:
        raise NetlistError(f"{resistor.name}: {error}") from error


def finger_shifts(stacks, value_at, roles=("main", "cascode")):
    """delvto in volts for every finger of the named devices of every stack, value_at(x_um) each.

    x_um is the stack's place from the port it drains, so a gate on the wrong node does not carry
    the profile along with it.
    """
    if not stacks:
        raise NetlistError("no stacks to shift")
    shifts = {}
    for stack in stacks:
        value = value_at(stack.x_um)
        for role in roles:
            fingers = getattr(stack, role).fingers
            if not fingers:
                raise NetlistError(f"the stack on {stack.drain} has no {role} fingers")
            for finger in fingers:
                if finger in shifts:
                    raise NetlistError(f"{finger} belongs to two stacks")
                shifts[finger] = value
    return shifts


def gradient_shifts(stacks, gradient_mv, row_um=ROW_UM):
    """delvto in volts for every finger of every stack device: g (x / row - 1/2)."""
    return finger_shifts(stacks, lambda x_um: gradient_mv / 1000.0 * (x_um / row_um - 0.5))


def device_parameter(instance_path, finger, parameter):
    """The ngspice vector of one PSP parameter of a finger, e.g. @n.xdut.xcore.x3.nsg13_lv_nmos[vdss]."""
    return f"@n.{instance_path}.{finger}.n{NMOS}[{parameter}]"


def instance_of(circuit, model):
    """The one instance of a subcircuit model inside a circuit."""
    found = [i for i in circuit.instances if i.model == model.lower()]
    if len(found) != 1:
        raise NetlistError(f"{circuit.name} holds {len(found)} instances of {model}, not one")
    return found[0]


def read_file(path, keep_case=False):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return read_subcircuits(path.read_text(), keep_case)


def reference_stacks(stacks):
    """The two reference stacks, A and B: main gate on GA or GB, cascode draining DA or DB."""
    found = []
    for gate, drain in (("ga", "da"), ("gb", "db")):
        match = [s for s in stacks if s.main.gate == gate]
        if len(match) != 1:
            raise NetlistError(f"{len(match)} stacks have their main gate on {gate.upper()}, not one")
        if match[0].drain != drain:
            raise NetlistError(f"the stack on {gate.upper()} drains {match[0].drain}, not {drain.upper()}")
        found.append(match[0])
    return found


def middle_stack(stacks):
    """Reference M: main gate on GM, cascode draining DM."""
    on_gate = [s for s in stacks if s.main.gate == "gm"]
    on_drain = [s for s in stacks if s.drain == "dm"]
    if not on_gate and not on_drain:
        raise NetlistError("no stack has its main gate on GM or drains DM: reference M is missing")
    if len(on_gate) > 1 or len(on_drain) > 1:
        raise NetlistError(f"{len(on_gate)} stacks have their main gate on GM and {len(on_drain)} drain DM, not one")
    if not on_gate:
        raise NetlistError(f"the stack on DM has its main gate on {on_drain[0].main.gate}, not GM")
    if on_gate[0].drain != "dm":
        raise NetlistError(f"the stack on GM drains {on_gate[0].drain.upper()}, not DM")
    return on_gate[0]


def lane_stack(stacks, lane):
    """The stack whose cascode drains OUT<lane>."""
    match = [s for s in stacks if s.drain == f"out{lane}"]
    if len(match) != 1:
        raise NetlistError(f"{len(match)} stacks drain OUT{lane}, not one")
    return match[0]
