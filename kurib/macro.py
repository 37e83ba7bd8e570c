"""The interpolation stacks of the flat macro, found from their drains, and the macro bench's deck."""
import re
from collections import defaultdict

from kurib import gradient, netlist
from kurib.netlist import NetlistError

TOP = "kurib"
REFERENCE_DRAINS = ("da", "dm", "db")
LANE_DRAINS = tuple(f"out{k}" for k in range(netlist.LANES))
# in order along the row, reference M between lanes 3 and 4
DRAINS = tuple(sorted(REFERENCE_DRAINS + LANE_DRAINS, key=netlist.FLOORPLAN_UM.get))

# a number with an optional scale and an optional metre after it (8u, 8um, 8e-6)
STRICT_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?m?")


def _checked_sizes(circuit):
    """Refuse an NMOS finger whose w or m has a unit that the reader would quietly drop."""
    for finger in circuit.instances:
        if finger.model != netlist.NMOS:
            continue
        for name in ("w", "m"):
            value = finger.params.get(name)
            if value is not None and not STRICT_NUMBER.fullmatch(value.strip().lower()):
                raise NetlistError(f"{finger.name} has {name}={value}, which is not a number with a known unit")


def macro_circuit(cells):
    """The flat kurib subcircuit in the netlist that sign-off hands the bench."""
    circuit = netlist.read_file(cells).get(TOP)
    if circuit is None:
        raise NetlistError(f"{cells} holds no {TOP}")
    return circuit


def find_stacks(circuit):
    """The eleven stacks of the flat macro, in order along the row, found from their drains.

    The cascode of a stack is the NMOS device with one diffusion on its drain net (DA, OUT0 to
    OUT7, DM or DB), and its other diffusion is the stack's middle node. The main device is the one
    NMOS device between that middle node and VSS. Every other device is left alone: the bias has
    NMOS devices gated by the cascode line, and the buffers and shifts have many more.

    All eleven cascodes share one gate net. A lane drain must hold no NMOS device on another gate.
    A reference drain may, because the bias's disable clamps of IRA and IDA (IRB and IDB, IRM and
    IDM) drain the same net as reference A's (B's, M's) cascode once the wires are drawn, so they
    are left alone.
    """
    _checked_sizes(circuit)
    devices = netlist.find_devices(circuit)
    nets = {node for instance in circuit.instances for node in instance.nodes} | set(circuit.ports)

    on_net = defaultdict(list)
    for device in devices:
        for net in device.diffusions:
            on_net[net].append(device)

    gates = {}
    for drain in DRAINS:
        if drain not in nets:
            raise NetlistError(f"{circuit.name} has no net {drain.upper()}")
        found = on_net.get(drain, [])
        if not found:
            raise NetlistError(f"{drain.upper()} has no NMOS cascode on it")
        gates[drain] = sorted({device.gate for device in found})

    lane_gates = {tuple(gates[drain]) for drain in LANE_DRAINS}
    for drain in LANE_DRAINS:
        if len(gates[drain]) > 1:
            raise NetlistError(f"{drain.upper()} holds NMOS devices on {len(gates[drain])} gates "
                               f"({', '.join(gates[drain])}), not one")
    if len(lane_gates) > 1:
        raise NetlistError("cascode gates differ between stacks: "
                           + ", ".join(f"{d.upper()} on {gates[d][0]}" for d in LANE_DRAINS))
    cascode_gate = gates[LANE_DRAINS[0]][0]
    for drain in REFERENCE_DRAINS:
        if cascode_gate not in gates[drain]:
            raise NetlistError(f"cascode gates differ between stacks: {drain.upper()} holds no NMOS device on the "
                               f"lanes' cascode gate {cascode_gate}, only on {', '.join(gates[drain])}")

    stacks = []
    for drain in DRAINS:
        cascodes = [d for d in on_net[drain] if d.gate == cascode_gate]
        if len(cascodes) > 1:
            raise NetlistError(f"{drain.upper()} holds {len(cascodes)} cascode devices on {cascode_gate}: "
                               + "; ".join(_named(d) for d in cascodes))
        cascode = cascodes[0]
        middle = _other_diffusion(cascode, drain)
        if middle == netlist.GROUND:
            raise NetlistError(f"the cascode on {drain.upper()} {_named(cascode)} reaches VSS with no main device")
        below = [d for d in on_net[middle] if d is not cascode]
        if len(below) != 1:
            raise NetlistError(f"the cascode on {drain.upper()} {_named(cascode)} sits on {len(below)} "
                               f"main devices, not one")
        main = below[0]
        if _other_diffusion(main, middle) != netlist.GROUND:
            raise NetlistError(f"the main device under {drain.upper()} {_named(main)} does not reach VSS")
        own = set(main.fingers) | set(cascode.fingers)
        strays = sorted(i.name for i in circuit.instances if middle in i.nodes and i.name not in own)
        if strays:
            raise NetlistError(f"the middle node {middle} of the stack on {drain.upper()} also reaches "
                               f"{', '.join(strays)}")
        stacks.append(netlist.Stack(main, cascode, drain, netlist.FLOORPLAN_UM[drain], float("nan")))

    for role in ("main", "cascode"):
        netlist._check_equal_widths(stacks, role)
    return stacks


def _other_diffusion(device, net):
    rest = device.diffusions - {net}
    return next(iter(rest)) if rest else net


def _named(device):
    return f"({', '.join(sorted(device.fingers))}) on gate {device.gate}"


def alter_lines(stacks, gradient_mv, instance="xdut"):
    """One delvto alter line per stack finger of the flat macro instance."""
    return gradient.alter_lines(stacks, instance, gradient_mv)


def lane_deck(stacks, gradient_mv, extra=()):
    """Bench lines for the flat macro with its lanes at 0.6 V, EN high and every stack finger shifted."""
    alters = alter_lines(stacks, gradient_mv)
    return gradient.lane_body(alters, extra), len(alters)
