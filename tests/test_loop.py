import numpy as np
import pytest

from kurib import loop


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_margin_known_answer():
    frequency = np.logspace(0, 9, 2000)
    gain = two_pole(frequency, 1000.0, 1e3, 2e6)
    crossover, phase_margin = loop.margin(frequency, gain)
    # |T| = 1 where 1000 / (f/1e3 * sqrt(1 + (f/2e6)^2)) = 1
    f = 1e6
    for _ in range(50):
        f = 1e6 / np.sqrt(1 + (f / 2e6) ** 2)
    assert crossover == pytest.approx(f, rel=2e-3)
    expected = 180 - np.degrees(np.arctan(f / 1e3) + np.arctan(f / 2e6))
    assert phase_margin == pytest.approx(expected, abs=0.3)


def test_double_injection_recovers_the_loop():
    frequency = np.logspace(2, 8, 200)
    amplifier = two_pole(frequency, 500.0, 1e4, 5e6)
    output_resistance = 2e3
    load = 1 / (1 / 100e3 + 1j * 2 * np.pi * frequency * 20e-12)
    # series injection of 1 V between driver and load
    load_voltage = 1 / (1 + amplifier + output_resistance / load)
    driver_voltage = load_voltage - 1
    # shunt injection of 1 A at the joined node
    node = 1 / (1 / load + (1 + amplifier) / output_resistance)
    load_current = node / load
    gain = loop.double_injection(driver_voltage, load_voltage, load_current)
    assert np.allclose(gain, amplifier * load / (load + output_resistance), rtol=1e-9)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margin(frequency, -two_pole(frequency, 1000.0, 1e3, 2e6))


def test_gain_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(loop.LoopError):
        loop.margin(frequency, two_pole(frequency, 1000.0, 1e6, 1e7))


def test_mismatched_records_fail():
    with pytest.raises(loop.LoopError):
        loop.double_injection([1, 2], [1, 2, 3], [1, 2])
