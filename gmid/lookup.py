#!/usr/bin/env python3
"""Read a gm/ID table at a given gm/ID and L: VGS, current density, intrinsic gain."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np


def load(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def point(rows, length_um, gm_id):
    """Interpolate the strong-inversion side of the curve at length_um for the given gm/ID."""
    curve = [r for r in rows if abs(float(r["l_um"]) - length_um) < 1e-9]
    if not curve:
        raise ValueError(f"no curve at L = {length_um} um")
    gm_ids = np.array([float(r["gm_id"]) for r in curve])
    peak = int(np.argmax(gm_ids))
    side = curve[peak:]
    values = np.array([float(r["gm_id"]) for r in side])
    if not values[-1] <= gm_id <= values[0]:
        raise ValueError(f"gm/ID {gm_id} outside {values[-1]:.2f} to {values[0]:.2f} at L = {length_um} um")
    order = np.argsort(values)
    out = {}
    for key in ("vgs", "id_per_um", "gm_gds"):
        column = np.array([float(r[key]) for r in side])
        out[key] = float(np.interp(gm_id, values[order], column[order]))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["sg13_lv_nmos", "sg13_lv_pmos"])
    parser.add_argument("corner")
    parser.add_argument("l_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--current-ua", type=float, help="print the width for this drain current")
    parser.add_argument("--tables", default=str(Path(__file__).parent / "tables"))
    args = parser.parse_args()
    rows = load(Path(args.tables) / f"{args.device}_{args.corner}.csv")
    result = point(rows, args.l_um, args.gm_id)
    text = f"L = {args.l_um} um, gm/ID = {args.gm_id}: VGS = {result['vgs']:.3f} V, ID/W = {result['id_per_um'] * 1e6:.3f} uA/um, gm/gds = {result['gm_gds']:.0f}"
    if args.current_ua:
        text += f", W = {args.current_ua / (result['id_per_um'] * 1e6):.2f} um"
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
