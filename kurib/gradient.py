"""Linear threshold gradient along the row, applied to every stack finger of the core with alter."""
import os

from kurib import netlist

CORE = "kurib_core"


def gradient_mv():
    value = os.environ.get("SIGNOFF_GRADIENT_MV")
    if value is None:
        raise netlist.NetlistError("SIGNOFF_GRADIENT_MV is not set")
    return float(value)


def core_stacks(cells):
    """The ten stacks of the core in the sign-off cell netlist, schematic or extracted."""
    core = netlist.read_file(cells).get(CORE)
    if core is None:
        raise netlist.NetlistError(f"{cells} holds no {CORE}")
    return netlist.find_stacks(core)


def alter_lines(stacks, instance_path, gradient):
    """One alter line per finger, for the core instance at instance_path (e.g. xdut.xcore)."""
    shifts = netlist.gradient_shifts(stacks, gradient)
    return [f"alter {netlist.device_parameter(instance_path, finger, 'delvto')} = {value:.9g}"
            for finger, value in sorted(shifts.items())]
