#!/usr/bin/env python3
"""Post script of the noise_sweep bench: worst lane current noise density at 1 kHz and 1 MHz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, spectrum  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spectra = [spectrum.read_density(folder / f"noise_lane{k}.txt") for k in range(8)]
    for name, hertz in spectrum.DATASHEET_POINTS.items():
        worst, lane = spectrum.worst_density_at(spectra, hertz)
        print(f"worst_pa_rthz_{name} = {worst * 1e12:.4f}")
        print(f"worst_lane_{name} = {lane}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "noise_sweep.py")
