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


def knee_lanes(knees, slope_per_v=0.2, points=111):
    # each lane is flat at 100 down to its knee, then falls by slope_per_v of 100 per volt
    volts = np.linspace(0.2, 1.3, points)
    currents = np.column_stack([100.0 * (1 - slope_per_v * np.clip(knee - volts, 0, None)) for knee in knees])
    return volts, currents


def test_compliance_floor_known_answer():
    volts, currents = knee_lanes([0.45] * 8)
    floor, _ = lanes.compliance_floor(volts, currents)
    assert floor == pytest.approx(0.40, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_floor_highest_exit_in_both_orders(order):
    knees = np.array([0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.52])[::order]
    volts, currents = knee_lanes(knees)
    floor, lane = lanes.compliance_floor(volts, currents)
    assert floor == pytest.approx(0.47, abs=1e-6)
    assert knees[lane] == 0.52


def test_compliance_floor_counts_a_rise_as_well_as_a_drop():
    volts, currents = knee_lanes([0.45] * 8)
    currents[:, 3] = 100.0 * (1 + 0.2 * np.clip(0.5 - volts, 0, None))
    floor, lane = lanes.compliance_floor(volts, currents)
    assert (floor, lane) == (pytest.approx(0.45, abs=1e-6), 3)


def test_compliance_floor_needs_the_exit_in_the_sweep():
    volts, currents = knee_lanes([0.45] * 8)
    with pytest.raises(lanes.LaneError):
        lanes.compliance_floor(volts[volts > 0.42], currents[volts > 0.42])
    with pytest.raises(lanes.LaneError):
        lanes.compliance_floor(volts[volts < 0.55], currents[volts < 0.55])


def sloped_lanes(resistances, points=221):
    # lanes of 100 uA at 0.6 V rising with their output resistance
    volts = np.linspace(0.2, 1.3, points)
    return volts, np.column_stack([100e-6 + (volts - 0.6) / r for r in resistances])


def test_compliance_ceiling_known_answer():
    volts, currents = sloped_lanes([0.5e6] * 8)
    ceiling, _ = lanes.compliance_ceiling(volts, currents)
    assert ceiling == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_ceiling_lowest_exit_in_both_orders(order):
    resistances = np.array([2e6, 2e6, 2e6, 2e6, 2e6, 2e6, 2e6, 0.25e6])[::order]
    volts, currents = sloped_lanes(resistances)
    ceiling, lane = lanes.compliance_ceiling(volts, currents)
    assert ceiling == pytest.approx(0.85, abs=1e-6)
    assert resistances[lane] == 0.25e6


def test_compliance_ceiling_without_exit_is_the_sweep_top():
    volts, currents = sloped_lanes([2e6] * 8)
    assert lanes.compliance_ceiling(volts, currents) == (pytest.approx(1.3), None)


def test_output_resistance_known_answer():
    volts = np.linspace(0.2, 1.2, 201)
    currents = np.column_stack([100e-6 + (volts - 0.6) / 2e6] * 8)
    ohms, _ = lanes.output_resistance(volts, currents, at=0.6, span=0.05)
    assert ohms == pytest.approx(2e6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_output_resistance_lowest_lane_in_both_orders(order):
    volts = np.linspace(0.2, 1.2, 201)
    resistances = np.array([5e6, 5e6, 5e6, 5e6, 5e6, 5e6, 5e6, 1e6])[::order]
    currents = np.column_stack([100e-6 + (volts - 0.6) / r for r in resistances])
    ohms, lane = lanes.output_resistance(volts, currents, at=0.6, span=0.05)
    assert ohms == pytest.approx(1e6, rel=1e-6)
    assert resistances[lane] == 1e6


def test_output_resistance_refuses_a_falling_lane():
    volts = np.linspace(0.2, 1.2, 201)
    currents = np.column_stack([100e-6 + (volts - 0.6) / 2e6] * 7 + [100e-6 - (volts - 0.6) / 2e6])
    with pytest.raises(lanes.LaneError):
        lanes.output_resistance(volts, currents, at=0.6, span=0.05)


def rising_knee_lanes():
    volts, currents = knee_lanes([0.45] * 8)
    return volts, currents + 0.5 * volts[:, None]


def test_rising_knee_lanes_are_measurable():
    volts, currents = rising_knee_lanes()
    assert lanes.compliance_floor(volts, currents)[0] == pytest.approx(0.40, abs=0.01)
    assert lanes.output_resistance(volts, currents, at=0.6, span=0.05)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("damage", ["nan", "negative", "falling_sweep", "mismatched"])
def test_garbled_sweeps_fail(damage):
    volts, currents = rising_knee_lanes()
    if damage == "nan":
        currents[50, 2] = np.nan
    elif damage == "negative":
        currents = -currents
    elif damage == "falling_sweep":
        volts = volts[::-1]
    else:
        currents = currents[:-1]
    with pytest.raises(lanes.LaneError):
        lanes.compliance_floor(volts, currents)
    with pytest.raises(lanes.LaneError):
        lanes.output_resistance(volts, currents, at=0.6, span=0.05)


def test_output_resistance_needs_points_in_its_window():
    volts, currents = rising_knee_lanes()
    with pytest.raises(lanes.LaneError):
        lanes.output_resistance(volts, currents, at=0.6, span=0.001)
