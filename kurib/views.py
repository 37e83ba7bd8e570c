"""Worst figures of the specification's rows, read from sign-off value tables, for one view each."""
import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ViewError(ValueError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    limit: float
    upper: bool
    unit: str
    stretch: bool
    about: str


def read_rows(*configurations):
    """The [[spec]] rows of the given TOML files, in order."""
    rows = []
    for path in configurations:
        path = Path(path)
        if not path.is_file():
            raise ViewError(f"no configuration at {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ViewError(f"{path}: {error}") from error
        for spec in data.get("spec", []):
            if ("max" in spec) == ("min" in spec):
                raise ViewError(f"row {spec.get('name')} needs exactly one of max and min")
            bench, _, figure = spec["figure"].partition(".")
            upper = "max" in spec
            rows.append(Row(spec["name"], bench, figure, float(spec["max"] if upper else spec["min"]), upper,
                            spec.get("unit", ""), bool(spec.get("stretch", False)), spec.get("about", "")))
    return rows


def read_values(path):
    """A sign-off values.csv as {row: [(where, value), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no value table at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ViewError(f"{path} is not a sign-off value table")
        values = {}
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                value = float(line["value"])
            except ValueError as error:
                raise ViewError(f"{path}: row {line['row']} has value {line['value']!r}") from error
            if not math.isfinite(value):
                raise ViewError(f"{path}: row {line['row']} is not finite")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def worst(row, values):
    """The worst (value, where) of a row: the largest against a maximum, the smallest against a minimum."""
    found = values.get(row.name)
    if not found:
        return None
    pick = max if row.upper else min
    where, value = pick(found, key=lambda item: item[1])
    return value, where


def met(row, value):
    return value <= row.limit if row.upper else value >= row.limit


def model_sigmas(path, lanes=8):
    """Each lane's model sigma/mean, as a fraction, from the lane table of the model's mismatch sweep."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no mismatch sweep at {path}")
    lines = path.read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:2] == ["lane", "model_sigma_pct"]]
    if len(header) != 1:
        raise ViewError(f"{path}: {len(header)} lane tables, not one")
    sigmas = {}
    for line in lines[header[0] + 1:header[0] + 1 + lanes]:
        words = line.split()
        try:
            lane, value = int(words[0]), float(words[1])
        except (IndexError, ValueError) as error:
            raise ViewError(f"{path}: '{line}' is not a lane row") from error
        if not (0 <= lane < lanes and math.isfinite(value) and value > 0) or lane in sigmas:
            raise ViewError(f"{path}: '{line}' is not a lane row")
        sigmas[lane] = value / 100.0
    if sorted(sigmas) != list(range(lanes)):
        raise ViewError(f"{path}: the lane table has {len(sigmas)} of {lanes} lanes")
    return sigmas
