from pathlib import Path

import numpy as np
import pytest

from kurib import outres, waves

CASES = Path(__file__).parent / "cases"


def test_case_file_in_ngspice_sign():
    voltage, currents = outres.read_sweep(CASES / "output_sweep.txt")
    assert currents.shape == (11, 8)
    assert voltage[0] == pytest.approx(0.2)
    assert np.all(currents > 0)


def test_missing_and_garbled_files_fail():
    with pytest.raises(waves.WaveError, match="no column"):
        outres.read_sweep(CASES / "output_sweep_seven_lanes.txt")
    with pytest.raises(waves.WaveError):
        outres.read_sweep(CASES / "wave_garbled.txt")
    with pytest.raises(waves.WaveError, match="no data file"):
        outres.read_sweep(CASES / "absent.txt")


def test_floor_budget_cold_and_elsewhere():
    assert outres.floor_budget_v("-40") == pytest.approx(0.35)
    assert outres.floor_budget_v(-40.0) == pytest.approx(0.35)
    assert outres.floor_budget_v(27) == pytest.approx(0.45)
    assert outres.floor_budget_v("105.0") == pytest.approx(0.45)
    assert outres.floor_budget_v(-39.0) == pytest.approx(0.45)


@pytest.mark.parametrize("temp", [None, "", "cold", "nan"])
def test_floor_budget_garbled_temperature_fails(temp):
    with pytest.raises(ValueError):
        outres.floor_budget_v(temp)
