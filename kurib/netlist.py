"""SPICE netlist reading and the search for the interpolation stacks by connectivity."""
import re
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
class Stack:
    """One cascoded stack: its main and cascode device and its position along the row."""
    main: str
    cascode: str
    x_um: float


NMOS = "sg13_lv_nmos"
STRING_RESISTOR = "rhigh"


def find_stacks(core, row_um=900.0):
    """The stacks of the core, found by connectivity.

    A cascode is an NMOS whose gate is the VCAS port; the main device is the NMOS whose drain is the
    cascode's source. A main device's position comes from where its gate sits on the rhigh string
    between VA (x = 0) and VB (x = row_um), as a fraction of the string's resistance; the gates on
    the GA and GB ports sit at the two ends.
    """
    ports = set(core.ports)
    for needed in ("vcas", "va", "vb", "ga", "gb"):
        if needed not in ports:
            raise NetlistError(f"{core.name} has no port {needed.upper()}")
    nmos = [i for i in core.instances if i.model == NMOS]
    cascodes = [i for i in nmos if i.nodes[1] == "vcas"]
    by_drain = {}
    for device in nmos:
        if device.nodes[1] != "vcas":
            by_drain.setdefault(device.nodes[0], []).append(device)
    positions = _string_positions(core, row_um)
    stacks = []
    for cascode in cascodes:
        mains = by_drain.get(cascode.nodes[2], [])
        if len(mains) != 1:
            raise NetlistError(f"cascode {cascode.name} sits on {len(mains)} main devices, not one")
        main = mains[0]
        gate = main.nodes[1]
        if gate not in positions:
            raise NetlistError(f"main device {main.name} has its gate on {gate}, which is not on the string")
        stacks.append(Stack(main.name, cascode.name, positions[gate]))
    if not stacks:
        raise NetlistError(f"{core.name} has no cascode on VCAS")
    return sorted(stacks, key=lambda stack: stack.x_um)


def _string_positions(core, row_um):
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
    positions["ga"] = 0.0
    positions["gb"] = row_um
    return positions


def _rhigh_squares(resistor):
    """Relative resistance of a string unit; equal units only need a consistent measure."""
    try:
        return number(resistor.params.get("l", "1")) / number(resistor.params.get("w", "1"))
    except NetlistError as error:
        raise NetlistError(f"{resistor.name}: {error}") from error


def gradient_shifts(stacks, gradient_mv, row_um=900.0):
    """delvto in volts for every stack device: g (x / row - 1/2)."""
    shifts = {}
    for stack in stacks:
        value = gradient_mv / 1000.0 * (stack.x_um / row_um - 0.5)
        shifts[stack.main] = value
        shifts[stack.cascode] = value
    return shifts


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
