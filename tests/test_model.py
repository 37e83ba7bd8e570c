import math

import numpy as np
import pytest

from kurib import model


# reference law
def test_reference_law_known_answer():
    currents = np.array([90e-6, 95e-6, 100e-6, 105e-6, 110e-6])
    x = np.log(currents / 100e-6)
    gates = 0.46 + 0.14 * x + 0.03 * x**2
    gate, slope, curvature = model.reference_law(currents, gates, 100e-6)
    assert gate == pytest.approx(0.46, abs=1e-9)
    assert slope == pytest.approx(0.14, rel=1e-6)
    assert curvature == pytest.approx(0.03, rel=1e-4)


def test_reference_law_at_another_current():
    currents = np.array([90e-6, 100e-6, 110e-6])
    gates = 0.46 + 0.14 * np.log(currents / 100e-6)
    gate, _, _ = model.reference_law(currents, gates, 110e-6)
    assert gate == pytest.approx(0.46 + 0.14 * math.log(1.1), abs=1e-9)


def test_reference_law_falling_gate_fails():
    currents = np.array([90e-6, 100e-6, 110e-6])
    with pytest.raises(model.FitError, match="falls"):
        model.reference_law(currents, 0.46 - 0.14 * np.log(currents / 100e-6), 100e-6)


@pytest.mark.parametrize("currents, gates", [
    ([90e-6, 100e-6], [0.45, 0.46]),
    ([100e-6, 100e-6, 100e-6], [0.45, 0.46, 0.47]),
    ([90e-6, -100e-6, 110e-6], [0.45, 0.46, 0.47]),
    ([90e-6, 100e-6, 110e-6], [0.45, float("nan"), 0.47]),
    ([90e-6, 100e-6, 110e-6], [0.45, 0.46]),
    ([], []),
])
def test_reference_law_bad_input_fails(currents, gates):
    with pytest.raises(model.FitError):
        model.reference_law(currents, gates, 100e-6)


# sink law
def test_sink_law_known_answer():
    gates = 0.46 + np.linspace(-0.03, 0.03, 7)
    u = gates - 0.465
    currents = 101e-6 * np.exp(7.0 * u - 12.0 * u**2)
    current, gm_id, curvature = model.sink_law(gates, currents, 0.465)
    assert current == pytest.approx(101e-6, rel=1e-9)
    assert gm_id == pytest.approx(7.0, rel=1e-6)
    assert curvature == pytest.approx(-12.0, rel=1e-5)


def test_sink_law_falling_current_fails():
    gates = 0.46 + np.linspace(-0.03, 0.03, 7)
    with pytest.raises(model.FitError, match="falls"):
        model.sink_law(gates, 100e-6 * np.exp(-7.0 * (gates - 0.46)), 0.46)


def test_sink_law_zero_current_fails():
    with pytest.raises(model.FitError, match="zero or negative"):
        model.sink_law([0.45, 0.46, 0.47], [90e-6, 0.0, 110e-6], 0.46)


# pin slope
def test_log_slope_known_answer():
    voltages = np.array([0.47, 0.48, 0.49])
    currents = 100e-6 * np.exp(12.0 * (voltages - 0.48))
    assert model.log_slope(voltages, currents) == pytest.approx(12.0, rel=1e-9)


def test_log_slope_sign():
    voltages = np.array([0.47, 0.48, 0.49])
    currents = 100e-6 * np.exp(-12.0 * (voltages - 0.48))
    assert model.log_slope(voltages, currents) == pytest.approx(-12.0, rel=1e-9)


# string
def test_string_resistance_known_answer():
    # 20 mV across 900 kOhm, with 8 nA of gate current split between the ends
    through = 0.02 / 900e3
    assert model.string_resistance(0.02, through + 4e-9, -through + 4e-9) == pytest.approx(900e3, rel=1e-9)


def test_string_resistance_swapped_ends_fails():
    through = 0.02 / 900e3
    with pytest.raises(model.FitError, match="does not follow"):
        model.string_resistance(0.02, -through, through)


def test_string_resistance_no_difference_fails():
    with pytest.raises(model.FitError):
        model.string_resistance(0.0, 1e-9, 1e-9)


def test_gate_current_known_answer():
    assert model.gate_current(4e-9, 4e-9) == pytest.approx(1e-9)
    assert model.gate_current(6e-9, 2e-9, lanes=4) == pytest.approx(2e-9)


def test_sag_factors_uniform_string():
    # nine equal segments: sag at tap i (1..8) is R_segment i (9 - i) / 2 per unit gate current
    fractions = [(k + 1) / 9 for k in range(8)]
    expected = [(k + 1) * (8 - k) / 2 / 9 for k in range(8)]
    assert model.sag_factors(fractions) == pytest.approx(expected, rel=1e-12)


def test_sag_factors_outside_string_fails():
    with pytest.raises(model.FitError, match="outside"):
        model.sag_factors([0.0, 0.5])


# sensitivity
def test_relative_sensitivity_known_answer_and_sign():
    assert model.relative_sensitivity(0.05, 99e-6, 101e-6, 100e-6) == pytest.approx(0.2)
    assert model.relative_sensitivity(0.05, 101e-6, 99e-6, 100e-6) == pytest.approx(-0.2)


def test_relative_sensitivity_bad_step_fails():
    with pytest.raises(model.FitError):
        model.relative_sensitivity(0.0, 1.0, 2.0, 1.5)


# agreement figure
def test_worst_difference_both_orders():
    transistor = [100.0] * 8
    first = [100.3, 99.1, 100.0, 100.0, 100.0, 100.0, 100.0, 100.5]
    assert model.worst_difference(first, transistor) == (pytest.approx(0.9), 1)
    second = list(reversed(first))
    assert model.worst_difference(second, transistor) == (pytest.approx(0.9), 6)


def test_worst_difference_length_mismatch_fails():
    with pytest.raises(model.FitError, match="expected 8"):
        model.worst_difference([100.0] * 8, [100.0] * 7)


# log rows
def test_tagged_rows_reads_numbers():
    log = "Note: something\npoint 1.2 1e-4 9.99E-05\nother 1 2\npoint 1.15 1e-4 9.98E-05\n"
    rows = model.tagged_rows(log, "point", 3)
    assert rows.shape == (2, 3)
    assert rows[1][2] == pytest.approx(9.98e-5)


@pytest.mark.parametrize("log, match", [
    ("nothing here\n", "no 'point'"),
    ("point 1.2 1e-4\n", "2 values"),
    ("point 1.2 1e-4 garbage\n", "not a number"),
])
def test_tagged_rows_bad_log_fails(log, match):
    with pytest.raises(model.FitError, match=match):
        model.tagged_rows(log, "point", 3)


def test_model_card():
    card = model.model_card("kurib_fit", {"ref_gate": 0.46, "string_ohm": 9e5})
    assert card.splitlines() == [".model kurib_fit kurib", "+ ref_gate=0.46", "+ string_ohm=900000"]
    with pytest.raises(model.FitError, match="not finite"):
        model.model_card("kurib_fit", {"ref_gate": float("nan")})
