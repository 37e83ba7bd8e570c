"""Linear threshold gradient along the row, applied to every stack finger of the core with alter."""
import argparse
import os

from kurib import deck, netlist
from kurib import lanes as lane_figures

CORE = "kurib_core"


def gradient_mv():
    value = os.environ.get("SIGNOFF_GRADIENT_MV")
    if value is None:
        raise netlist.NetlistError("SIGNOFF_GRADIENT_MV is not set")
    return float(value)


def stack_arguments(description=None, argv=None):
    """A bench's command line, with the --stacks N that the configuration gives.

    The core with reference M holds 11 stacks in either mode. A bench run without the flag stops
    rather than assume a count.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--stacks", type=int, required=True, help="stacks in the core, references included")
    arguments = parser.parse_args(argv)
    if arguments.stacks < 1:
        parser.error(f"--stacks {arguments.stacks} is not a count of stacks")
    return arguments


def core_stacks(cells, count):
    """The count stacks of the core in the sign-off cell netlist, schematic or extracted."""
    core = netlist.read_file(cells).get(CORE)
    if core is None:
        raise netlist.NetlistError(f"{cells} holds no {CORE}")
    return netlist.find_stacks(core, count)


def core_path(top_file, top="kurib"):
    """Instance path of the core in the bench's DUT, e.g. xdut.xcore."""
    circuit = netlist.read_file(top_file).get(top)
    if circuit is None:
        raise netlist.NetlistError(f"{top_file} holds no {top}")
    return f"xdut.{netlist.instance_of(circuit, CORE).name}"


def alter_lines(stacks, instance_path, gradient):
    """One alter line per finger under the linear gradient, for the core instance at instance_path."""
    return shift_lines(netlist.gradient_shifts(stacks, gradient), instance_path)


def shift_lines(shifts, instance_path):
    """One alter line per finger of a {finger: delvto} table, for the core instance at instance_path
    (e.g. xdut.xcore)."""
    return [f"alter {netlist.device_parameter(instance_path, finger, 'delvto')} = {value:.9g}"
            for finger, value in sorted(shifts.items())]


def lane_deck(cells, top_file, shift_mv, extra=(), *, count):
    """Bench lines for the whole circuit with its lanes at 0.6 V, EN high and every finger shifted."""
    alters = alter_lines(core_stacks(cells, count), core_path(top_file), shift_mv)
    return lane_body(alters, extra), len(alters)


def lane_body(alters, extra=()):
    """Lanes at 0.6 V and EN high, the alter lines, an operating point and the lane reads."""
    lines = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
             ".control"] + list(alters) + ["op"] + lane_reads() + list(extra) + [".endc"]
    return "\n".join(lines)


def lane_reads(lanes=8):
    """Control lines that print each lane's current in uA from its 0.6 V source."""
    return [f"let value = -1e6 * i(vlane{k})\necho \"lane{k}_ua = $&value\"" for k in range(lanes)]


def print_deviation(log, lanes=8):
    """Print the lane currents of a log, the worst deviation from their mean and its lane."""
    currents = [deck.figure(log, f"lane{k}_ua") for k in range(lanes)]
    worst, lane = lane_figures.worst_deviation_pct(currents)
    for k, value in enumerate(currents):
        print(f"lane{k}_ua = {value:.5f}")
    print(f"worst_dev_pct = {worst:.5f}")
    print(f"worst_lane = {lane}")
