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


# buffer offset

SIZES = {"xinput_n": ("nmos", 26.0, 6.0), "xload_n": ("pmos", 54.0, 2.25), "xboost_n": ("nmos", 41.25, 16.0),
         "xinput_p": ("nmos", 26.0, 6.0), "xload_p": ("pmos", 54.0, 2.25), "xboost_p": ("nmos", 41.25, 16.0)}


def first_stage_point():
    source = {"ids": 5e-6, "gm": 90e-6, "gds": 0.1e-6, "gmb": 20e-6}
    load = {"ids": 11.5e-6, "gm": 180e-6, "gds": 0.5e-6, "gmb": 30e-6}
    boost = {"ids": 6.5e-6, "gm": 45e-6, "gds": 0.05e-6, "gmb": 10e-6}
    return {"xinput_n": source, "xload_n": load, "xboost_n": boost,
            "xinput_p": dict(source), "xload_p": dict(load), "xboost_p": dict(boost)}


def shift(polarity, w, l, ids, gm):
    threshold, factor = mismatch.device_sigmas(polarity, w, l)
    return math.hypot(threshold, factor * ids / gm)


def test_offset_sigma_known_answer():
    # weights gm_d / gm_input: input 1, load 2, boost sink 0.5
    per_side = (shift("nmos", 26.0, 6.0, 5e-6, 90e-6) ** 2 + (2 * shift("pmos", 54.0, 2.25, 11.5e-6, 180e-6)) ** 2
                + (0.5 * shift("nmos", 41.25, 16.0, 6.5e-6, 45e-6)) ** 2)
    expected = math.sqrt(2 * per_side)
    assert mismatch.buffer_offset_sigma(SIZES, first_stage_point()) == pytest.approx(expected, rel=1e-9)
    assert 0.4e-3 < expected < 1.2e-3


def test_offset_sigma_follows_each_side_in_either_order():
    point = first_stage_point()
    point["xload_p"]["gm"] *= 2
    swapped = first_stage_point()
    swapped["xload_n"]["gm"] *= 2
    base = mismatch.buffer_offset_sigma(SIZES, first_stage_point())
    assert mismatch.buffer_offset_sigma(SIZES, point) > base
    assert mismatch.buffer_offset_sigma(SIZES, point) == pytest.approx(mismatch.buffer_offset_sigma(SIZES, swapped))


def test_stronger_input_device_lowers_the_offset():
    point = first_stage_point()
    base = mismatch.buffer_offset_sigma(SIZES, point)
    for side in ("xinput_n", "xinput_p"):
        point[side]["gm"] *= 2
    assert mismatch.buffer_offset_sigma(SIZES, point) < base


@pytest.mark.parametrize("damage", ["device", "quantity", "current", "garbled"])
def test_incomplete_operating_point_fails(damage):
    point = first_stage_point()
    if damage == "device":
        del point["xboost_p"]
    elif damage == "quantity":
        del point["xinput_n"]["gmb"]
    elif damage == "current":
        point["xinput_p"]["ids"] = 0.0
    else:
        point["xload_n"]["gm"] = float("nan")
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
