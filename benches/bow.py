#!/usr/bin/env python3
"""Bow bench: every stack finger shifted by a bowed profile with a linear part, lanes read at the operating point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, profile  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"


def main():
    arguments = gradient.stack_arguments(__doc__)

    header, cells, folder = deck.signoff_inputs()
    bow_mv, gradient_mv = profile.corner_mv("bow_mv"), profile.corner_mv("gradient_mv")
    stacks = gradient.core_stacks(cells, arguments.stacks)
    shifts = profile.bow_shifts(stacks, bow_mv, gradient_mv)
    body = gradient.lane_body(gradient.shift_lines(shifts, gradient.core_path(TOP)))
    log = deck.run(folder, "bow", deck.compose("Kurib bow", header, cells, TOP, body))

    gradient.print_deviation(log)
    print(f"fingers_shifted = {len(shifts)}")
    # the shift each stack's fingers got, by drain, so that a stack placed wrongly shows here
    for stack in stacks:
        value = shifts[stack.main.fingers[0]]
        print(f"shift_{stack.drain}_mv = {1000 * value:.4f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "bow.py")
