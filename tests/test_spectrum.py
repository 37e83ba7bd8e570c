from pathlib import Path

import numpy as np
import pytest

from kurib import spectrum, waves

CASES = Path(__file__).parent / "cases"


def test_power_law_known_answer_between_points():
    frequency, density = spectrum.read_density(CASES / "noise_power_law.txt")
    # 10 pA/rtHz at 1 MHz falling as 1/sqrt(f): 316 pA/rtHz at 1 kHz, 183 at 3 kHz (not a grid point)
    assert spectrum.density_at(frequency, density, 1e6) == pytest.approx(1e-11, rel=1e-6)
    assert spectrum.density_at(frequency, density, 1e3) == pytest.approx(1e-11 * np.sqrt(1e3), rel=1e-6)
    assert spectrum.density_at(frequency, density, 3e3) == pytest.approx(1e-11 * np.sqrt(1e6 / 3e3), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lane_in_both_orders(order):
    frequency = np.logspace(3, 8, 101)
    scales = np.array([1.0, 1.0, 1.3, 1.0, 2.0, 1.0, 1.0, 1.1])[::order]
    spectra = [(frequency, s * 1e-11 * np.sqrt(1e6 / frequency)) for s in scales]
    value, lane = spectrum.worst_density_at(spectra, 1e6)
    assert value == pytest.approx(2e-11, rel=1e-6)
    assert scales[lane] == 2.0


def test_out_of_range_and_bad_records_fail():
    frequency = np.logspace(3, 8, 101)
    density = 1e-11 * np.sqrt(1e6 / frequency)
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.density_at(frequency, density, 100.0)
    with pytest.raises(spectrum.SpectrumError, match="zero or negative"):
        spectrum.density_at(frequency, -density, 1e6)
    with pytest.raises(spectrum.SpectrumError, match="rising"):
        spectrum.density_at(frequency[::-1], density, 1e6)
    with pytest.raises(spectrum.SpectrumError, match="do not fit"):
        spectrum.density_at(frequency[:-1], density, 1e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst_density_at([], 1e6)


def test_missing_and_garbled_files_fail():
    with pytest.raises(waves.WaveError, match="not finite"):
        spectrum.read_density(CASES / "noise_garbled.txt")
    with pytest.raises(waves.WaveError, match="no column"):
        spectrum.read_density(CASES / "output_sweep.txt")
    with pytest.raises(waves.WaveError, match="no data file"):
        spectrum.read_density(CASES / "absent.txt")
