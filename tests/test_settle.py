from pathlib import Path

import numpy as np
import pytest

from kurib import settle, waves

CASES = Path(__file__).parent / "cases"


def exponential(tau, start=20e-6, stop=1000e-6, points=20001):
    time = np.linspace(0, stop, points)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, rise


def test_single_pole_settles_at_tau_ln_100():
    time, rise = exponential(50e-6)
    lanes = np.vstack([100e-6 * rise] * 8)
    result = settle.settle_time(time, lanes, 20e-6)
    assert result == pytest.approx(50e-6 * np.log(100), rel=2e-3)


def test_slowest_lane_sets_the_time_in_both_orders():
    time, slow = exponential(80e-6)
    _, fast = exponential(20e-6)
    for order in (1, -1):
        lanes = np.vstack([100e-6 * fast] * 7 + [100e-6 * slow])[::order]
        assert settle.settle_time(time, lanes, 20e-6) == pytest.approx(80e-6 * np.log(100), rel=2e-3)


def test_undershoot_after_overshoot_counts():
    time = np.linspace(0, 1000e-6, 10001)
    lane = np.full(time.size, 100e-6)
    lane[(time > 300e-6) & (time < 310e-6)] = 98e-6
    lanes = np.vstack([lane] * 8)
    assert settle.settle_time(time, lanes, 20e-6) == pytest.approx(310e-6 - 20e-6, abs=0.2e-6)


def test_never_settling_ramp_fails():
    time = np.linspace(0, 1000e-6, 1001)
    lanes = np.vstack([100e-6 * time / time[-1] + 1e-9] * 8)
    with pytest.raises(settle.SettleError):
        settle.settle_time(time, lanes, 20e-6)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert settle.crossing(time, [0.0, 0.0, 1.2, 1.2], 0.6) == pytest.approx(1.5)
    with pytest.raises(settle.SettleError):
        settle.crossing(time, [0.0, 0.1, 0.2, 0.3], 0.6)


def test_garbled_and_missing_data_fail():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "wave_garbled.txt")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "wave_short_row.txt")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "absent.txt")


def test_falling_crossing_after_a_rise():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    pulse = [0.0, 1.2, 1.2, 0.0, 0.0]
    rise = settle.crossing(time, pulse, 0.6)
    assert rise == pytest.approx(0.5)
    assert settle.crossing(time, pulse, 0.6, rising=False, after=rise) == pytest.approx(2.5)
    # a falling search from the start finds the signal already below the level
    with pytest.raises(settle.SettleError, match="below"):
        settle.crossing(time, pulse, 0.6, rising=False)
    with pytest.raises(settle.SettleError):
        settle.crossing(time, pulse[:4], 0.6)
