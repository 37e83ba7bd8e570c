#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block simulations, then hold it against the transistors."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, model, netlist  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
ROW_UM = 900.0
LANES = 8
HOST_UA = 100.0
SUPPLY_STEP = 0.05
CURRENT_STEPS = (0.9, 0.95, 1.0, 1.05, 1.1)
GATE_STEPS_MV = (-30, -20, -10, 0, 10, 20, 30)
STRING_STEP = 0.02
OUTPUT_STEP = 0.1
# the bias's outputs to the level shifts: DA and DB sit about this far above the gates, and the
# shift sinks' diodes near this voltage
SHIFT_V = 0.13
SINK_V = 0.43


def block_deck(title, header, cells, body):
    return "\n".join([title, f".include {header}", f".include {cells}", body.rstrip(), ".end", ""])


def echo(tag, *expressions):
    """Control lines that print 'tag value ...' for ngspice expressions."""
    lines, names = [], []
    for k, expression in enumerate(expressions):
        lines.append(f"let column{k} = {expression}")
        names.append(f"$&column{k}")
    return lines + [f"echo \"{tag} {' '.join(names)}\""]


def bias_run(header, cells, folder, vdd, gates, string_ohm, middle):
    """kurib_bias feeding the three buffers, the reference and shift outputs held near their operating voltages.

    gates holds the reference gates A, B and M. With middle set MID is high and the middle buffer drives
    VM through its switch; otherwise VM floats on the string.
    """
    gate_a, gate_b, gate_m = gates
    name = "model_bias_" + ("three" if middle else "two")
    body = ["* supply, enable, mode and host sink",
            f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", f"vmid mid 0 {vdd if middle else 0}", f"iref iref 0 {HOST_UA}u",
            "xbias vdd 0 en iref ira irb iba ibb ida idb isa isb vcas enb mid irm ibm idm ism miden midenb kurib_bias",
            "* reference copies into their own drain voltage, a level shift above the gate",
            f"vira ira 0 {gate_a + SHIFT_V}", f"virb irb 0 {gate_b + SHIFT_V}", f"virm irm 0 {gate_m + SHIFT_V}",
            f"vida ida 0 {gate_a + SHIFT_V}", f"vidb idb 0 {gate_b + SHIFT_V}", f"vidm idm 0 {gate_m + SHIFT_V}",
            "* shift sink feeds into a diode's voltage",
            f"visa isa 0 {SINK_V}", f"visb isb 0 {SINK_V}", f"vism ism 0 {SINK_V}",
            "* buffers on their reference gates, joined by the string halves",
            f"vinp_a inp_a 0 {gate_a}", f"vinp_b inp_b 0 {gate_b}", f"vinp_m inp_m 0 {gate_m}",
            "xbuffer_a vdd 0 iba enb inp_a va va kurib_buffer",
            "xbuffer_b vdd 0 ibb enb inp_b vb vb kurib_buffer",
            "xbuffer_m vdd 0 ibm midenb inp_m vm vm_out kurib_buffer",
            "xswitch_m 0 miden vm_out vm kurib_switch",
            f"rstring_a va vm {string_ohm / 2}", f"rstring_b vm vb {string_ohm / 2}",
            ".control"]
    columns = ("i(vira)", "i(virb)", "v(vdd) - v(iref)", "v(vcas)", f"v(va) - {gate_a}", f"v(vb) - {gate_b}",
               "-i(vsupply)", "i(vida)", "i(vidb)", "i(visa)", "i(visb)", "i(virm)", f"v(vm) - {gate_m}",
               "i(vidm)", "i(vism)")
    body += ["op"] + echo("point", f"{vdd}", f"{HOST_UA}e-6", *columns)
    for supply in (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP):
        body += [f"alter vsupply dc = {supply}", f"alter ven dc = {supply}", "op"]
        if middle:
            body[-1:-1] = [f"alter vmid dc = {supply}"]
        body += echo("point", f"{supply}", f"{HOST_UA}e-6", *columns)
    body += [f"alter vsupply dc = {vdd}", f"alter ven dc = {vdd}"] + ([f"alter vmid dc = {vdd}"] if middle else [])
    for step in (0.95, 1.05):
        body += [f"alter iref dc = {step * HOST_UA}u", "op"]
        body += echo("point", f"{vdd}", f"{step * HOST_UA}e-6", *columns)
    body.append(".endc")
    log = deck.run(folder, name, block_deck("Kurib model fit, bias and buffers", header, cells, "\n".join(body)))
    return model.tagged_rows(log, "point", 2 + len(columns))


def core_run(header, cells, folder, currents, vcas, shifts):
    """kurib_core alone: reference stacks on current sources through their level shifts, string ends and lane
    outputs on sources, VM left on the string. currents holds the references' A, B and M; shifts the currents
    given back at DA, DB and DM and those fed to the three shift sinks."""
    current_a, current_b, current_m = currents
    given_a, given_b, given_m, sink_a, sink_b, sink_m = shifts
    body = ["* reference currents into the drain pins, drain and gate joined through the level shifts",
            f"ia 0 da {current_a}", f"ib 0 db {current_b}", f"im 0 dm {current_m}",
            f"iga 0 da {given_a}", f"igb 0 db {given_b}", f"igm 0 dm {given_m}",
            f"isa 0 sink_a {sink_a}", f"isb 0 sink_b {sink_b}", f"ism 0 sink_m {sink_m}", "venb enb 0 0",
            "xshift_a 0 enb da ga sink_a kurib_shift", "xshift_b 0 enb db gb sink_b kurib_shift",
            "xshift_m 0 enb dm gm sink_m kurib_shift",
            f"vcas vcas 0 {vcas}", "vva va 0 0.46", "vvb vb 0 0.46", "vout output 0 0.6"]
    body += [f"vlane{k} out{k} output 0" for k in range(LANES)]
    body += ["xcore " + " ".join(f"out{k}" for k in range(LANES)) + " da ga db gb va vb vcas 0 dm gm vm kurib_core",
             ".control"]

    # reference stacks against their current
    for step in CURRENT_STEPS:
        body += [f"alter ia dc = {step * current_a}", f"alter ib dc = {step * current_b}",
                 f"alter im dc = {step * current_m}", "op"]
        body += echo("reference", f"{step * current_a}", f"{step * current_b}", "v(ga)", "v(gb)",
                     f"{step * current_m}", "v(gm)")
    body += [f"alter ia dc = {current_a}", f"alter ib dc = {current_b}", f"alter im dc = {current_m}", "op",
             "let centre = (v(ga) + v(gb)) / 2", "set centre = \"$&centre\""]
    lanes = [f"-i(vlane{k})" for k in range(LANES)]

    # string ends at one voltage: the gate current; then apart: the string resistance
    body += ["alter vva dc = $centre", "alter vvb dc = $centre", "op"]
    body += echo("ends", "0", "-i(vva)", "-i(vvb)")
    body += [f"let high = $centre + {STRING_STEP / 2}", f"let low = $centre - {STRING_STEP / 2}",
             "alter vva dc = $&high", "alter vvb dc = $&low", "op"]
    body += echo("ends", f"{STRING_STEP}", "-i(vva)", "-i(vvb)")

    # sink current against the common gate voltage
    for step in GATE_STEPS_MV:
        body += [f"let gate = $centre + {step / 1000}", "alter vva dc = $&gate", "alter vvb dc = $&gate", "op"]
        body += echo("sink", "v(va)", *lanes)

    # output conductance about 0.6 V
    body += ["alter vva dc = $centre", "alter vvb dc = $centre"]
    for output in (0.6 - OUTPUT_STEP, 0.6, 0.6 + OUTPUT_STEP):
        body += [f"alter vout dc = {output}", "op"] + echo("output", f"{output}", *lanes)
    body.append(".endc")
    log = deck.run(folder, "model_core", block_deck("Kurib model fit, core alone", header, cells, "\n".join(body)))
    return {tag: model.tagged_rows(log, tag, width) for tag, width in
            (("reference", 6), ("ends", 3), ("sink", 1 + LANES), ("output", 1 + LANES))}


def string_fractions(cells, count):
    """Each lane's position on the string and VM's, from the core netlist, lanes in order."""
    core = netlist.read_file(cells).get(gradient.CORE)
    if core is None:
        raise model.FitError(f"{cells} holds no {gradient.CORE}")
    by_drain = {stack.drain: stack.string_um / ROW_UM for stack in netlist.find_stacks(core, count)}
    missing = [f"out{k}" for k in range(LANES) if f"out{k}" not in by_drain]
    if missing:
        raise model.FitError(f"no stack drains {', '.join(missing)}")
    positions = netlist.string_positions(core, ROW_UM)
    if "vm" not in positions:
        raise model.FitError("VM is not a node of the string")
    return [by_drain[f"out{k}"] for k in range(LANES)], positions["vm"] / ROW_UM


def fit(header, cells, folder, vdd, count):
    fractions, fraction_m = string_fractions(cells, count)
    string_guess = 900e3

    # first pass: reference currents and VCAS with the gates at a guess, the middle generator on
    points = bias_run(header, cells, folder, vdd, (0.46, 0.46, 0.46), string_guess, middle=True)
    # columns: vdd, host, ira, irb, pin, vcas, offset a, offset b, supply, ida, idb, isa, isb, irm, offset m,
    # idm, ism
    first = points[0]
    currents = (first[2], first[3], first[13])
    current_a, current_b, current_m = currents
    vcas = first[5]
    core = core_run(header, cells, folder, currents, vcas, (first[9], first[10], first[15], first[11], first[12],
                                                            first[16]))

    reference = core["reference"]
    gate_a0, slope_a, curvature_a = model.reference_law(reference[:, 0], reference[:, 2], current_a)
    gate_b0, slope_b, curvature_b = model.reference_law(reference[:, 1], reference[:, 3], current_b)
    gate_m0, slope_m, _ = model.reference_law(reference[:, 4], reference[:, 5], current_m)

    # second pass: the buffers at the reference gates that the core gives, in each mode
    ends = core["ends"]
    string_ohm = model.string_resistance(ends[1][0], ends[1][1], ends[1][2])
    gates = (gate_a0, gate_b0, gate_m0)
    middle = bias_run(header, cells, folder, vdd, gates, string_ohm, middle=True)[0]
    points = bias_run(header, cells, folder, vdd, gates, string_ohm, middle=False)
    nominal, supply_low, supply_high, host_low, host_high = points
    host = nominal[1]
    mirror_a, mirror_b = nominal[2] / host, nominal[3] / host
    mirror_supply = model.relative_sensitivity(SUPPLY_STEP, supply_low[2] + supply_low[3],
                                               supply_high[2] + supply_high[3], nominal[2] + nominal[3])
    offset_supply = ((supply_high[6] + supply_high[7]) - (supply_low[6] + supply_low[7])) / (4 * SUPPLY_STEP)
    pin_gm_id = model.log_slope([host_low[4], nominal[4], host_high[4]], [host_low[1], nominal[1], host_high[1]])

    # the reference law is one stack shape: take the mean of the two ends at one current
    ref_current = 0.5 * (current_a + current_b)
    gates = 0.5 * (reference[:, 2] + reference[:, 3])
    currents = 0.5 * (reference[:, 0] + reference[:, 1])
    ref_gate, ref_slope, ref_curvature = model.reference_law(currents, gates, ref_current)

    # sink law at the taps, each lane's tap less its share of the sag
    sag = model.sag_factors(fractions) * model.gate_current(ends[0][1], ends[0][2]) * string_ohm
    sink = core["sink"]
    centre = sink[len(GATE_STEPS_MV) // 2][0]
    taps = (sink[:, :1] - sag[None, :]).ravel()
    currents = sink[:, 1:].ravel()
    sink_current, sink_gm_id, sink_curvature = model.sink_law(taps, currents, centre)
    output = core["output"]
    sink_conductance = model.relative_sensitivity(OUTPUT_STEP, output[0][1:].mean(), output[2][1:].mean(),
                                                  output[1][1:].mean())

    parameters = {
        "pin_current": host, "pin_voltage": nominal[4], "pin_gm_id": pin_gm_id,
        "mirror_a": mirror_a, "mirror_b": mirror_b, "mirror_supply": mirror_supply, "vdd_fit": vdd,
        "ref_current": ref_current, "ref_gate": ref_gate, "ref_slope": ref_slope, "ref_curvature": ref_curvature,
        "offset_a": nominal[6], "offset_b": nominal[7], "offset_supply": offset_supply,
        "string_ohm": string_ohm, "gate_current": model.gate_current(ends[0][1], ends[0][2]),
        "sink_current": sink_current, "sink_gate": centre, "sink_gm_id": sink_gm_id,
        "sink_curvature": sink_curvature, "sink_output": 0.6, "sink_conductance": sink_conductance,
        "supply_current": nominal[8] - host, "en_threshold": vdd / 2,
        # the middle generator, from the run with MID high
        "mirror_m": middle[13] / middle[1], "offset_m": middle[14], "fraction_m": fraction_m,
        "supply_current_m": middle[8] - nominal[8],
    }
    parameters.update({f"fraction{k}": value for k, value in enumerate(fractions)})
    # the three references' own stack laws, printed against the shared one
    checks = {"ref_gate_a": gate_a0, "ref_gate_b": gate_b0, "ref_gate_m": gate_m0, "ref_slope_a": slope_a,
              "ref_slope_b": slope_b, "ref_slope_m": slope_m, "vcas": nominal[5]}
    return parameters, checks


def model_lanes(folder, parameters, gradient_v, vdd, mid_on):
    osdi = deck.ROOT / "build" / "kurib.osdi"
    if not osdi.is_file():
        raise model.FitError(f"no compiled model at {osdi} (make model)")
    ports = "VDD VSS EN IREF " + " ".join(f"OUT{k}" for k in range(LANES)) + " MID"
    body = [f".param vdd = {vdd}", f".param mid_on = {mid_on}",
            f".subckt kurib {ports}", f"nfit {ports} kurib_fit gradient={gradient_v}",
            model.model_card("kurib_fit", parameters), ".ends kurib",
            f".include {deck.ROOT / 'benches' / 'host.spice'}", f".include {deck.ROOT / 'benches' / 'lanes.spice'}",
            "ven en_source 0 {vdd}", "ren en_source en 1k", ".control", "op"] + gradient.lane_reads() + [".endc"]
    log = deck.run(folder, "model_lanes", "Kurib model, lane currents\n" + "\n".join(body) + "\n.end\n")
    return [deck.figure(log, f"lane{k}_ua") for k in range(LANES)]


def transistor_lanes(header, cells, folder, shift_mv, count):
    body, _ = gradient.lane_deck(cells, TOP, shift_mv, count=count)
    log = deck.run(folder, "model_transistors", deck.compose("Kurib lanes on transistors", header, cells, TOP, body))
    return [deck.figure(log, f"lane{k}_ua") for k in range(LANES)]


def main():
    arguments = gradient.stack_arguments(__doc__)

    header, cells, folder = deck.signoff_inputs()
    shift_mv = gradient.gradient_mv()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise model.FitError("SIGNOFF_VDD is not set")
    # the fit covers both modes; the model and the transistors are compared in the mode of the run
    mid_on = int(deck.middle_on(header))

    parameters, checks = fit(header, cells, folder, vdd, arguments.stacks)
    predicted = model_lanes(folder, parameters, shift_mv / 1000, vdd, mid_on)
    measured = transistor_lanes(header, cells, folder, shift_mv, arguments.stacks)
    worst, lane = model.worst_difference(predicted, measured)

    for k in range(LANES):
        print(f"lane{k}_model_ua = {predicted[k]:.5f}")
        print(f"lane{k}_transistor_ua = {measured[k]:.5f}")
    print(f"worst_lane_diff_ua = {worst:.5f}")
    print(f"worst_lane = {lane}")
    print(f"mid_on = {mid_on}")
    for name, value in {**parameters, **checks}.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "model.py")
