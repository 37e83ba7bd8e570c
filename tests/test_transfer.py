import numpy as np
import pytest

from kurib import transfer


def logistic(vm, scale, vdd=1.2, points=1201):
    vin = np.linspace(0, vdd, points)
    return vin, vdd / (1 + np.exp((vin - vm) / scale))


def unity_points(vm, scale, vdd=1.2):
    # slope of vdd / (1 + e^u) is -vdd p (1 - p) / scale with p = 1 / (1 + e^u)
    root = np.sqrt(1 - 4 * scale / vdd)
    inputs = []
    for p in ((1 + root) / 2, (1 - root) / 2):
        inputs.append(vm + scale * np.log((1 - p) / p))
    return inputs


@pytest.mark.parametrize("vm", [0.45, 0.75])
def test_logistic_known_answer(vm):
    vin, vout = logistic(vm, 0.03)
    low, switch, high = transfer.input_thresholds(vin, vout)
    expect_low, expect_high = unity_points(vm, 0.03)
    assert low == pytest.approx(expect_low, abs=1e-3)
    assert high == pytest.approx(expect_high, abs=1e-3)
    assert low < switch < high
    assert vout[np.argmin(np.abs(vin - switch))] == pytest.approx(switch, abs=2e-3)


def test_steeper_stage_narrows_the_thresholds():
    widths = []
    for scale in (0.015, 0.03):
        vin, vout = logistic(0.6, scale)
        low, _, high = transfer.input_thresholds(vin, vout)
        expect_low, expect_high = unity_points(0.6, scale)
        assert (low, high) == (pytest.approx(expect_low, abs=1e-3), pytest.approx(expect_high, abs=1e-3))
        widths.append(high - low)
    assert widths[0] == pytest.approx(0.131, abs=2e-3)
    assert widths[1] == pytest.approx(0.217, abs=2e-3)


def test_non_inverting_stage_fails():
    vin, vout = logistic(0.6, 0.03)
    with pytest.raises(transfer.TransferError):
        transfer.input_thresholds(vin, vout[::-1])


def test_shallow_transfer_fails():
    vin = np.linspace(0, 1.2, 121)
    with pytest.raises(transfer.TransferError):
        transfer.input_thresholds(vin, 1.2 - 0.9 * vin)


def test_glitch_in_the_transition_fails():
    vin, vout = logistic(0.6, 0.03)
    vout = vout.copy()
    vout[601] = 0.0
    with pytest.raises(transfer.TransferError):
        transfer.input_thresholds(vin, vout)


@pytest.mark.parametrize("damage", ["nan", "short", "falling_input", "mismatched"])
def test_garbled_transfer_fails(damage):
    vin, vout = logistic(0.6, 0.03)
    if damage == "nan":
        vout = vout.copy()
        vout[600] = np.nan
    elif damage == "short":
        vin, vout = vin[:3], vout[:3]
    elif damage == "falling_input":
        vin = vin[::-1]
    else:
        vout = vout[:-1]
    with pytest.raises(transfer.TransferError):
        transfer.input_thresholds(vin, vout)
