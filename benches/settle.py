#!/usr/bin/env python3
"""Post script of the startup bench: settling time of every lane from the saved currents."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, settle, waves  # noqa: E402

LANES = [f"i(vlane{k})" for k in range(8)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / "startup.txt", expect=["time", "v(en)", *LANES])
    start = settle.crossing(data["time"], data["v(en)"], vdd / 2)
    currents = [-data[name] for name in LANES]
    seconds = settle.settle_time(data["time"], currents, start)
    print(f"settle_us = {seconds * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "settle.py")
