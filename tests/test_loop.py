import numpy as np
import pytest

from kurib import loop, waves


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


def three_pole(frequency, gain, poles):
    s = 1j * frequency
    result = gain * np.ones_like(s)
    for pole in poles:
        result = result / (1 + s / pole)
    return result


def test_three_pole_gain_margin_known_answer():
    frequency = np.logspace(0, 10, 4000)
    gain = three_pole(frequency, 1000.0, (1e3, 1e6, 1e7))
    margin_db, at = loop.gain_margin(frequency, gain)
    # the phase reaches -180 degrees at sqrt(1e6 * 1e7), where |T| = 1000 / (3162 * sqrt(11) * sqrt(1.1))
    assert at == pytest.approx(np.sqrt(1e13), rel=2e-3)
    assert margin_db == pytest.approx(-20 * np.log10(1000 / (np.sqrt(1e13) / 1e3 * np.sqrt(11) * np.sqrt(1.1))), abs=0.05)


def phase_record(frequency, crossings):
    """A loop gain whose phase dips through -180 degrees at each (frequency, |T|) given."""
    phase = np.zeros_like(frequency)
    magnitude = np.full_like(frequency, 10.0)
    for at, level in crossings:
        dip = np.exp(-np.log(frequency / at) ** 2 / 0.02)
        phase -= 200.0 * dip
        magnitude = np.where(dip > 0.5, level, magnitude)
    return magnitude * np.exp(1j * np.radians(phase))


def test_gain_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(5, 9, 8000)
    early_worse = loop.gain_margin(frequency, phase_record(frequency, [(1e6, 0.5), (1e8, 0.1)]))
    late_worse = loop.gain_margin(frequency, phase_record(frequency, [(1e6, 0.1), (1e8, 0.5)]))
    assert early_worse[0] == pytest.approx(6.02, abs=0.05)
    assert early_worse[1] == pytest.approx(1e6, rel=0.15)
    assert late_worse[0] == pytest.approx(6.02, abs=0.05)
    assert late_worse[1] == pytest.approx(1e8, rel=0.15)


def test_gain_margin_without_a_phase_crossing_fails():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(loop.LoopError, match="never reaches -180"):
        loop.gain_margin(frequency, two_pole(frequency, 1000.0, 1e3, 2e6))


def test_gain_margin_of_a_garbled_record_fails():
    frequency = np.logspace(0, 9, 200)
    gain = three_pole(frequency, 1000.0, (1e3, 1e6, 1e7))
    gain[50] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.gain_margin(frequency, gain)
    with pytest.raises(loop.LoopError, match="do not fit"):
        loop.gain_margin(frequency[:-1], gain)


def write_records(folder, frequency, driver, load, source_current, shift=0.0):
    """The two wrdata records of the stability bench for buffer xbuf with probe_0 and vinject_0."""
    def table(path, names, columns):
        rows = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in np.column_stack(columns)]
        path.write_text("\n".join(rows) + "\n")
    table(folder / "xbuf_voltage.txt",
          ["frequency", "real(v(xdut.probe_0))", "imag(v(xdut.probe_0))", "real(v(xdut.inn_a))", "imag(v(xdut.inn_a))"],
          [frequency, driver.real, driver.imag, load.real, load.imag])
    table(folder / "xbuf_current.txt", ["frequency", "real(i(v.xdut.vinject_0))", "imag(i(v.xdut.vinject_0))"],
          [frequency + shift, source_current.real, source_current.imag])


def injected(frequency):
    amplifier = two_pole(frequency, 500.0, 1e4, 5e6)
    output_resistance = 2e3
    load = 1 / (1 / 100e3 + 1j * 2 * np.pi * frequency * 20e-12)
    load_voltage = 1 / (1 + amplifier + output_resistance / load)
    node = 1 / (1 / load + (1 + amplifier) / output_resistance)
    expected = amplifier * load / (load + output_resistance)
    return load_voltage - 1, load_voltage, node / load, expected


def test_read_injection_recovers_the_loop_from_the_bench_records(tmp_path):
    frequency = np.logspace(1, 9, 321)
    driver, load, into_load, expected = injected(frequency)
    # the series source's current runs against the current into the load
    write_records(tmp_path, frequency, driver, load, -into_load)
    read_frequency, gain = loop.read_injection(tmp_path, "xbuf", "inn_a", "probe_0", "vinject_0")
    assert np.allclose(read_frequency, frequency, rtol=1e-11)
    assert np.allclose(gain, expected, rtol=1e-9)
    # with the current's sign swapped the loop comes out wrong, not the same
    write_records(tmp_path, frequency, driver, load, into_load)
    _, wrong = loop.read_injection(tmp_path, "xbuf", "inn_a", "probe_0", "vinject_0")
    assert not np.allclose(wrong, expected, rtol=1e-2)


def test_read_injection_refuses_bad_records(tmp_path):
    frequency = np.logspace(1, 9, 41)
    driver, load, into_load, _ = injected(frequency)
    write_records(tmp_path, frequency, driver, load, -into_load, shift=1.0)
    with pytest.raises(loop.LoopError, match="different points"):
        loop.read_injection(tmp_path, "xbuf", "inn_a", "probe_0", "vinject_0")
    with pytest.raises(waves.WaveError, match="no column"):
        loop.read_injection(tmp_path, "xbuf", "inn_b", "probe_0", "vinject_0")
    with pytest.raises(waves.WaveError, match="no data file"):
        loop.read_injection(tmp_path, "xother", "inn_a", "probe_0", "vinject_0")
