#!/usr/bin/env python3
"""The datasheet's plots and figures, from signoff sims of the extracted cells at the three corners."""
import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kurib import deck, lanes, loop, netlist, outres, probe, settle, spectrum, waves  # noqa: E402

CONFIG = "signoff/kurib.toml"
LIMITS = ROOT / "signoff" / "kurib.limits.toml"
TOP = ROOT / "cells" / "kurib.spice"
CORNERS = ("tt", "ss_1v08_m40", "ff_1v32_105")
COLOURS = {"tt": "#333333", "ss_1v08_m40": "#1f77b4", "ff_1v32_105": "#d62728"}
GRADIENTS_MV = (22.0, -22.0)
LANE_COUNT = 8
PITCH_UM = 100.0
EXTRACTED_MARKS = [f"{cell}, extracted by Magic" for cell in ("kurib_core", "kurib_buffer", "kurib_bias", "kurib_shift")]
SIZE_IN = (6.4, 4.2)
DPI = 100
MAX_BYTES = 100_000
SWEEP_LOW_V = 0.2
OUTPUT_V = 0.6
OUTPUT_FIGURES = ("rout_mohm", "rout_lane", "compliance_floor_v", "compliance_ceiling_v", "change_to_vdd_pct")
PINS_DECK = ("iref_v", "iref_disabled_v", "own_ua", "own_disabled_ua", "en_low_pa", "en_high_pa")
PINS_POST = ("en_low_v", "en_switch_v", "en_high_v")


class PlotError(RuntimeError):
    pass


# -- runs ---------------------------------------------------------------------------------------

def corner_supplies():
    """VDD of each sign-off corner, from the locked limits file."""
    corners = {c["name"]: float(c["vdd"]) for c in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise PlotError(f"{LIMITS} has no corner {', '.join(missing)}")
    return {c: corners[c] for c in CORNERS}


def _figures(text):
    """The name=number pairs of one summary line of signoff sim, or None if it is not only those."""
    pairs = {}
    # signoff sim shortens a long line to its first figures and "and N more"
    text = re.sub(r" and \d+ more$", "", text.strip())
    for item in text.split(", "):
        match = re.fullmatch(r"([A-Za-z_][\w]*)=(\S+)", item.strip())
        if not match:
            return None
        try:
            pairs[match[1]] = float(match[2])
        except ValueError:
            return None
    return pairs


class Runs:
    """signoff sim of one bench at every corner (and gradient), and the folders it left."""

    def __init__(self, bench, jobs, gradients=None, base=ROOT / "build" / "plots"):
        self.bench = bench
        self.jobs = jobs
        self.gradients = gradients
        self.out = Path(base) / bench
        self.log = Path(base) / f"{bench}.log"

    @property
    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(CORNERS), "-j", str(self.jobs),
                   "--out", _shown(self.out)]
        if self.gradients:
            command += ["--at", "gradient_mv=" + ",".join(f"{g:g}" for g in self.gradients)]
        return command

    def simulate(self):
        print("+ " + shlex.join(self.command), flush=True)
        self.log.parent.mkdir(parents=True, exist_ok=True)
        done = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-12:])
            raise PlotError(f"signoff sim of {self.bench} exited with {done.returncode}:\n{tail}")

    def folders(self):
        """{(corner, gradient or None): run folder}, each run checked to have passed on the extracted core."""
        if not self.log.is_file():
            raise PlotError(f"no log of signoff sim at {self.log}; run without --no-sim")
        text = self.log.read_text()
        found = {}
        for corner in CORNERS:
            for gradient in self.gradients or (None,):
                at = "" if gradient is None else rf" gradient_mv=([-+.\d]+)"
                lines = [m for m in re.finditer(rf"^{re.escape(self.bench)} {re.escape(corner)}{at}: (.*)$", text, re.M)
                         if gradient is None or float(m[1]) == gradient]
                where = corner if gradient is None else f"{corner} at {gradient:g} mV"
                if len(lines) != 1:
                    raise PlotError(f"{self.log}: {len(lines)} result lines for {self.bench} {where}, not one")
                if _figures(lines[0].groups()[-1]) is None:
                    raise PlotError(f"{self.bench} {where} failed: {lines[0].groups()[-1]}")
                folder = self._folder(corner, gradient)
                cells = folder / "cells.spice"
                if not cells.is_file() or not all(mark in cells.read_text() for mark in EXTRACTED_MARKS):
                    raise PlotError(f"{folder} did not simulate every drawn cell from its extracted layout")
                found[(corner, gradient)] = folder
        return found

    def _folder(self, corner, gradient):
        base = self.out / "spec" / self.bench
        if gradient is None:
            folder = base / corner
        else:
            prefix = f"{corner}_gradient_mv_"
            match = [f for f in base.glob(prefix + "*") if _is_number(f.name[len(prefix):])
                     and float(f.name[len(prefix):]) == gradient]
            if len(match) != 1:
                raise PlotError(f"{len(match)} run folders for {self.bench} {corner} at {gradient:g} mV under {base}")
            folder = match[0]
        if not folder.is_dir():
            raise PlotError(f"no run folder at {folder}")
        return folder


def _shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# -- drawing ------------------------------------------------------------------------------------

def _checked(x, y, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size == 0 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise PlotError(f"{what}: no data, or data that is not finite")
    return x, y


def _save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, not under {MAX_BYTES}")
    print(f"wrote {_shown(path)} ({size // 1024} kB)")


def _figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)


def plot_gradient(currents, path, model=None):
    """Lane currents along the row, one panel per gradient, a line per corner.

    currents maps (corner, gradient_mv) to the eight lane currents in uA; model, if given, maps the
    same keys to the Verilog-A model's lanes, drawn dashed in the corner's colour.
    """
    x = PITCH_UM * np.arange(1, LANE_COUNT + 1)
    figure, axes = _figure(1, len(GRADIENTS_MV), sharey=True)
    for axis, gradient in zip(np.atleast_1d(axes), GRADIENTS_MV):
        for corner in CORNERS:
            if (corner, gradient) not in currents:
                raise PlotError(f"no lane currents for {corner} at {gradient:g} mV")
            _, y = _checked(x, currents[(corner, gradient)], f"gradient {corner} {gradient:g} mV")
            worst, _ = lanes.worst_deviation_pct(y)
            axis.plot(x, y, "o-", color=COLOURS[corner], ms=4, lw=1.2, label=f"{corner} ({worst:.3f}%)")
            if model is not None:
                if (corner, gradient) not in model:
                    raise PlotError(f"no model lane currents for {corner} at {gradient:g} mV")
                _, y = _checked(x, model[(corner, gradient)], f"model {corner} {gradient:g} mV")
                axis.plot(x, y, "x--", color=COLOURS[corner], ms=5, lw=0.8,
                          label="Verilog-A model" if corner == CORNERS[-1] else None)
        axis.set_title(f"{gradient:+g} mV gradient", fontsize=10)
        axis.set_xlabel("lane position (um)")
        axis.set_xticks(x)
        axis.tick_params(axis="x", labelsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, title="corner (worst from mean)", title_fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("lane current (uA)")
    np.atleast_1d(axes)[0].ticklabel_format(axis="y", useOffset=False)
    figure.suptitle("Lane currents under a linear threshold gradient", fontsize=11)
    _save(figure, path)


def plot_startup(records, settled, path):
    """Lane currents against time from EN rising; records maps a corner to (time, currents (lanes, points))."""
    figure, axis = _figure()
    for corner in CORNERS:
        time, currents = records[corner]
        for k, lane in enumerate(currents):
            t, y = _checked(time * 1e6, lane * 1e6, f"startup {corner} lane {k}")
            axis.plot(t, y, color=COLOURS[corner], lw=0.8,
                      label=f"{corner}, settled {settled[corner] * 1e6:.0f} us" if k == 0 else None)
        axis.axvline(settled[corner] * 1e6, color=COLOURS[corner], ls=":", lw=1)
    axis.set_xlabel("time after EN rises through VDD/2 (us)")
    axis.set_ylabel("lane current (uA), all eight lanes")
    axis.set_title("Start-up: lane currents after EN rises (dotted: within 1% for good)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    _save(figure, path)


def plot_loop(loops, path):
    """Each buffer's loop gain; loops maps (corner, buffer) to (frequency, complex gain, unity Hz, margin deg)."""
    figure, (magnitude, phase) = _figure(2, 1, sharex=True)
    styles = {}
    order = {corner: k for k, corner in enumerate(CORNERS)}
    for (corner, buffer), (frequency, gain, unity, margin) in sorted(loops.items(), key=lambda i: (order[i[0][0]], i[0][1])):
        style = styles.setdefault(buffer, ["-", "--", "-."][len(styles) % 3])
        f, db = _checked(frequency, 20 * np.log10(np.abs(gain)), f"loop gain {corner} {buffer}")
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        label = f"{corner} {buffer}: {margin:.1f} deg at {unity / 1e6:.2f} MHz"
        magnitude.semilogx(f, db, style, color=COLOURS[corner], lw=1, label=label)
        phase.semilogx(f, degrees, style, color=COLOURS[corner], lw=1)
    magnitude.axhline(0, color="grey", lw=0.8)
    phase.axhline(-180, color="grey", lw=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Buffer loop gain by double injection (label: phase margin at crossover)", fontsize=10)
    magnitude.legend(fontsize=6.5, loc="lower left", ncol=1)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both", lw=0.5)
    _save(figure, path)


def plot_output(sweeps, figures, path):
    """Lane currents against output voltage, and the lowest-resistance lane against its 0.6 V current.

    sweeps maps a corner to (voltage, currents (points, lanes) in A); figures maps it to the output
    bench's printed figures.
    """
    figure, (whole, band) = _figure(1, 2)
    for corner in CORNERS:
        voltage, currents = sweeps[corner]
        for k in range(currents.shape[1]):
            v, y = _checked(voltage, currents[:, k] * 1e6, f"output {corner} lane {k}")
            whole.plot(v, y, color=COLOURS[corner], lw=0.8, label=corner if k == 0 else None)
        found = figures[corner]
        lane = int(found["rout_lane"])
        change = 100 * (currents[:, lane] / np.interp(OUTPUT_V, voltage, currents[:, lane]) - 1)
        v, y = _checked(voltage, change, f"output {corner} lane {lane}")
        band.plot(v, y, color=COLOURS[corner], lw=1.2,
                  label=f"{corner} lane {lane}: {found['rout_mohm']:.2f} MOhm, "
                        f"{found['compliance_floor_v']:.2f} to {found['compliance_ceiling_v']:.2f} V")
    for level in (-1, 1):
        band.axhline(level, color="grey", ls=":", lw=1)
    band.set_ylim(-3, 3)
    whole.set_title("0.2 V to VDD, all lanes", fontsize=9)
    band.set_title("lowest-Rout lane, change from 0.6 V", fontsize=9)
    for axis in (whole, band):
        axis.set_xlabel("output voltage (V)")
        axis.grid(alpha=0.3)
    whole.set_ylabel("lane current (uA)")
    band.set_ylabel("change (%)")
    whole.legend(fontsize=8, loc="lower right")
    band.legend(fontsize=6.5, loc="upper left", title="Rout at 0.6 V, 1% window", title_fontsize=6.5)
    figure.suptitle("Lane current against output voltage", fontsize=11)
    _save(figure, path)


def plot_noise(spectra, points, path):
    """Lane current noise density; spectra maps a corner to a list of (frequency, density in A/rtHz)."""
    figure, axis = _figure()
    for corner in CORNERS:
        for k, (frequency, density) in enumerate(spectra[corner]):
            f, d = _checked(frequency, density * 1e12, f"noise {corner} lane {k}")
            label = None
            if k == 0:
                label = f"{corner}: " + ", ".join(f"{points[corner][name][0] * 1e12:.3g}" for name in points[corner])
            axis.loglog(f, d, color=COLOURS[corner], lw=0.8, label=label)
        for name, hertz in spectrum.DATASHEET_POINTS.items():
            axis.plot(hertz, points[corner][name][0] * 1e12, "o", color=COLOURS[corner], ms=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("lane current noise (pA/rtHz), all lanes")
    axis.set_title("Lane current noise density", fontsize=10)
    axis.grid(alpha=0.3, which="both", lw=0.5)
    axis.legend(fontsize=8, title="worst lane at 1 kHz, 1 MHz (pA/rtHz)", title_fontsize=8)
    _save(figure, path)


# -- the plots from the runs --------------------------------------------------------------------

def gradient_data(folders, name="lane{k}_ua"):
    currents = {}
    for (corner, gradient), folder in folders.items():
        log = (folder / "command.log")
        if not log.is_file():
            raise PlotError(f"no command log at {log}")
        text = log.read_text()
        currents[(corner, gradient)] = np.array([deck.figure(text, name.format(k=k)) for k in range(LANE_COUNT)])
    return currents


def startup_data(folders, supplies):
    records, settled = {}, {}
    names = [f"i(vlane{k})" for k in range(LANE_COUNT)]
    for (corner, _), folder in folders.items():
        data = waves.read_wrdata(folder / "startup.txt", expect=["time", "v(en)", *names])
        start = settle.crossing(data["time"], data["v(en)"], supplies[corner] / 2)
        currents = np.array([-data[name] for name in names])
        settled[corner] = settle.settle_time(data["time"], currents, start)
        records[corner] = (data["time"] - start, currents)
    return records, settled


def loop_data(folders):
    """Buffer loops of the stability runs, which run with MID low, so buffer M's loop is not probed."""
    text = probe.top_text(TOP)
    cells = next(iter(folders.values())) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"no cell netlist at {cells}")
    ports = {name: circuit.ports for name, circuit in netlist.read_file(cells).items()}
    circuit = netlist.read_subcircuits(text)["kurib"]
    buffers = {name for name, _, _ in probe.buffer_loops(circuit)}
    middle = [name for name in probe.middle_generator(circuit, ports) if name in buffers]
    _, probes = probe.insert_probes(text, leave_out=middle)
    loops = {}
    for (corner, _), folder in folders.items():
        for instance, inn, node, voltage, _current in probes:
            frequency, gain = loop.read_injection(folder, instance, inn, node, voltage)
            unity, margin = loop.margin(frequency, gain)
            loops[(corner, instance.removeprefix("x"))] = (frequency, gain, unity, margin)
    return loops


def printed(folder, log, names):
    """Figures that a bench's post script or command printed, by name."""
    path = folder / log
    if not path.is_file():
        raise PlotError(f"no log at {path}")
    text = path.read_text()
    return {name: deck.figure(text, name) for name in names}


def output_data(folders, supplies):
    sweeps, figures = {}, {}
    for (corner, _), folder in folders.items():
        vdd = supplies[corner]
        voltage, currents = outres.read_sweep(folder / "output.txt")
        if voltage[0] > SWEEP_LOW_V + 1e-9 or voltage[-1] < vdd - 1e-9:
            raise PlotError(f"{folder}: the sweep runs from {voltage[0]} to {voltage[-1]} V, not {SWEEP_LOW_V} V to {vdd} V")
        sweeps[corner] = (voltage, currents)
        figures[corner] = printed(folder, "post.log", OUTPUT_FIGURES)
    return sweeps, figures


def pins_data(folders):
    return {corner: printed(folder, "post.log", PINS_POST) | printed(folder, "run.log", PINS_DECK)
            for (corner, _), folder in folders.items()}


def noise_data(folders):
    spectra, points = {}, {}
    for (corner, _), folder in folders.items():
        spectra[corner] = [spectrum.read_density(folder / f"noise_lane{k}.txt") for k in range(LANE_COUNT)]
        points[corner] = {name: spectrum.worst_density_at(spectra[corner], hertz)
                          for name, hertz in spectrum.DATASHEET_POINTS.items()}
    return spectra, points


def source_line():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def write_figures(path, runs, outputs, pins, settled, points, loops):
    lines = [
        "# Figures for the datasheet, written by scripts/plots.py (make plots); do not edit.",
        f"# From {source_line()}: kurib_core, kurib_buffer, kurib_bias, kurib_shift and kurib_switch from",
        "# their extracted layouts, as the sign-off run simulates them, MID low. Runs, each left under",
        "# build/plots/BENCH:",
    ]
    lines += [f"#   {shlex.join(r.command)}" for r in runs]
    lines += ["", "# Output bench: Rout from a line over 0.55 to 0.65 V, the lowest lane; the output range that keeps",
              "# every lane within 1% of its 0.6 V current; the largest rise from 0.6 V up to VDD"]
    for name in OUTPUT_FIGURES:
        lines += [f"{name} {corner} = {outputs[corner][name]:.4g}" for corner in CORNERS]
    lines += ["", "# Pins bench: IREF pin voltage and VDD current beyond the host's (EN high, EN low), EN thresholds",
              "# and EN input current"]
    for name in PINS_DECK + PINS_POST:
        lines += [f"{name} {corner} = {pins[corner][name]:.4g}" for corner in CORNERS]
    lines += ["", "# Start-up: EN through VDD/2 to every lane within 1% of its final current (startup bench)"]
    lines += [f"settle_us {corner} = {settled[corner] * 1e6:.1f}" for corner in CORNERS]
    lines += ["", "# Lane current noise density, worst lane (noise_sweep bench)"]
    for name in spectrum.DATASHEET_POINTS:
        for corner in CORNERS:
            value, lane = points[corner][name]
            lines.append(f"noise_pa_rthz_{name} {corner} = {value * 1e12:.3g}  (lane {lane})")
    lines += ["", "# Buffer loop gain, worst buffer (stability bench)"]
    for corner in CORNERS:
        worst = min((v for (c, _), v in loops.items() if c == corner), key=lambda v: v[3])
        lines.append(f"phase_margin_deg {corner} = {worst[3]:.1f}  (unity gain at {worst[2] / 1e6:.2f} MHz)")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {_shown(path)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim (default 2)")
    parser.add_argument("--no-sim", action="store_true", help="plot from the runs already under build/plots")
    args = parser.parse_args(argv)
    out = args.out.resolve()

    supplies = corner_supplies()
    runs = [Runs("gradient", args.jobs, GRADIENTS_MV), Runs("model", args.jobs, GRADIENTS_MV)]
    runs += [Runs(bench, args.jobs) for bench in ("startup", "stability", "output", "noise_sweep", "pins")]
    if not args.no_sim:
        for run in runs:
            run.simulate()
    folders = {run.bench: run.folders() for run in runs}

    # read and measure everything before drawing, so a bad file leaves no half-made set
    gradient = gradient_data(folders["gradient"])
    modelled = gradient_data(folders["model"], "lane{k}_model_ua")
    records, settled = startup_data(folders["startup"], supplies)
    loops = loop_data(folders["stability"])
    sweeps, outputs = output_data(folders["output"], supplies)
    pins = pins_data(folders["pins"])
    spectra, points = noise_data(folders["noise_sweep"])

    plot_gradient(gradient, out / "gradient.png", modelled)
    plot_startup(records, settled, out / "startup.png")
    plot_loop(loops, out / "loop_gain.png")
    plot_output(sweeps, outputs, out / "output.png")
    plot_noise(spectra, points, out / "noise.png")
    write_figures(out / "figures.txt", runs, outputs, pins, settled, points, loops)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, ValueError, KeyError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
