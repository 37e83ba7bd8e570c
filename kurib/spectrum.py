"""Noise density read off a swept spectrum."""
from pathlib import Path

import numpy as np

from kurib import waves

# the frequencies that the datasheet quotes, by the names its figures carry
DATASHEET_POINTS = {"1khz": 1e3, "1mhz": 1e6}


class SpectrumError(ValueError):
    pass


def read_density(path):
    """Frequency and density of a wrdata file of one noise analysis (frequency, onoise_spectrum)."""
    data = waves.read_wrdata(Path(path), expect=["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes (exact for a power law)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise SpectrumError("frequency and density records do not fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpectrumError("a frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency is not positive and rising")
    if np.any(density <= 0):
        raise SpectrumError("a density is zero or negative")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise SpectrumError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    at = min(max(at, frequency[0]), frequency[-1])
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def worst_density_at(spectra, at):
    """Largest density at one frequency over lanes, and its lane; spectra is a list of (frequency, density)."""
    if not spectra:
        raise SpectrumError("no spectra")
    values = [density_at(frequency, density, at) for frequency, density in spectra]
    lane = int(np.argmax(values))
    return values[lane], lane
