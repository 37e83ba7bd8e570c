from pathlib import Path

import numpy as np
import pytest

from kurib import outres, waves

CASES = Path(__file__).parent / "cases"


def line(voltage, ohms, at_06=100e-6):
    return at_06 + (np.asarray(voltage) - 0.6) / ohms


def test_known_answer_one_megaohm_with_the_knee_left_out():
    voltage = np.linspace(0.2, 1.2, 101)
    knee = np.where(voltage < 0.4, 20e-6 * (0.4 - voltage) / 0.2, 0.0)
    currents = np.column_stack([line(voltage, 1e6) - knee] * 8)
    ohms, lane, every = outres.output_resistance(voltage, currents, 0.4, 1.1)
    assert ohms == pytest.approx(1e6, rel=1e-6)
    assert every == pytest.approx(np.full(8, 1e6), rel=1e-6)
    # the knee must not reach the fit: taken from 0.2 V it pulls the figure far down
    assert outres.output_resistance(voltage, currents, 0.2, 1.1)[0] < 0.5e6


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_lane_is_picked_in_both_orders(order):
    voltage = np.linspace(0.2, 1.2, 51)
    ohms = np.array([1.0, 1.2, 0.9, 1.1, 1.0, 0.45, 1.3, 0.5])[::order] * 1e6
    currents = np.column_stack([line(voltage, r) for r in ohms])
    worst, lane, every = outres.output_resistance(voltage, currents, 0.4, 1.1)
    assert worst == pytest.approx(0.45e6, rel=1e-6)
    assert ohms[lane] == pytest.approx(0.45e6)
    assert every == pytest.approx(ohms, rel=1e-6)


def test_case_file_in_ngspice_sign():
    voltage, currents = outres.read_sweep(CASES / "output_sweep.txt")
    assert currents.shape == (11, 8)
    assert np.all(currents > 0)
    worst, lane, _ = outres.output_resistance(voltage, currents, *outres.fit_range(1.2))
    assert worst == pytest.approx(0.8e6, rel=1e-6)
    assert lane == 5


def test_swapped_sign_and_falling_current_fail():
    voltage = np.linspace(0.2, 1.2, 51)
    currents = np.column_stack([line(voltage, 1e6)] * 8)
    with pytest.raises(outres.OutputError, match="positive"):
        outres.output_resistance(voltage, -currents, 0.4, 1.1)
    falling = currents.copy()
    falling[:, 3] = line(voltage, -1e6)
    with pytest.raises(outres.OutputError, match="lane 3"):
        outres.output_resistance(voltage, falling, 0.4, 1.1)


def test_range_and_records_are_checked():
    voltage = np.linspace(0.2, 1.0, 41)
    currents = np.column_stack([line(voltage, 1e6)] * 8)
    with pytest.raises(outres.OutputError, match="not inside the sweep"):
        outres.output_resistance(voltage, currents, 0.4, 1.1)
    with pytest.raises(outres.OutputError, match="fewer than"):
        outres.output_resistance(voltage, currents, 0.4, 0.45)
    with pytest.raises(outres.OutputError, match="empty"):
        outres.output_resistance(voltage, currents, 0.6, 0.4)
    with pytest.raises(outres.OutputError, match="does not rise"):
        outres.output_resistance(voltage[::-1], currents, 0.4, 0.9)
    broken = currents.copy()
    broken[10, 2] = np.nan
    with pytest.raises(outres.OutputError, match="not finite"):
        outres.output_resistance(voltage, broken, 0.4, 0.9)
    with pytest.raises(outres.OutputError, match="does not fit"):
        outres.output_resistance(voltage[:-1], currents, 0.4, 0.9)


def test_fit_range_follows_the_supply():
    assert outres.fit_range(1.2) == (0.4, pytest.approx(1.1))
    assert outres.fit_range(1.08) == (0.4, pytest.approx(0.98))
    with pytest.raises(outres.OutputError):
        outres.fit_range(0.45)


def test_missing_and_garbled_files_fail():
    with pytest.raises(waves.WaveError, match="no column"):
        outres.read_sweep(CASES / "output_sweep_seven_lanes.txt")
    with pytest.raises(waves.WaveError):
        outres.read_sweep(CASES / "wave_garbled.txt")
    with pytest.raises(waves.WaveError, match="no data file"):
        outres.read_sweep(CASES / "absent.txt")
