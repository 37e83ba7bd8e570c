#!/usr/bin/env python3
"""Cascode gradient bench: the cascode fingers alone shifted by a linear gradient, lanes read at the operating point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, profile  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
LANES = 8


def bench_body(alters):
    """Lanes at 0.6 V and EN high, read once unshifted and once with the cascodes shifted."""
    base = [line.replace("echo \"lane", "echo \"base_lane") for line in gradient.lane_reads(LANES)]
    lines = [f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
             ".control", "op", *base, *alters, "op", *gradient.lane_reads(LANES), ".endc"]
    return "\n".join(lines)


def main():
    arguments = gradient.stack_arguments(__doc__)
    header, cells, folder = deck.signoff_inputs()
    gradient_mv = profile.corner_mv("gradient_mv")
    shifts = profile.cascode_shifts(gradient.core_stacks(cells, arguments.stacks), gradient_mv)
    body = bench_body(gradient.shift_lines(shifts, gradient.core_path(TOP)))
    log = deck.run(folder, "cascode_gradient", deck.compose("Kurib cascode gradient", header, cells, TOP, body))

    gradient.print_deviation(log, LANES)
    base = [deck.figure(log, f"base_lane{k}_ua") for k in range(LANES)]
    shifted = [deck.figure(log, f"lane{k}_ua") for k in range(LANES)]
    for k, value in enumerate(base):
        print(f"base_lane{k}_ua = {value:.5f}")
    # the decision figure: what the cascodes' gradient alone does to the lanes' spread
    moved, lane = profile.deviation_change_pct(base, shifted)
    print(f"moved_pct = {moved:.5f}")
    print(f"moved_lane = {lane}")
    print(f"fingers_shifted = {len(shifts)}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "cascode_gradient.py")
