#!/usr/bin/env python3
"""Gradient bench: every stack finger's threshold shifted by its position, lanes read at the operating point."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"


def main():
    count = gradient.stack_arguments(__doc__).stacks
    header, cells, folder = deck.signoff_inputs()
    spread = ["let spread = 1000 * (v(xdut.gb) - v(xdut.ga))", "echo \"reference_spread_mv = $&spread\""]
    body, fingers = gradient.lane_deck(cells, TOP, gradient.gradient_mv(), spread, count=count)
    log = deck.run(folder, "gradient", deck.compose("Kurib gradient", header, cells, TOP, body))

    gradient.print_deviation(log)
    print(f"fingers_shifted = {fingers}")
    # GB - GA follows the applied end-to-end shift, which shows that the alter lines took hold
    print(f"reference_spread_mv = {deck.figure(log, 'reference_spread_mv'):.3f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "gradient.py")
