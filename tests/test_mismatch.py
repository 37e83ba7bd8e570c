import math

import numpy as np
import pytest

from kurib import mismatch

# kit figures typed in for the known answers
NMOS_VT_MV_UM, NMOS_FACTUO_PCT_UM = 3.9, 0.5
PMOS_VT_MV_UM, PMOS_FACTUO_PCT_UM = 2.2, 0.33


# device sigmas

def test_stack_main_device_sigmas():
    threshold, factor = mismatch.device_sigmas("nmos", 32.0, 4.0)
    assert threshold == pytest.approx(NMOS_VT_MV_UM / math.sqrt(128) / 1000, rel=1e-9)
    expected = math.sqrt((NMOS_FACTUO_PCT_UM / 100 / math.sqrt(128)) ** 2 + (4e-9 / 32e-6) ** 2 + (2e-9 / 4e-6) ** 2)
    assert factor == pytest.approx(expected, rel=1e-9)


def test_mirror_device_sigmas():
    threshold, factor = mismatch.device_sigmas("pmos", 240.0, 2.0)
    assert threshold == pytest.approx(0.1004e-3, rel=1e-3)
    expected = math.sqrt((PMOS_FACTUO_PCT_UM / 100 / math.sqrt(480)) ** 2 + (4e-9 / 240e-6) ** 2 + (2e-9 / 2e-6) ** 2)
    assert factor == pytest.approx(expected, rel=1e-9)


def test_quarter_area_doubles_threshold_sigma():
    big, _ = mismatch.device_sigmas("nmos", 32.0, 4.0)
    small, _ = mismatch.device_sigmas("nmos", 16.0, 2.0)
    assert small == pytest.approx(2 * big)


@pytest.mark.parametrize("polarity, w, l", [("bjt", 1.0, 1.0), ("nmos", 0.0, 1.0), ("pmos", 1.0, -2.0),
                                            ("nmos", float("nan"), 1.0)])
def test_bad_device_fails(polarity, w, l):
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_sigmas(polarity, w, l)


# equivalent shifts and signs

def test_lane_factor_error_is_a_lower_threshold():
    assert mismatch.lane_shift(0.0, 0.007, 7.0) == pytest.approx(-0.001)
    assert mismatch.lane_shift(0.002, 0.0, 7.0) == pytest.approx(0.002)


def test_reference_factor_error_lowers_its_gate():
    assert mismatch.reference_shift(0.0, 0.01, 0.14) == pytest.approx(-0.0014)
    assert mismatch.reference_shift(0.001, 0.0, 0.14) == pytest.approx(0.001)


def test_copy_error_signs():
    assert mismatch.copy_error(12.0, 0.001, 0.0, 0.0, 0.0) == pytest.approx(0.012)
    assert mismatch.copy_error(12.0, 0.0, 0.0, 0.001, 0.0) == pytest.approx(-0.012)
    assert mismatch.copy_error(12.0, 0.0, 0.01, 0.0, 0.0) == pytest.approx(-0.01)
    assert mismatch.copy_error(12.0, 0.0, 0.0, 0.0, 0.01) == pytest.approx(0.01)


@pytest.mark.parametrize("call", [lambda: mismatch.lane_shift(0, 0, 0.0), lambda: mismatch.reference_shift(0, 0, -1),
                                  lambda: mismatch.copy_error(float("nan"), 0, 0, 0, 0)])
def test_bad_gain_fails(call):
    with pytest.raises(mismatch.MismatchError):
        call()


# split input device

def solved(gm_lower, gds_lower, gm_upper, gmb_upper, gds_upper, gate, lower_shift, upper_shift):
    """Drain current of the split device from its two node equations, drain held, tail at zero."""
    # i = gm_lower (gate - lower_shift) + gds_lower v
    # i = gm_upper (gate - upper_shift - v) - (gmb_upper + gds_upper) v
    matrix = np.array([[1.0, -gds_lower], [1.0, gm_upper + gmb_upper + gds_upper]])
    right = np.array([gm_lower * (gate - lower_shift), gm_upper * (gate - upper_shift)])
    return np.linalg.solve(matrix, right)[0]


CONDUCTANCES = (76.6e-6, 7.4e-6, 218e-6, 23.1e-6, 7.8e-6)


def test_split_device_weights_match_the_node_equations():
    k_lower, k_upper, transconductance = mismatch.split_device_weights(*CONDUCTANCES)
    assert transconductance == pytest.approx(solved(*CONDUCTANCES, 1.0, 0.0, 0.0), rel=1e-9)
    assert k_lower * transconductance == pytest.approx(-solved(*CONDUCTANCES, 0.0, 1.0, 0.0), rel=1e-9)
    assert k_upper * transconductance == pytest.approx(-solved(*CONDUCTANCES, 0.0, 0.0, 1.0), rel=1e-9)
    assert k_lower + k_upper == pytest.approx(1.0)
    assert 0.9 < k_lower < 1.0


def test_saturated_lower_half_takes_the_whole_input():
    assert mismatch.split_device_weights(1e-4, 0.0, 2e-4, 2e-5, 1e-5) == (pytest.approx(1.0), 0.0, pytest.approx(1e-4))


@pytest.mark.parametrize("values", [(0.0, 1e-6, 1e-4, 1e-5, 1e-6), (1e-4, -1e-6, 1e-4, 1e-5, 1e-6),
                                    (1e-4, 1e-6, float("nan"), 1e-5, 1e-6)])
def test_bad_conductances_fail(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.split_device_weights(*values)


# buffer offset

SIZES = {"xinput_na": ("nmos", 15.0, 10.0), "xinput_nb": ("nmos", 60.0, 1.0), "xload_n": ("pmos", 6.0, 1.5),
         "xinput_pa": ("nmos", 15.0, 10.0), "xinput_pb": ("nmos", 60.0, 1.0), "xload_p": ("pmos", 6.0, 1.5)}


def saturated_point():
    lower = {"ids": 8e-6, "gm": 80e-6, "gds": 0.0, "gmb": 10e-6}
    upper = {"ids": 8e-6, "gm": 200e-6, "gds": 8e-6, "gmb": 20e-6}
    load = {"ids": 8e-6, "gm": 40e-6, "gds": 0.5e-6, "gmb": 10e-6}
    return {"xinput_na": lower, "xinput_nb": upper, "xload_n": load,
            "xinput_pa": dict(lower), "xinput_pb": dict(upper), "xload_p": dict(load)}


def test_offset_sigma_known_answer():
    # lower halves saturated: they take the whole input, the upper halves none, the loads gm 40 / 80
    lower_vt, lower_f = mismatch.device_sigmas("nmos", 15.0, 10.0)
    load_vt, load_f = mismatch.device_sigmas("pmos", 6.0, 1.5)
    lower = lower_vt ** 2 + (lower_f * 0.1) ** 2
    load = 0.25 * (load_vt ** 2 + (load_f * 0.2) ** 2)
    expected = math.sqrt(2 * (lower + load))
    assert mismatch.buffer_offset_sigma(SIZES, saturated_point()) == pytest.approx(expected, rel=1e-9)
    assert 0.5e-3 < expected < 1e-3


def test_offset_sigma_grows_with_load_gm():
    point = saturated_point()
    base = mismatch.buffer_offset_sigma(SIZES, point)
    point["xload_p"]["gm"] *= 2
    assert mismatch.buffer_offset_sigma(SIZES, point) > base


@pytest.mark.parametrize("damage", ["device", "quantity", "current"])
def test_incomplete_operating_point_fails(damage):
    point = saturated_point()
    if damage == "device":
        del point["xload_p"]
    elif damage == "quantity":
        del point["xinput_nb"]["gmb"]
    else:
        point["xinput_pa"]["ids"] = 0.0
    with pytest.raises(mismatch.MismatchError):
        mismatch.buffer_offset_sigma(SIZES, point)


# draws

def test_draw_has_the_sigma_asked():
    values = mismatch.draw(np.random.default_rng(3), 2e-3, 200_000)
    assert values.std() == pytest.approx(2e-3, rel=0.01)
    assert abs(values.mean()) < 4 * 2e-3 / math.sqrt(200_000)


@pytest.mark.parametrize("sigma, count", [(-1e-3, 10), (float("nan"), 10), (1e-3, 0)])
def test_bad_draw_fails(sigma, count):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(np.random.default_rng(3), sigma, count)


FITTED = {"sink_gm_id": 7.0, "ref_slope": 0.14, "pin_gm_id": 12.0, "mirror_a": 1.0, "mirror_b": 0.5}


def test_instance_shifts_sigmas_and_correlation():
    stack, mirror = (0.35e-3, 0.0007), (0.1e-3, 0.001)
    shifts = mismatch.instance_shifts(np.random.default_rng(5), 100_000, FITTED, stack, mirror, (1e-3, 2e-3))
    assert shifts["shift0"].std() == pytest.approx(math.hypot(0.35e-3, 0.0007 / 7.0), rel=0.02)
    assert shifts["shift_b"].std() == pytest.approx(math.hypot(0.35e-3, 0.0007 * 0.14), rel=0.02)
    copy = math.sqrt(2) * math.hypot(12.0 * 0.1e-3, 0.001)
    assert shifts["mirror_shift_a"].std() == pytest.approx(copy, rel=0.02)
    assert shifts["mirror_shift_b"].std() == pytest.approx(0.5 * copy, rel=0.02)
    # the copies share their input device: half of each copy's variance
    assert np.corrcoef(shifts["mirror_shift_a"], shifts["mirror_shift_b"])[0, 1] == pytest.approx(0.5, abs=0.02)
    assert abs(np.corrcoef(shifts["shift0"], shifts["shift1"])[0, 1]) < 0.02
    assert shifts["offset_shift_a"].std() == pytest.approx(1e-3, rel=0.02)
    assert shifts["offset_shift_b"].std() == pytest.approx(2e-3, rel=0.02)
    assert set(shifts) == {f"shift{k}" for k in range(8)} | {"shift_a", "shift_b", "mirror_shift_a",
                                                             "mirror_shift_b", "offset_shift_a", "offset_shift_b"}


def test_instance_shifts_without_a_fitted_gain_fails():
    fitted = dict(FITTED)
    del fitted["sink_gm_id"]
    with pytest.raises(KeyError):
        mismatch.instance_shifts(np.random.default_rng(5), 10, fitted, (1e-3, 0.0), (1e-3, 0.0), (1e-3, 1e-3))
