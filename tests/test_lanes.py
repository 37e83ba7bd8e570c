import numpy as np
import pytest

from kurib import lanes


def test_worst_deviation_known_answer():
    currents = [100.0] * 7 + [108.0]
    worst, lane = lanes.worst_deviation_pct(currents)
    assert worst == pytest.approx(100 * (108 / 101 - 1))
    assert lane == 7


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_picks_largest_magnitude_in_both_orders(order):
    currents = np.array([99.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 101.5])[::order]
    worst, lane = lanes.worst_deviation_pct(currents)
    mean = currents.mean()
    assert worst == pytest.approx(100 * (101.5 / mean - 1))
    assert currents[lane] == 101.5


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_negative_side_in_both_orders(order):
    currents = np.array([97.0, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0, 102.0])[::order]
    worst, lane = lanes.worst_error_pct(currents, 100.0)
    assert worst == pytest.approx(3.0)
    assert currents[lane] == 97.0


def test_worst_change_over_sweep_in_both_orders():
    base = np.full(8, 100.0)
    swept = np.full((3, 8), 100.0)
    swept[1, 2] = 99.2
    swept[2, 5] = 100.5
    assert lanes.worst_change_pct(base, swept) == (pytest.approx(0.8), 2)
    assert lanes.worst_change_pct(base, swept[::-1, ::-1]) == (pytest.approx(0.8), 5)


@pytest.mark.parametrize("currents", [[100.0] * 7, [100.0] * 7 + [float("nan")], [100.0] * 7 + [-1.0]])
def test_bad_lane_sets_fail(currents):
    with pytest.raises(lanes.LaneError):
        lanes.worst_deviation_pct(currents)
