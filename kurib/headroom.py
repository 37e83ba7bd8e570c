"""Devices of the signal path in the whole circuit, found by their terminal nets, and their margins."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from kurib import netlist

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# gates on these nets belong to the enable logic: inverters, switches and clamps
ENABLE_NETS = frozenset({"en", "enb", "en_buf", "enable", "mid", "miden", "midenb"})
# gate of the bias's middle copies' cascodes (VCP while MID is high, VDD while low)
MIDDLE_CASCODE_GATE = "vcpm"
# the mirror's gate, and its switched copy on the middle copies' mains
MIRROR_GATES = frozenset({"pg", "pgm"})


class HeadroomError(ValueError):
    pass


@dataclass
class Device:
    path: str
    cell: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def key(self):
        """The terminal nets that identify a device in a schematic and in its extraction alike."""
        return (self.cell, self.model, self.gate, frozenset((self.drain, self.source)))


def flatten(circuits, top, prefix):
    """Every MOS device under top, with its instance path (e.g. xdut.xbias.xmain_in) and local nets."""
    circuit = circuits.get(top)
    if circuit is None:
        raise HeadroomError(f"no .subckt {top}")
    devices = []
    for instance in circuit.instances:
        path = f"{prefix}.{instance.name}"
        if instance.model in MOS:
            if len(instance.nodes) != 4:
                raise HeadroomError(f"{path} has {len(instance.nodes)} nodes, not drain, gate, source and body")
            drain, gate, source = instance.nodes[:3]
            devices.append(Device(path, top, instance.model, drain, gate, source))
        elif instance.model in circuits:
            devices += flatten(circuits, instance.model, path)
    return devices


def triode_keys(text):
    """Keys of the devices whose comment line directly above says that they are meant for triode."""
    keys = set()
    current = None
    comment = []
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if line.startswith("*"):
            comment.append(line.lower())
            continue
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current and comment and re.search(r"\btriode\b", comment[-1]):
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) == 5 and plain[4].lower() in MOS:
                drain, gate, source = (n.lower() for n in plain[:3])
                keys.add((current, plain[4].lower(), gate, frozenset((drain, source))))
            elif words[0][0].lower() in "xm":
                raise HeadroomError(f"{current}: a 'triode' comment stands over {words[0]}, which is no MOS device")
        comment = []
    return keys


def read_triode_keys(paths):
    keys = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise HeadroomError(f"no schematic at {path}")
        keys |= triode_keys(path.read_text())
    return keys


def role(device, triodes):
    """Why a device is left out of the headroom figures, or None for a device of the signal path."""
    if device.gate in ENABLE_NETS:
        return "enable"
    if device.drain == device.source:
        return "capacitor"
    if device.key in triodes:
        return "triode"
    return None


def middle_paths(devices, instances, core_fingers=()):
    """Paths of the middle generator's devices, which carry no current while MID is low.

    instances are the top-level instance paths that belong to it whole (its shift, buffer and
    switch, e.g. xdut.xbuffer_m); core_fingers are the paths of reference M's fingers. In the bias
    they are the copies whose cascode gate is VCPM, with the mains under those cascodes (gate on PG
    or PGM).
    """
    if not instances:
        raise HeadroomError("no instances of the middle generator given")
    known = {d.path.rsplit(".", 1)[0] for d in devices}
    missing = [name for name in instances if not any(k == name or k.startswith(f"{name}.") for k in known)]
    if missing:
        raise HeadroomError(f"no devices under {', '.join(missing)}")
    found = {d.path for d in devices if any(d.path.startswith(f"{name}.") for name in instances)}
    paths = {d.path for d in devices}
    for finger in core_fingers:
        if finger not in paths:
            raise HeadroomError(f"no device {finger}")
        found.add(finger)
    cascodes = [d for d in devices if d.gate == MIDDLE_CASCODE_GATE]
    if not cascodes:
        raise HeadroomError(f"no device has its gate on {MIDDLE_CASCODE_GATE}")
    nets = set()
    for cascode in cascodes:
        found.add(cascode.path)
        nets |= {(cascode.path.rsplit(".", 1)[0], net) for net in (cascode.drain, cascode.source)}
    # the mains under those cascodes, on the mirror's gate or its switched copy
    for device in devices:
        parent = device.path.rsplit(".", 1)[0]
        if device.gate in MIRROR_GATES and {(parent, device.drain), (parent, device.source)} & nets:
            found.add(device.path)
    return found


def worst_margin_mv(values):
    """Smallest |vds| - |vdss| in mV over devices, and the device that has it.

    values maps a device path to its (vds, vdss) in volts, in the sign that PSP reports, which is
    negative for a PMOS device or a finger whose drain and source came out swapped.
    """
    if not values:
        raise HeadroomError("no devices to judge")
    margins = {}
    for name, pair in values.items():
        if len(pair) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in pair):
            raise HeadroomError(f"{name}: vds and vdss must be two finite numbers, got {pair!r}")
        vds, vdss = (abs(v) for v in pair)
        if vdss == 0:
            raise HeadroomError(f"{name}: vdss of zero is no operating point")
        margins[name] = 1000.0 * (vds - vdss)
    worst = min(sorted(margins), key=margins.get)
    return margins[worst], worst


def vds_difference_mv(references, lanes):
    """Largest |VDS(reference main) - VDS(lane main)| in mV, and the signed value that has it."""
    if not references or not lanes:
        raise HeadroomError("needs at least one reference and one lane")
    for value in list(references) + list(lanes):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeadroomError(f"VDS {value!r} is not a finite number")
    differences = [1000.0 * (abs(r) - abs(lane)) for r in references for lane in lanes]
    worst = max(differences, key=abs)
    return abs(worst), worst


def fingers_of(schematic, extracted, cell, name):
    """Paths of the devices in the extracted cell that stand for the schematic device name.

    Both arguments map cell names to circuits (netlist.read_file). The match is by terminal nets,
    which extraction keeps, since an extracted device is one finger under a number for a name.
    """
    if cell not in schematic or cell not in extracted:
        raise HeadroomError(f"no .subckt {cell} in both netlists")
    wanted = [d for d in flatten(schematic, cell, cell) if d.path == f"{cell}.{name}"]
    if len(wanted) != 1:
        raise HeadroomError(f"{cell} has no MOS device named {name}")
    key = wanted[0].key
    twins = [d for d in flatten(schematic, cell, cell) if d.key == key]
    if len(twins) != 1:
        raise HeadroomError(f"{name} shares its terminal nets with {len(twins) - 1} other devices of {cell}")
    found = [d.path.removeprefix(f"{cell}.") for d in flatten(extracted, cell, cell) if d.key == key]
    if not found:
        raise HeadroomError(f"no device of the extracted {cell} has the nets of {name}")
    return found
