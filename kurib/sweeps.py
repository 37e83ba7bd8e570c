"""Model decks for the long sweeps, the fitted parameters they run on, and the sweep figures."""
import csv
import io
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kurib import deck, model
from kurib import lanes as lane_figures

LANES = 8
HOST_UA = 100.0
OUTPUT_V = 0.6
# model-card parameters that the model bench leaves at the model's defaults
UNFITTED = ("en_width", "clamp_ohm", "sink_knee")

PARAMETER = re.compile(r"^\s*(\(\*\s*type\s*=\s*\"instance\"\s*\*\)\s*)?parameter\s+(real|integer)\s+(\w+)", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
BRANCH = re.compile(r"^\s*vlane(\d+)_(\d+)#branch\s*=\s*(\S+)\s*$", re.I | re.M)


class SweepError(ValueError):
    pass


def model_parameters(va_text):
    """Names of the module's model-card parameters and of its instance parameters, in file order."""
    card, instance = [], []
    for match in PARAMETER.finditer(va_text):
        (instance if match[1] else card).append(match[3])
    if not card:
        raise SweepError("no model parameters found in the Verilog-A text")
    return card, instance


def read_fit(log, card_names):
    """The fitted model-card parameters from a model bench log of 'name = value' lines.

    Every card parameter outside UNFITTED must be there exactly once, and each value must be a
    finite number. Lines for other names (lane currents, checks) are left alone.
    """
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in card_names:
            continue
        name, text = match[1], match[2].strip()
        if name in found:
            raise SweepError(f"{name} is given twice in the model log")
        try:
            value = float(text)
        except ValueError:
            raise SweepError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{name} = {text} is not finite")
        found[name] = value
    missing = [name for name in card_names if name not in UNFITTED and name not in found]
    if missing:
        raise SweepError(f"the model log gives no {', '.join(missing)}")
    return found


def bench_lanes(log):
    """The model bench's own model lane currents (uA), to hold the sweep fixture against."""
    return np.array([deck.figure(log, f"lane{k}_model_ua") for k in range(LANES)])


@dataclass
class Point:
    """One model instance: its supply, its instance parameters and its mode (MID high for three points)."""
    vdd: float
    settings: dict = field(default_factory=dict)
    mid: bool = False


def instance_lines(index, point, model_name):
    """The host fixture of benches/host.spice and lanes.spice for one instance, node names suffixed."""
    i = index
    settings = " ".join(f"{name}={value:.10g}" for name, value in point.settings.items())
    outputs = " ".join(f"out{k}_{i}" for k in range(LANES))
    lines = [f"vsupply{i} vdd_source{i} 0 {point.vdd:.10g}", f"rsupply{i} vdd_source{i} vdd{i} 1",
             f"iref{i} iref{i} 0 {HOST_UA:g}u", f"rref{i} iref{i} 0 100meg",
             f"ven{i} en_source{i} 0 {point.vdd:.10g}", f"ren{i} en_source{i} en{i} 1k",
             f"vmid{i} mid{i} 0 {point.vdd if point.mid else 0:.10g}",
             f"n{i} vdd{i} 0 en{i} iref{i} {outputs} mid{i} {model_name} {settings}".rstrip()]
    lines += [f"vlane{k}_{i} out{k}_{i} 0 {OUTPUT_V:g}" for k in range(LANES)]
    return lines


def model_deck(title, parameters, points, osdi):
    """A deck of one model instance a point, each on its own supply, host sink and lane sources."""
    if not points:
        raise SweepError("a deck needs at least one point")
    lines = [title, model.model_card("kurib_fit", parameters)]
    for index, point in enumerate(points):
        lines += instance_lines(index, point, "kurib_fit")
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set numdgt=10", "op", "print all", ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_lanes(log, count):
    """Lane currents in uA, one row a point, from the deck's 'vlaneK_I#branch = value' lines."""
    currents = np.full((count, LANES), np.nan)
    for match in BRANCH.finditer(log):
        lane, index = int(match[1]), int(match[2])
        if lane >= LANES or index >= count:
            raise SweepError(f"vlane{lane}_{index} is not a lane of this deck")
        if not np.isnan(currents[index, lane]):
            raise SweepError(f"vlane{lane}_{index} is printed twice")
        try:
            currents[index, lane] = -1e6 * float(match[3])
        except ValueError:
            raise SweepError(f"vlane{lane}_{index} = {match[3]!r} is not a number") from None
    if np.isnan(currents).any():
        index, lane = np.argwhere(np.isnan(currents))[0]
        raise SweepError(f"no current for vlane{lane}_{index} ({int(np.isnan(currents).sum())} missing)")
    for row in currents:
        lane_figures.worst_deviation_pct(row)
    return currents


def run_points(folder, name, parameters, points, osdi, chunk=2500, workers=2):
    """Lane currents of every point, in decks of at most chunk instances, at most workers at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [points[start:start + chunk] for start in range(0, len(points), chunk)]

    def one(number):
        title = f"Kurib model sweep {name}, part {number + 1} of {len(parts)}"
        log = deck.run(folder, f"{name}_{number}", model_deck(title, parameters, parts[number], osdi))
        return read_lanes(log, len(parts[number]))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return np.vstack(list(pool.map(one, range(len(parts)))))


def worst_rows(currents):
    """Worst lane deviation from the lane mean (%) and its lane, for every row of lane currents."""
    rows = np.asarray(currents, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0:
        raise SweepError(f"lane currents of shape {rows.shape} are not rows of lanes")
    picked = [lane_figures.worst_deviation_pct(row) for row in rows]
    return np.array([p[0] for p in picked]), np.array([p[1] for p in picked], dtype=int)


def sigma_over_mean(samples):
    """Sample sigma (n - 1) over mean of each column."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2:
        raise SweepError(f"samples of shape {values.shape}: need at least two rows")
    if not np.all(np.isfinite(values)):
        raise SweepError("a sample is not finite")
    mean = values.mean(axis=0)
    if np.any(mean <= 0):
        raise SweepError("a column's mean is zero or negative")
    return values.std(axis=0, ddof=1) / mean


def set_sigma_range(samples, size, low=2.5, high=97.5):
    """Percentiles of the sigma over mean that sets of `size` consecutive samples give, per column."""
    values = np.asarray(samples, dtype=float)
    sets = values.shape[0] // size if values.ndim == 2 else 0
    if size < 2 or sets < 2:
        raise SweepError(f"{values.shape[0] if values.ndim else 0} samples make fewer than two sets of {size}")
    each = np.array([sigma_over_mean(values[k * size:(k + 1) * size]) for k in range(sets)])
    return np.percentile(each, low, axis=0), np.percentile(each, high, axis=0)


def level_crossing(x, y, level):
    """Where y first reaches level moving out from x = 0, on the negative and the positive side.

    Linear between the points. None for a side that does not reach it within the sweep.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise SweepError("x and y must be lists of the same length, at least two")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SweepError("a sweep value is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise SweepError("a sweep value is repeated")
    if not x[0] <= 0 <= x[-1]:
        raise SweepError("the sweep does not span zero")

    def outward(xs, ys):
        if ys[0] >= level:
            return float(xs[0])
        for k in range(1, xs.size):
            if ys[k] >= level:
                return float(xs[k - 1] + (level - ys[k - 1]) * (xs[k] - xs[k - 1]) / (ys[k] - ys[k - 1]))
        return None

    positive = x >= 0
    negative = x <= 0
    return outward(x[negative][::-1], y[negative][::-1]), outward(x[positive], y[positive])


def transistor_sigmas(values_csv, lanes=LANES):
    """sigma/mean of each lane from signoff's values.csv rows mismatch_laneK."""
    found = {}
    for row in csv.DictReader(io.StringIO(values_csv)):
        match = re.fullmatch(r"mismatch_lane(\d+)", row.get("row") or "")
        if not match:
            continue
        lane = int(match[1])
        if lane in found:
            raise SweepError(f"mismatch_lane{lane} is given twice")
        try:
            found[lane] = float(row["value"])
        except (TypeError, ValueError):
            raise SweepError(f"mismatch_lane{lane} value {row.get('value')!r} is not a number") from None
        if not (math.isfinite(found[lane]) and found[lane] > 0):
            raise SweepError(f"mismatch_lane{lane} value {found[lane]} is not a positive number")
    missing = [k for k in range(lanes) if k not in found]
    if missing:
        raise SweepError(f"no mismatch row for lane {', '.join(map(str, missing))}")
    return np.array([found[k] for k in range(lanes)])


@dataclass
class Sweep:
    """A result file, the plots that go with it, the first line naming its run, and its maker."""
    path: Path
    plots: list
    first_line: str
    make: object


def write_results(sweeps):
    """Write every sweep's result file; a sweep that raises is written as failed, with its reason.

    Returns the names of the failed sweeps. A failed sweep's plots are removed, so that none is
    left from an earlier run.
    """
    failed = []
    for sweep in sweeps:
        try:
            body = sweep.make()
        except Exception as error:  # any failure of a sweep is recorded in its own file
            body = f"# FAILED: {type(error).__name__}: {error}\n"
            for plot in sweep.plots:
                Path(plot).unlink(missing_ok=True)
            failed.append(Path(sweep.path).name)
        Path(sweep.path).parent.mkdir(parents=True, exist_ok=True)
        Path(sweep.path).write_text(f"# {sweep.first_line}\n{body}")
    return failed
