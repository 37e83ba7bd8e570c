#!/usr/bin/env python3
"""Mode-change bench: EN high and settled, MID rises and later falls, and the lanes settle after each edge."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, mode, waves  # noqa: E402

TOP = deck.ROOT / "cells" / "kurib.spice"
HOST = deck.ROOT / "benches" / "host.spice"
LANES = [f"i(vlane{k})" for k in range(8)]
RISE_US = 100
FALL_US = 900
STOP_US = 1700
MID_SOURCE = re.compile(r"^vmid\s", re.I)


def host_lines():
    """The host fixture with its own MID drive: the mode's DC source replaced by two 1 ns edges through 1 kOhm.

    The bench drives MID itself, so it reads the same in either mode of the configuration.
    """
    lines = HOST.read_text().splitlines()
    kept = [line for line in lines if not MID_SOURCE.match(line)]
    if len(lines) - len(kept) != 1:
        raise deck.DeckError(f"{HOST} has {len(lines) - len(kept)} MID sources, not one")
    edges = (f"0 0 {RISE_US}u 0 {RISE_US}.001u {{vdd}} {FALL_US}u {{vdd}} {FALL_US}.001u 0")
    return kept + [f"vmid mid_source 0 pwl({edges})", "rmid mid_source mid 1k"]


def bench_deck(header, cells):
    saved = " ".join(["v(mid)", *LANES])
    lines = ["Kurib mode change", f".include {header}", f".include {cells}", f".include {TOP}", *host_lines(),
             f".include {deck.ROOT / 'benches' / 'lanes.spice'}", "ven en_source 0 {vdd}", "ren en_source en 1k",
             f".save {saved}", ".control",
             # the step limit follows the string's time constants, not the 1 ns edges
             f"tran 0.2u {STOP_US}u 0 1u", "set wr_singlescale", "set wr_vecnames", f"wrdata mode_change.txt {saved}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, cells, folder = deck.signoff_inputs()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise deck.DeckError("SIGNOFF_VDD is not set")
    deck.run(folder, "mode_change", bench_deck(header, cells))

    data = waves.read_wrdata(Path(folder) / "mode_change.txt", expect=["time", "v(mid)", *LANES])
    currents = [-1e6 * data[name] for name in LANES]
    found = mode.mode_change(data["time"], currents, data["v(mid)"], vdd)
    print(f"rise_settle_us = {found.rise_us:.2f}")
    print(f"fall_settle_us = {found.fall_us:.2f}")
    print(f"mode_settle_us = {found.settle_us:.2f}")
    print(f"lane_max_ua = {found.lane_max_ua:.4f}")
    print(f"lane_min_ua = {found.lane_min_ua:.4f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "mode_change.py")
