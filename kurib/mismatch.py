"""Mismatch draws for the model: device sigmas from the kit's figures, equivalent gate shifts and the buffer offset."""
import math

import numpy as np

# kit's single-device figures: delvto in mV um and factuo in % um, over sqrt(W L)
DELVTO_MV_UM = {"nmos": 3.9, "pmos": 2.2}
FACTUO_PCT_UM = {"nmos": 0.5, "pmos": 0.33}
# The kit's mismatch library also draws each instance's W and L apart, 4 nm and 2 nm one sigma,
# whatever the size. They matter at L 2 um and below, so we carry them as current-factor errors.
DW_NM = 4.0
DL_NM = 2.0

# input device, mirror load and boost sink, one side of the buffer each: every one of them sets
# the current that the side's cascode carries into the load
BUFFER_SIDES = (("xinput_n", "xload_n", "xboost_n"), ("xinput_p", "xload_p", "xboost_p"))
OPERATING_POINT = ("ids", "gm", "gds", "gmb")


class MismatchError(ValueError):
    pass


def device_sigmas(polarity, w_um, l_um):
    """One sigma of a device's threshold shift (V) and of its current factor (fraction)."""
    if polarity not in DELVTO_MV_UM:
        raise MismatchError(f"no mismatch figures for a device of polarity {polarity!r}")
    if not (w_um > 0 and l_um > 0) or not math.isfinite(w_um * l_um):
        raise MismatchError(f"W {w_um} um and L {l_um} um must be positive")
    root_area = math.sqrt(w_um * l_um)
    threshold = DELVTO_MV_UM[polarity] / root_area / 1000.0
    factor = math.hypot(FACTUO_PCT_UM[polarity] / root_area / 100.0, DW_NM / 1000.0 / w_um, DL_NM / 1000.0 / l_um)
    return threshold, factor


def lane_shift(threshold, factor, gm_id):
    """Lane threshold shift that moves the current as the device's own threshold and factor errors do.

    A current factor up by f carries f more current, as a threshold lower by f / (gm/ID) would.
    """
    if not gm_id > 0:
        raise MismatchError("gm/ID must be positive")
    return np.asarray(threshold) - np.asarray(factor) / gm_id


def reference_shift(threshold, factor, slope):
    """Reference gate shift: the forced current needs slope * f less gate drive when the factor is up by f."""
    if not slope > 0:
        raise MismatchError("the reference slope must be positive")
    return np.asarray(threshold) - np.asarray(factor) * slope


def copy_error(gm_id, input_threshold, input_factor, copy_threshold, copy_factor):
    """Fractional error of a PMOS mirror copy against its input device.

    A higher input threshold pulls the shared gate further from VDD, so the copy carries more;
    a higher copy threshold or a stronger input device makes it carry less.
    """
    if not gm_id > 0:
        raise MismatchError("gm/ID must be positive")
    return (gm_id * (np.asarray(input_threshold) - np.asarray(copy_threshold))
            + np.asarray(copy_factor) - np.asarray(input_factor))


def buffer_offset_sigma(sizes, point):
    """One sigma of a buffer's input offset (V) from its first-stage devices.

    sizes maps each device to (polarity, W um, L um) and point maps it to its ids, gm, gds and gmb.
    Each device's threshold and current-factor errors become one gate shift, sigma_d^2 =
    sigma_vt^2 + (sigma_f ids / gm)^2. On each side the input device, the boost sink and the
    mirror load all set the current that the cascode passes to the load, so a gate shift of a
    device reaches the input with the weight k_d = gm_d / gm_input. Then

        sigma_offset^2 = sum over both sides of (k_d sigma_d)^2

    The tail, the cascodes, the second stage and the bias mirror are left out: the tail's error is
    common to both sides, a cascode's is divided by its own gain, and the others by the first
    stage's gain.
    """
    total = 0.0
    for side in BUFFER_SIDES:
        for device in side:
            if device not in sizes or device not in point:
                raise MismatchError(f"no size or operating point for {device}")
            missing = [q for q in OPERATING_POINT if q not in point[device]]
            if missing:
                raise MismatchError(f"{device} has no {', '.join(missing)} in its operating point")
            values = [point[device][q] for q in OPERATING_POINT]
            if not all(math.isfinite(v) for v in values):
                raise MismatchError(f"{device} has an operating point that is not finite")
            if not (point[device]["ids"] > 0 and point[device]["gm"] > 0):
                raise MismatchError(f"{device} carries no current or has no gm")
        gm_input = point[side[0]]["gm"]
        for device in side:
            threshold, factor = device_sigmas(*sizes[device])
            shift = math.hypot(threshold, factor * point[device]["ids"] / point[device]["gm"])
            total += (point[device]["gm"] / gm_input * shift) ** 2
    return math.sqrt(total)


def draw(rng, sigma, count):
    """count normal draws of the given sigma about zero."""
    if not (sigma >= 0 and math.isfinite(sigma)):
        raise MismatchError(f"sigma {sigma} must be finite and not negative")
    if count < 1:
        raise MismatchError("at least one sample is needed")
    return rng.normal(0.0, sigma, count)


def instance_shifts(rng, count, fitted, stack, mirror, offsets, lanes=8):
    """Model instance parameters for count mismatch samples.

    fitted holds the model's parameters (sink_gm_id, ref_slope, pin_gm_id, mirror_a and mirror_b),
    stack and mirror are (threshold, factor) sigmas of a stack's main device and of a mirror device,
    and offsets the two buffers' offset sigmas. Both copies share the mirror's input device, so
    their errors are correlated.
    """
    shifts = {}
    for k in range(lanes):
        shifts[f"shift{k}"] = lane_shift(draw(rng, stack[0], count), draw(rng, stack[1], count), fitted["sink_gm_id"])
    for end in ("a", "b"):
        shifts[f"shift_{end}"] = reference_shift(draw(rng, stack[0], count), draw(rng, stack[1], count),
                                                 fitted["ref_slope"])
    input_threshold, input_factor = draw(rng, mirror[0], count), draw(rng, mirror[1], count)
    for end in ("a", "b"):
        error = copy_error(fitted["pin_gm_id"], input_threshold, input_factor, draw(rng, mirror[0], count),
                           draw(rng, mirror[1], count))
        shifts[f"mirror_shift_{end}"] = fitted[f"mirror_{end}"] * error
    for end, sigma in zip(("a", "b"), offsets):
        shifts[f"offset_shift_{end}"] = draw(rng, sigma, count)
    return shifts
