#!/usr/bin/env python3
"""Long sweeps of the Verilog-A model (gradient, bowed profile, supply, mismatch, lane currents at each corner)."""
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kurib import deck, headroom, mismatch, model, netlist, sweeps  # noqa: E402
from kurib import lanes as lane_figures  # noqa: E402

ROOT = deck.ROOT
RESULTS = ROOT / "doc" / "sweeps"
PLOTS = ROOT / "doc" / "plots"
WORK = ROOT / "build" / "sweeps"
OSDI = ROOT / "build" / "kurib.osdi"
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
CONFIG = "signoff/kurib.toml"
CORNERS = ("tt", "ss_1v08_m40", "ff_1v32_105")
ROW_UM = 900.0

FIT_GRADIENT_MV = 22.0
LIMIT_PCT = 1.0
BOW_LIMIT_PCT = 0.5
MISMATCH_LIMIT = 0.015
GRADIENTS_MV = sorted(set(range(-50, 51, 5)) | set(range(-4, 5)) | {-22, 22})
TRANSISTOR_GRADIENTS_MV = (-50, -22, 22, 50)
TRANSISTOR_SUPPLIES_V = (1.08, 1.2, 1.32)
BOWS_MV = list(range(-10, 11))
PLOT_BOW_MV = 5
TRANSISTOR_BOW_GRADIENTS_MV = (22, -22)
SUPPLIES_V = [round(1.08 + 0.02 * k, 2) for k in range(13)]
SAMPLES = 10_000
TRANSISTOR_SAMPLES = 30
SEED = 1
# The sweep fixture must give the model bench's own model currents, to the bench's printed digits.
FIXTURE_UA = 0.002


class RunError(RuntimeError):
    pass


@dataclass
class Fit:
    corner: str
    run: Path
    parameters: dict
    bench: np.ndarray


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/sweeps", ":!doc/plots"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def signoff_sim(arguments, out):
    command = ["signoff", "sim", CONFIG, *arguments, "-j", "2", "--out", str(out.relative_to(ROOT))]
    text = " ".join(command)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{out.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RunError(f"`{text}` exited {done.returncode}: {last[0]}")
    return text


def fit_command(corner):
    return (f"signoff sim {CONFIG} model --corner {corner} --at gradient_mv={FIT_GRADIENT_MV:g} -j 2 "
            f"--out build/sweeps/model_{corner}")


FITS = {}


def fit(corner):
    """Model parameters from the model bench at one corner, run once per make sweeps."""
    if corner not in FITS:
        try:
            out = WORK / f"model_{corner}"
            signoff_sim(["model", "--corner", corner, "--at", f"gradient_mv={FIT_GRADIENT_MV:g}"], out)
            run = out / "spec" / "model" / f"{corner}_gradient_mv_{FIT_GRADIENT_MV:.1f}"
            log_path = run / "command.log"
            if not log_path.is_file():
                raise RunError(f"the model bench left no log at {log_path.relative_to(ROOT)}")
            log = log_path.read_text()
            card, _ = sweeps.model_parameters((ROOT / "model" / "kurib.va").read_text())
            FITS[corner] = Fit(corner, run, sweeps.read_fit(log, card), sweeps.bench_lanes(log))
        except Exception as error:
            FITS[corner] = RunError(f"the model fit at {corner} failed: {error}")
    if isinstance(FITS[corner], Exception):
        raise FITS[corner]
    return FITS[corner]


def parameter_lines(found):
    lines = [f"# Model parameters fitted at {found.corner} (model bench log "
             f"{(found.run / 'command.log').relative_to(ROOT)}):"]
    lines += [f"#   {name} = {value:.10g}" for name, value in found.parameters.items()]
    return lines


def fixture_check(found, currents):
    """Largest difference of the sweep fixture's lanes from the model bench's model lanes at its gradient."""
    difference, lane = model.worst_difference(currents, found.bench)
    if difference > FIXTURE_UA:
        raise RunError(f"the sweep fixture is {difference:.4f} uA from the model bench's lane {lane} at {found.corner}")
    return difference


def transistor_gradient(name, gradients_mv, supplies_v=None):
    """Lane currents and worst deviation from the transistor gradient bench at tt, per point."""
    arguments = ["gradient", "--corner", "tt", "--at", "gradient_mv=" + ",".join(f"{g:g}" for g in gradients_mv)]
    if supplies_v:
        arguments += ["--at", "vdd=" + ",".join(f"{v:g}" for v in supplies_v)]
    out = WORK / name
    command = signoff_sim(arguments, out)
    found = {}
    for g in gradients_mv:
        for v in supplies_v or [None]:
            folder = f"tt_gradient_mv_{float(g):.1f}" + (f"_vdd_{v:g}" if v is not None else "")
            log = out / "spec" / "gradient" / folder / "command.log"
            if not log.is_file():
                raise RunError(f"the gradient bench left no {log.relative_to(ROOT)}")
            text = log.read_text()
            lanes = np.array([deck.figure(text, f"lane{k}_ua") for k in range(sweeps.LANES)])
            found[(g, v)] = (lanes, deck.figure(text, "worst_dev_pct"))
    return command, found


def positions_um(found):
    return np.array([found.parameters[f"fraction{k}"] * ROW_UM for k in range(sweeps.LANES)])


def table(header, rows):
    widths = [max(len(str(h)), *(len(str(r[k])) for r in rows)) for k, h in enumerate(header)]
    lines = ["  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip()]
    lines += ["  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows]
    return lines


def lane_header():
    return [f"lane{k}_ua" for k in range(sweeps.LANES)]


def crossing_text(crossing, at_zero, swept, limit=LIMIT_PCT):
    if at_zero >= limit:
        return f"above {limit:g}% over the whole sweep ({at_zero:.2f}% with no {swept})"
    if crossing == (None, None):
        return f"stays below {limit:g}% over the whole sweep"
    sides = [f"{value:+.2f} mV" if value is not None else "nowhere on that side" for value in crossing]
    return f"reaches {limit:g}% at a {swept} of {sides[0]} and {sides[1]}"


def new_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    return figure, axes


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=100)
    plt.close(figure)


# gradient sweep

def gradient_sweep():
    found = fit("tt")
    vdd = found.parameters["vdd_fit"]
    modes = ((1, "interpolation"), (0, "reference A only"))
    points = [sweeps.Point(vdd, {"gradient": g / 1000, "interpolation": mode}) for mode, _ in modes
              for g in GRADIENTS_MV]
    currents = sweeps.run_points(WORK, "gradient", found.parameters, points, OSDI)
    worst, lane = sweeps.worst_rows(currents)
    count = len(GRADIENTS_MV)
    check = fixture_check(found, currents[GRADIENTS_MV.index(22)])
    command, transistors = transistor_gradient("gradient_tt", TRANSISTOR_GRADIENTS_MV)

    rows, summary = [], []
    for m, (mode, label) in enumerate(modes):
        part = slice(m * count, (m + 1) * count)
        crossing = sweeps.level_crossing(GRADIENTS_MV, worst[part], LIMIT_PCT)
        summary.append(f"# {label}: {crossing_text(crossing, worst[part][GRADIENTS_MV.index(0)], 'gradient')}.")
        for g, w, k, row in zip(GRADIENTS_MV, worst[part], lane[part], currents[part]):
            rows.append([f"{g:+d}", "on" if mode else "off", f"{w:.4f}", k] + [f"{c:.4f}" for c in row])
    for g in TRANSISTOR_GRADIENTS_MV:
        row, w = transistors[(g, None)]
        rows.append([f"{g:+d}", "transistors", f"{w:.4f}", lane_figures.worst_deviation_pct(row)[1]]
                    + [f"{c:.4f}" for c in row])
    at = {(mode, g): worst[m * count + GRADIENTS_MV.index(g)] for m, (mode, _) in enumerate(modes)
          for g in TRANSISTOR_GRADIENTS_MV}

    figure, axes = new_figure()
    shown = np.array(GRADIENTS_MV) != 0
    axes.semilogy(np.array(GRADIENTS_MV), worst[:count], "o-", ms=3, label="model, interpolation")
    axes.semilogy(np.array(GRADIENTS_MV)[shown], worst[count:][shown], "s--", ms=3,
                  label="model, every lane on reference A")
    axes.semilogy(TRANSISTOR_GRADIENTS_MV, [transistors[(g, None)][1] for g in TRANSISTOR_GRADIENTS_MV], "kD",
                  ms=5, label="transistors (gradient bench), interpolation")
    axes.axhline(LIMIT_PCT, color="red", lw=1, label="specification limit, 1%")
    axes.set_xlabel("threshold gradient, end to end (mV)")
    axes.set_ylabel("worst lane deviation from lane mean (%)")
    axes.set_title("Worst lane at tt: Verilog-A model and transistors", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_ylim(0.02, 100)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    save(figure, "gradient_sweep.png")

    lines = parameter_lines(found) + [
        "#",
        f"# Model lanes at tt, {vdd:g} V, outputs at 0.6 V, under a linear threshold gradient along the row,",
        "# with interpolation (on) and with every lane gate on reference A's gate (off). The specification's",
        "# limit is 1% at +22 and -22 mV, on transistors.",
        f"# The +22 mV point with interpolation is within {check:.4f} uA of the model bench's own model lanes.",
        f"# Rows marked transistors come from `{command}`",
        "# (every drawn cell extracted), which shifts every main and cascode device.",
        "#",
        "# Worst deviation (%)        " + "".join(f"{g:>+6d} mV" for g in TRANSISTOR_GRADIENTS_MV),
    ]
    for mode, label in modes:
        lines.append(f"# model, {label:<19}" + "".join(f"{at[(mode, g)]:>9.4f}" for g in TRANSISTOR_GRADIENTS_MV))
    lines.append(f"# {'transistors':<26}" + "".join(f"{transistors[(g, None)][1]:>9.4f}"
                                                     for g in TRANSISTOR_GRADIENTS_MV))
    tilt = {g: transistors[(g, None)][0][-1] - transistors[(g, None)][0][0] for g in TRANSISTOR_GRADIENTS_MV}
    lines += summary + [
        "# The model moves the taps by exactly the linear profile, so with interpolation its lanes do not",
        "# change with the gradient at all, and what its worst deviation shows is the sag of the sinks' gate",
        "# current along the string. The transistors' worst deviation hardly changes either, but their lanes",
        "# tilt along the row with the gradient, which the model does not have. Lane 7 less lane 0, transistors:",
        "#   " + ", ".join(f"{tilt[g]:+.4f} uA at {g:+d} mV" for g in TRANSISTOR_GRADIENTS_MV),
        "#",
    ]
    lines += table(["gradient_mv", "interpolation", "worst_dev_pct", "worst_lane"] + lane_header(), rows)
    return "\n".join(lines) + "\n"


# bowed threshold profile

def transistor_bow():
    """Worst lane of the transistor bow bench at tt, each mode, PLOT_BOW_MV and both gradient signs."""
    found, commands = {}, []
    for mode in ("two", "three"):
        out = WORK / f"bow_tt_{mode}"
        arguments = ["bow", "--corner", "tt", "-D", f"mode={mode}", "--at", f"bow_mv={PLOT_BOW_MV:g}",
                     "--at", "gradient_mv=" + ",".join(f"{g:g}" for g in TRANSISTOR_BOW_GRADIENTS_MV)]
        commands.append(signoff_sim(arguments, out))
        for g in TRANSISTOR_BOW_GRADIENTS_MV:
            tokens = (f"_gradient_mv_{float(g):.1f}", f"_bow_mv_{float(PLOT_BOW_MV):.1f}")
            runs = [run for run in (out / "spec" / "bow").glob("tt_*") if all(token in run.name for token in tokens)]
            if len(runs) != 1:
                raise RunError(f"{len(runs)} bow runs at {g:+g} mV in {out.relative_to(ROOT)}, not one")
            log = runs[0] / "command.log"
            if not log.is_file():
                raise RunError(f"the bow bench left no {log.relative_to(ROOT)}")
            text = log.read_text()
            lanes = np.array([deck.figure(text, f"lane{k}_ua") for k in range(sweeps.LANES)])
            found[(mode == "three", g)] = (lanes, deck.figure(text, "worst_dev_pct"))
    return commands, found


def bow_sweep():
    found = fit("tt")
    vdd = found.parameters["vdd_fit"]
    # (interpolation, gradient in mV, MID high)
    cases = [(1, 0, False), (1, 0, True), (0, 0, False), (1, 22, False), (1, 22, True), (0, 22, False)]
    points = [sweeps.Point(vdd, {"gradient": g / 1000, "bow": b / 1000, "interpolation": interpolation}, mid)
              for interpolation, g, mid in cases for b in BOWS_MV]
    currents = sweeps.run_points(WORK, "bow", found.parameters, points, OSDI)
    worst, lane = sweeps.worst_rows(currents)
    count = len(BOWS_MV)

    def label(interpolation, mid):
        return ("three-point" if mid else "two-point") if interpolation else "reference A only"

    rows, summary, plotted, curves = [], [], {}, {}
    for c, (interpolation, g, mid) in enumerate(cases):
        part = slice(c * count, (c + 1) * count)
        name = f"{label(interpolation, mid)}, {g:+d} mV gradient"
        at_zero = worst[part][BOWS_MV.index(0)]
        crossing = sweeps.level_crossing(BOWS_MV, worst[part], LIMIT_PCT)
        text = crossing_text(crossing, at_zero, "bow")
        if mid:
            half = sweeps.level_crossing(BOWS_MV, worst[part], BOW_LIMIT_PCT)
            text += f"; {crossing_text(half, at_zero, 'bow', BOW_LIMIT_PCT)}"
        summary.append(f"# {name}: {text}.")
        plotted[(interpolation, g, mid)] = currents[c * count + BOWS_MV.index(PLOT_BOW_MV)]
        curves[(interpolation, g, mid)] = worst[part]
        for b, w, k, row in zip(BOWS_MV, worst[part], lane[part], currents[part]):
            rows.append([f"{b:+d}", f"{g:+d}", label(interpolation, mid).replace(" ", "_"), f"{w:.4f}", k]
                        + [f"{v:.4f}" for v in row])
    at_plot = {key: lane_figures.worst_deviation_pct(row)[0] for key, row in plotted.items()}
    commands, transistors = transistor_bow()
    for (mid, g), (row, w) in sorted(transistors.items()):
        rows.append([f"{PLOT_BOW_MV:+d}", f"{g:+d}", f"transistors_{'three' if mid else 'two'}-point", f"{w:.4f}",
                     lane_figures.worst_deviation_pct(row)[1]] + [f"{v:.4f}" for v in row])

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    x = positions_um(found)
    # The reference-A-only lanes under the gradient span 12%, so they stay in the table only.
    styles = {(1, 0, False): ("o-", 6, "two-point"), (1, 0, True): ("s-", 5, "three-point"),
              (0, 0, False): ("^--", 4, "reference A only"), (1, 22, True): ("v:", 4, "three-point, +22 mV")}
    for key, (style, size, name) in styles.items():
        left.plot(x, plotted[key], style, ms=size, label=name)
    left.set_xlabel("lane position along the row (um)")
    left.set_ylabel("lane current (uA)")
    left.set_title(f"lanes under a {PLOT_BOW_MV} mV bow", fontsize=9)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    for key, (style, name) in {(1, 0, False): ("o-", "two-point"), (1, 0, True): ("s-", "three-point"),
                               (1, 22, True): ("v:", "three-point, +22 mV")}.items():
        right.plot(BOWS_MV, curves[key], style, ms=3, label=name)
    for mid, marker in ((False, "kD"), (True, "ks")):
        right.plot([PLOT_BOW_MV] * len(TRANSISTOR_BOW_GRADIENTS_MV),
                   [transistors[(mid, g)][1] for g in TRANSISTOR_BOW_GRADIENTS_MV], marker, ms=5, mfc="none",
                   label=f"transistors, {'three' if mid else 'two'}-point, +-22 mV")
    right.axhline(BOW_LIMIT_PCT, color="red", lw=1, ls="--", label=f"bow row, {BOW_LIMIT_PCT:g}%")
    right.axhline(LIMIT_PCT, color="red", lw=1, label=f"gradient row, {LIMIT_PCT:g}%")
    right.set_xlabel("bow at the middle of the row (mV)")
    right.set_ylabel("worst lane from lane mean (%)")
    right.set_title("worst lane against the bow", fontsize=9)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle("Verilog-A model at tt: a bowed threshold profile in both modes", fontsize=10)
    save(figure, "bow.png")

    lines = parameter_lines(found) + [
        "#",
        f"# Model lanes at tt, {vdd:g} V, with a bowed threshold profile, bow * 4 x (1 - x) at string position x,",
        "# which is zero at both end references, alone and on top of a +22 mV linear gradient.",
        "# With MID low (two-point) the string corrects only the straight line between the two ends, so the",
        "# bow is left in the lane currents, as it is with every lane on reference A. With MID high",
        "# (three-point) reference M at the middle of the row takes the full bow, and each half of the string",
        "# leaves only the part of the bow that a straight line over half the row misses, about a quarter.",
        f"# At a {PLOT_BOW_MV} mV bow the worst lane is "
        + ", ".join(f"{at_plot[(1, 0, mid)]:.4f}% {'three' if mid else 'two'}-point" for mid in (False, True))
        + f" (no gradient), and {at_plot[(1, 22, True)]:.4f}% three-point at +22 mV.",
        f"# The bow row asks for at most {BOW_LIMIT_PCT:g}% in the three-point mode at a 5 mV bow and 22 mV"
        " gradient, on transistors.",
        "# Rows marked transistors come from the bow bench, which shifts every main and cascode device:",
    ] + [f"#   `{command}`" for command in commands] + [
        "# Worst deviation (%), transistors at a "
        f"{PLOT_BOW_MV} mV bow: " + ", ".join(f"{transistors[(mid, g)][1]:.4f} {'three' if mid else 'two'}-point at"
                                                f" {g:+d} mV" for mid in (False, True)
                                                for g in TRANSISTOR_BOW_GRADIENTS_MV) + ".",
    ] + summary + ["#"]
    lines += table(["bow_mv", "gradient_mv", "mode", "worst_dev_pct", "worst_lane"] + lane_header(), rows)
    return "\n".join(lines) + "\n"


# supply

def supply_sweep():
    found = fit("tt")
    points = [sweeps.Point(v, {"gradient": FIT_GRADIENT_MV / 1000}) for v in SUPPLIES_V]
    currents = sweeps.run_points(WORK, "supply", found.parameters, points, OSDI)
    worst, lane = sweeps.worst_rows(currents)
    errors = [lane_figures.worst_error_pct(row, 100.0) for row in currents]
    mean = currents.mean(axis=1)
    check = fixture_check(found, currents[SUPPLIES_V.index(round(found.parameters["vdd_fit"], 2))])
    command, transistors = transistor_gradient("supply_tt", [FIT_GRADIENT_MV], TRANSISTOR_SUPPLIES_V)

    rows = [["model", f"{v:.2f}", f"{m:.4f}", f"{w:.4f}", k, f"{e[0]:.4f}", e[1]] + [f"{c:.4f}" for c in row]
            for v, m, w, k, e, row in zip(SUPPLIES_V, mean, worst, lane, errors, currents)]
    measured = []
    for v in TRANSISTOR_SUPPLIES_V:
        row, w = transistors[(FIT_GRADIENT_MV, v)]
        error = lane_figures.worst_error_pct(row, 100.0)
        measured.append((row.mean(), w, error[0]))
        rows.append(["transistors", f"{v:.2f}", f"{row.mean():.4f}", f"{w:.4f}",
                     lane_figures.worst_deviation_pct(row)[1], f"{error[0]:.4f}", error[1]]
                    + [f"{c:.4f}" for c in row])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(SUPPLIES_V, mean, "o-", ms=3, label="model")
    top.plot(TRANSISTOR_SUPPLIES_V, [m[0] for m in measured], "kD", ms=5, label="transistors")
    top.set_ylabel("lane mean (uA)")
    top.ticklabel_format(axis="y", useOffset=False)
    top.set_title("Lanes at tt, +22 mV gradient: Verilog-A model (linear in supply) and transistors", fontsize=9)
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7)
    bottom.plot(SUPPLIES_V, worst, "o-", ms=3, label="model, worst deviation from lane mean")
    bottom.plot(SUPPLIES_V, [e[0] for e in errors], "s--", ms=3, label="model, worst error from 100 uA")
    bottom.plot(TRANSISTOR_SUPPLIES_V, [m[1] for m in measured], "kD", ms=5, label="transistors, deviation")
    bottom.plot(TRANSISTOR_SUPPLIES_V, [m[2] for m in measured], "kx", ms=6, label="transistors, error")
    bottom.set_xlabel("supply (V)")
    bottom.set_ylabel("%")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, ncol=2)
    save(figure, "supply.png")

    p = found.parameters
    apart = max(abs(m[0] - mean[SUPPLIES_V.index(v)]) for v, m in zip(TRANSISTOR_SUPPLIES_V, measured))
    lines = parameter_lines(found) + [
        "#",
        "# Model lanes at tt (process and temperature), +22 mV gradient with interpolation, supply swept.",
        "# The model's supply dependence is linear: mirror_supply and offset_supply come from the fit's",
        f"# supply steps of 50 mV either side of {p['vdd_fit']:g} V, so this sweep extrapolates them up to 70 mV",
        "# past those steps and shows no curvature that the transistors may have there.",
        f"# At {p['vdd_fit']:g} V the lanes are within {check:.4f} uA of the model bench's own model lanes.",
        f"# Model: lane mean from {mean.min():.4f} to {mean.max():.4f} uA, worst deviation at most {worst.max():.4f}%,",
        f"# worst error from 100 uA at most {max(e[0] for e in errors):.4f}%. Lanes 0 and 7 carry the same model",
        "# current to the printed digits, so the worst lane flips between them.",
        f"# Rows marked transistors come from `{command}`",
        "# (every drawn cell extracted). Their lane mean is within "
        f"{apart:.4f} uA of the model's at {', '.join(f'{v:g}' for v in TRANSISTOR_SUPPLIES_V)} V.",
        "#",
    ]
    lines += table(["source", "vdd_v", "mean_ua", "worst_dev_pct", "worst_lane", "worst_error_pct", "error_lane"]
                   + lane_header(), rows)
    return "\n".join(lines) + "\n"


# mismatch

def device_size(path, circuit, name):
    found = netlist.read_file(path).get(circuit)
    if found is None:
        raise RunError(f"{path.relative_to(ROOT)} holds no {circuit}")
    matches = [i for i in found.instances if i.name == name]
    if len(matches) != 1:
        raise RunError(f"{circuit} holds {len(matches)} instances named {name}, not one")
    device = matches[0]
    polarity = device.model.rsplit("_", 1)[-1]
    return polarity, netlist.number(device.params["w"]) * 1e6, netlist.number(device.params["l"]) * 1e6


def buffer_operating_point(found):
    """Both buffers' first-stage devices at one transistor operating point of the whole circuit."""
    devices = [d for side in mismatch.BUFFER_SIDES for d in side]
    sizes = {d: device_size(ROOT / "cells" / "kurib_buffer.spice", "kurib_buffer", d) for d in devices}
    top = netlist.read_file(ROOT / "cells" / "kurib.spice")["kurib"]
    buffers = {end: f"xbuffer_{end}" for end in ("a", "b")}
    for name in buffers.values():
        if not any(i.name == name and i.model == "kurib_buffer" for i in top.instances):
            raise RunError(f"cells/kurib.spice has no kurib_buffer named {name}")

    # an extracted buffer has numbered fingers, found by the nets of each schematic device and summed
    try:
        fingers = {d: headroom.fingers_of(netlist.read_file(ROOT / "cells" / "kurib_buffer.spice"),
                                          netlist.read_file(found.run / "cells.spice"), "kurib_buffer", d)
                   for d in devices}
    except headroom.HeadroomError as error:
        raise RunError(str(error)) from error

    kit = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    control = [f"pre_osdi {KIT_OSDI / name}" for name in kit]
    control += ["set num_threads=1", "set numdgt=10", "op"]
    for end, buffer in buffers.items():
        for device in devices:
            for quantity in mismatch.OPERATING_POINT:
                terms = [f"@n.xdut.{buffer}.{finger}.nsg13_lv_{sizes[device][0]}[{quantity}]"
                         for finger in fingers[device]]
                control += [f"let value = {' + '.join(terms)}", f"echo \"{end}_{device}_{quantity} = $&value\""]
    text = "\n".join([
        "Kurib buffer operating point for the offset sigma",
        f".include {found.run / 'header.spice'}", f".include {found.run / 'cells.spice'}",
        f".include {ROOT / 'cells' / 'kurib.spice'}", f".include {ROOT / 'benches' / 'host.spice'}",
        f".include {ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
        ".control", *control, ".endc", ".end", ""])
    log = deck.run(WORK, "buffer_op", text)
    points = {end: {d: {q: deck.figure(log, f"{end}_{d}_{q}") for q in mismatch.OPERATING_POINT} for d in devices}
              for end in buffers}
    return sizes, points


def transistor_samples():
    out = WORK / "mismatch_tt"
    signoff_sim(["mismatch", "--corner", "tt", "--samples", str(TRANSISTOR_SAMPLES)], out)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise RunError(f"the mismatch run left no {values.relative_to(ROOT)}")
    sigma = sweeps.transistor_sigmas(values.read_text())
    samples = []
    for n in range(1, TRANSISTOR_SAMPLES + 1):
        log = out / "spec" / "mismatch" / f"tt_sample_{n}" / "run.log"
        if not log.is_file():
            raise RunError(f"the mismatch run left no {log.relative_to(ROOT)}")
        samples.append([deck.figure(log.read_text(), f"lane{k}_ua") for k in range(sweeps.LANES)])
    return sigma, np.array(samples)


def mismatch_first_line():
    return (f"{generator()}; parameters from `{fit_command('tt')}`; transistor samples from `signoff sim "
            f"{CONFIG} mismatch --corner tt --samples {TRANSISTOR_SAMPLES} -j 2 --out build/sweeps/mismatch_tt`")


def mismatch_sweep():
    found = fit("tt")
    p = found.parameters
    sizes, points = buffer_operating_point(found)
    offsets = [mismatch.buffer_offset_sigma(sizes, points[end]) for end in ("a", "b")]

    core = ROOT / "cells" / "kurib_core.spice"
    bias = ROOT / "cells" / "kurib_bias.spice"
    stack_size = device_size(core, "kurib_core", "xmain_0")
    for name in ("xmain_ra", "xmain_rb", "xmain_rm", *(f"xmain_{k}" for k in range(sweeps.LANES))):
        if device_size(core, "kurib_core", name) != stack_size:
            raise RunError(f"{name} in kurib_core is not the size of xmain_0")
    mirror_size = device_size(bias, "kurib_bias", "xmain_in")
    for name in ("xmain_ra", "xmain_rb"):
        if device_size(bias, "kurib_bias", name) != mirror_size:
            raise RunError(f"{name} in kurib_bias is not the size of xmain_in")
    stack = mismatch.device_sigmas(*stack_size)
    mirror = mismatch.device_sigmas(*mirror_size)

    rng = np.random.default_rng(SEED)
    shifts = mismatch.instance_shifts(rng, SAMPLES, p, stack, mirror, offsets)
    names = list(shifts)
    instances = [sweeps.Point(p["vdd_fit"], {name: shifts[name][i] for name in names}) for i in range(SAMPLES)]
    currents = sweeps.run_points(WORK, "mismatch", p, instances, OSDI, chunk=2500, workers=2)

    model_sigma = sweeps.sigma_over_mean(currents)
    low, high = sweeps.set_sigma_range(currents, TRANSISTOR_SAMPLES)
    worst, worst_lane = sweeps.worst_rows(currents)
    transistor_sigma, transistor = transistor_samples()
    transistor_worst, _ = sweeps.worst_rows(transistor)

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100,
                                         gridspec_kw={"width_ratios": [1.2, 1]})
    lanes = np.arange(sweeps.LANES)
    left.errorbar(lanes - 0.1, 100 * model_sigma, yerr=[100 * (model_sigma - low), 100 * (high - model_sigma)],
                  fmt="o", ms=4, capsize=3, label=f"model, {SAMPLES} (bars: sets of {TRANSISTOR_SAMPLES})")
    left.plot(lanes + 0.1, 100 * transistor_sigma, "s", ms=4, label=f"transistors, {TRANSISTOR_SAMPLES}")
    left.axhline(100 * MISMATCH_LIMIT, color="red", lw=1, label="specification limit")
    left.set_xlabel("lane")
    left.set_ylabel("lane current sigma / mean (%)")
    left.set_ylim(0, 1.7)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7, loc="lower center")
    right.hist(worst, bins=60, density=True, alpha=0.7, label="model")
    right.plot(transistor_worst, np.zeros_like(transistor_worst), "|", color="black", ms=12, label="transistors")
    right.set_xlabel("worst lane from lane mean (%)")
    right.set_ylabel("density")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle("Mismatch at tt: Verilog-A model and transistor samples", fontsize=10)
    save(figure, "mismatch.png")

    gain = p["sink_gm_id"]
    lines = parameter_lines(found) + [
        "#",
        f"# {SAMPLES} model samples at tt, {p['vdd_fit']:g} V, no gradient, interpolation on, numpy default_rng"
        f" seed {SEED}.",
        "# Each sample draws, from the kit's single-device mismatch figures (delvto 3.9 mV um NMOS and 2.2 mV um",
        "# PMOS, factuo 0.5% um and 0.33% um, over sqrt(W L), and the library's own 4 nm W and 2 nm L draws",
        "# taken as current-factor errors):",
        f"#   each lane's and each reference's main device, {stack_size[0]} {stack_size[1]:g} x {stack_size[2]:g} um:"
        f" threshold sigma {1e3 * stack[0]:.4f} mV,",
        f"#     current factor sigma {100 * stack[1]:.4f}%; a lane's factor error f becomes"
        f" shiftK = dvt - f / sink_gm_id ({gain:.4g} 1/V),",
        f"#     a reference's becomes shift_a or shift_b = dvt - f * ref_slope ({p['ref_slope']:.4g} V)",
        f"#   the mirror input and both reference copies in kurib_bias, {mirror_size[0]} {mirror_size[1]:g} x"
        f" {mirror_size[2]:g} um: threshold sigma {1e3 * mirror[0]:.4f} mV,",
        f"#     current factor sigma {100 * mirror[1]:.4f}%; mirror_shift = mirror_a (pin_gm_id (dvt_in - dvt_copy)"
        " + f_copy - f_in),",
        f"#     with pin_gm_id {p['pin_gm_id']:.4g} 1/V. Both copies share the input device.",
        f"#   each buffer's input offset, offset_shift_a and _b: sigma {1e3 * offsets[0]:.4f} and"
        f" {1e3 * offsets[1]:.4f} mV",
        "# Cascodes, the VCAS branch, the string resistors and the buffers' tails, second stages and bias copies",
        "# are not drawn. With no gradient the string ends are within a few millivolts of each other, so a",
        "# string resistor's error moves no tap by more than that error times those millivolts.",
        "#",
        "# Buffer offset sigma. Each first-stage device's errors become one gate shift",
        "#   sigma_d^2 = sigma_vt^2 + (sigma_f ids / gm)^2",
        "# and reach the input with the weight k_d = gm_d / gm_input: on each side the input device, the boost",
        "# sink and the mirror load all set the current that the cascode passes to the load, so",
        "#   sigma_offset^2 = sum over both sides of (k_d sigma_d)^2.",
        "# Operating point: transistors at tt, whole circuit with the header and cell netlist of the model run",
        "# above (build/sweeps/buffer_op.log).",
    ]
    rows = []
    for end in ("a", "b"):
        for device in (d for side in mismatch.BUFFER_SIDES for d in side):
            point = points[end][device]
            polarity, w, l = sizes[device]
            threshold, factor = mismatch.device_sigmas(polarity, w, l)
            rows.append([end, device, f"{w:g}", f"{l:g}", f"{1e6 * point['ids']:.4f}", f"{1e6 * point['gm']:.3f}",
                         f"{1e6 * point['gds']:.4f}", f"{1e6 * point['gmb']:.3f}", f"{1e3 * threshold:.4f}",
                         f"{100 * factor:.4f}"])
    header = ["buffer", "device", "w_um", "l_um", "ids_ua", "gm_us", "gds_us", "gmb_us", "sigma_vt_mv", "sigma_f_pct"]
    lines += ["# " + line for line in table(header, rows)]
    outside = [k for k in range(sweeps.LANES) if not low[k] <= transistor_sigma[k] <= high[k]]
    lines += ["#", "# Transistor figures come from the mismatch run named on the first line:"
              f" {TRANSISTOR_SAMPLES} seeded samples",
              "# of the whole circuit at tt, every drawn cell from its extracted layout. Their sigma/mean is signoff's",
              "# (spec/values.csv), and their worst lanes are taken from each sample's lane currents",
              "# (spec/mismatch/tt_sample_N/run.log).",
              f"# Model range: 2.5 to 97.5 percentile of sigma/mean over the {SAMPLES // TRANSISTOR_SAMPLES} sets of"
              f" {TRANSISTOR_SAMPLES} consecutive model samples.",
              f"# The specification's limit is {MISMATCH_LIMIT} sigma/mean for every lane, on transistors.",
              f"# Model sigma/mean {100 * model_sigma.min():.3f} to {100 * model_sigma.max():.3f}% over the lanes,"
              f" transistors {100 * transistor_sigma.min():.3f} to {100 * transistor_sigma.max():.3f}%.",
              "# " + ("Every transistor lane lies within the model's range." if not outside else
                      f"Transistor lanes outside the model's range: {', '.join(map(str, outside))}."), "#"]
    rows = [[k, f"{100 * model_sigma[k]:.4f}", f"{100 * low[k]:.3f} to {100 * high[k]:.3f}",
             f"{100 * transistor_sigma[k]:.4f}", f"{currents[:, k].mean():.4f}", f"{transistor[:, k].mean():.4f}"]
            for k in range(sweeps.LANES)]
    lines += table(["lane", "model_sigma_pct", f"model_{TRANSISTOR_SAMPLES}_sample_range_pct",
                    "transistor_sigma_pct", "model_mean_ua", "transistor_mean_ua"], rows)

    percentiles = (50, 90, 99, 99.9)
    lines += ["", "Worst lane deviation from the lane mean in each sample (%)"]
    rows = [["model", SAMPLES] + [f"{np.percentile(worst, q):.4f}" for q in percentiles]
            + [f"{worst.max():.4f}", f"{100 * np.mean(worst > LIMIT_PCT):.2f}"],
            ["transistors", TRANSISTOR_SAMPLES, f"{np.percentile(transistor_worst, 50):.4f}", "", "", "",
             f"{transistor_worst.max():.4f}", f"{100 * np.mean(transistor_worst > LIMIT_PCT):.2f}"]]
    lines += table(["source", "samples", "median", "p90", "p99", "p99.9", "max", "pct_samples_above_1pct"], rows)
    counts = np.bincount(worst_lane, minlength=sweeps.LANES)
    lines += ["", "Lane that is worst, model samples"]
    lines += table(["lane"] + [str(k) for k in range(sweeps.LANES)], [["samples"] + [str(c) for c in counts]])
    return "\n".join(lines) + "\n"


# lane currents at the corners

def lanes_csv():
    comments, rows = [], ["corner,gradient_mv,lane,current_ua"]
    for corner in CORNERS:
        found = fit(corner)
        points = [sweeps.Point(found.parameters["vdd_fit"], {"gradient": g / 1000}) for g in (22, -22)]
        currents = sweeps.run_points(WORK, f"lanes_{corner}", found.parameters, points, OSDI)
        check = fixture_check(found, currents[0])
        comments += parameter_lines(found)
        comments.append(f"# At +22 mV the lanes are within {check:.4f} uA of the model bench's own model lanes.")
        for g, row in zip((22, -22), currents):
            rows += [f"{corner},{g},{k},{value:.5f}" for k, value in enumerate(row)]
    return "\n".join(comments + rows) + "\n"


def generator():
    return f"generated by scripts/sweeps.py (make sweeps) from the Verilog-A model at {COMMIT}; do not edit"


COMMIT = commit()


def main(argv=None):
    argparse.ArgumentParser(description=__doc__ + " Writes doc/sweeps and doc/plots; run by make sweeps.").parse_args(argv)
    tt = f"{generator()}; parameters from `{fit_command('tt')}`"
    corners = (f"{generator()}; parameters from `signoff sim {CONFIG} model --corner CORNER --at "
               f"gradient_mv={FIT_GRADIENT_MV:g} -j 2 --out build/sweeps/model_CORNER` at {', '.join(CORNERS)}")
    plan = [
        sweeps.Sweep(RESULTS / "gradient.txt", [PLOTS / "gradient_sweep.png"], tt, gradient_sweep),
        sweeps.Sweep(RESULTS / "bow.txt", [PLOTS / "bow.png"], tt, bow_sweep),
        sweeps.Sweep(RESULTS / "supply.txt", [PLOTS / "supply.png"], tt, supply_sweep),
        sweeps.Sweep(RESULTS / "mismatch.txt", [PLOTS / "mismatch.png"], mismatch_first_line(), mismatch_sweep),
        sweeps.Sweep(RESULTS / "lanes_model.csv", [], corners, lanes_csv),
    ]
    failed = sweeps.write_results(plan)
    for sweep in plan:
        print(f"{sweep.path.relative_to(ROOT)}: {'FAILED' if sweep.path.name in failed else 'written'}")
    if failed:
        print(f"sweeps.py: {len(failed)} sweep(s) failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
