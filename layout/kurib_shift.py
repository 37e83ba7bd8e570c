#!/usr/bin/env python3
"""Layout of kurib_shift: the rppd shift string, the loop capacitor, the 5 uA sink mirror and the disable clamp."""

import gdstk

import draw
from draw import box, cuts, pin, place, ring

# ring, outer edges (um)
WIDTH, HEIGHT = 60.2, 50.2

# mirror row: six W 2 um L 8 um devices at 9.5 um pitch, dummy A B B A dummy
ROW_X, ROW_Y, ROW_PITCH = 2.0, 3.0, 9.5
DEVICE_WIDTH = 8.68
GATE_Y = ROW_Y - 0.515          # centre of the poly bar below the row
VSS_BUS = (5.6, 6.2)
ISINK_BUS = (6.6, 7.2)
GA_BUS = (7.6, 8.2)

# shift string: five rppd units standing side by side, r0 (DA) on the right
STRING_X, STRING_Y, STRING_PITCH = 13.0, 12.0, 2.0
LOWER_HEAD = (STRING_Y - 0.43, STRING_Y - 0.13)
UPPER_HEAD = (STRING_Y + 20.13, STRING_Y + 20.43)

CAP_X, CAP_Y, CAP_SIZE = 19.5, 11.0, 36.5
CLAMP_X, CLAMP_Y = 1.8, 10.0

DEVICES = [
    ("unit", "rppd", {"w": "1u", "l": "20u", "b": 0}),
    ("cap", "cmim", {"w": "36.5u", "l": "36.5u"}),
    ("sink", "nmos", {"w": "2u", "l": "8u", "ng": 1}),
    ("clamp", "nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    ("sink_gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 20, "vn_rows": 1}),
    ("clamp_gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 1}),
    ("via_m2_m5", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}),
    ("via_m1_tm1", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}),
    ("via_m1_tm2", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2"}),
]


def strap(cell, x, bottom, top, bus=None):
    """Metal1 over a 0.3 um contact strip at x (its left edge), with Via1 onto a Metal2 bus."""
    box(cell, "Metal1", x, bottom, x + 0.3, top)
    if bus is not None:
        cuts(cell, "Via1", 0.19, 0.22, x + 0.05, bus[0] + 0.1, x + 0.25, bus[1] - 0.1)


def mirror(top, devices):
    """Sink mirror halves in the order A B B A between two dummies, gates on one poly bar below."""
    # xsink_in (A) and xsink (B) are each drawn as two W 2 um halves, so both centroids sit at the row's middle
    order = [None, "xsink_in", "xsink", "xsink", "xsink_in", None]
    for index, member in enumerate(order):
        x = ROW_X + ROW_PITCH * index
        reference = place(top, devices["sink"], x, ROW_Y)
        left, right = x, x + DEVICE_WIDTH - 0.3
        if member is None:
            # dummy: gate, source and drain down to the ring
            box(top, "GatPoly", x + 0.34, ROW_Y - 0.85, x + DEVICE_WIDTH - 0.34, ROW_Y - 0.18)
            place(top, devices["sink_gate"], x + DEVICE_WIDTH / 2, GATE_Y)
            box(top, "Metal1", left, GATE_Y - 0.08, right + 0.3, GATE_Y + 0.08)
            strap(top, left, 0.6, ROW_Y + 2.0)
            strap(top, right, 0.6, ROW_Y + 2.0)
            continue
        draw.matched(reference, "sink", member)
        place(top, devices["sink_gate"], x + DEVICE_WIDTH / 2, GATE_Y)

        # sources outside, drains toward the row's middle
        source, drain = (left, right) if index < 3 else (right, left)
        strap(top, source, ROW_Y, VSS_BUS[1], VSS_BUS)
        if member == "xsink_in":
            strap(top, drain, GATE_Y - 0.08, ISINK_BUS[1], ISINK_BUS)
        else:
            strap(top, drain, ROW_Y, GA_BUS[1], GA_BUS)

    # shared gate bar of the four halves
    first, last = ROW_X + ROW_PITCH, ROW_X + ROW_PITCH * 4 + DEVICE_WIDTH
    box(top, "GatPoly", first + 0.34, ROW_Y - 0.85, last - 0.34, ROW_Y - 0.18)
    box(top, "Metal1", first + 0.4, GATE_Y - 0.08, last - 0.4, GATE_Y + 0.08)

    # buses
    box(top, "Metal2", 0.0, VSS_BUS[0], WIDTH, VSS_BUS[1])
    for x in (0.0, WIDTH - 0.6):
        cuts(top, "Via1", 0.19, 0.22, x + 0.1, VSS_BUS[0] + 0.1, x + 0.5, VSS_BUS[1] - 0.1)
    box(top, "Metal2", first + 8.2, ISINK_BUS[0], last - 8.2, ISINK_BUS[1])
    box(top, "Metal2", CLAMP_X + 1.5, GA_BUS[0], ROW_X + ROW_PITCH * 3 + 0.5, GA_BUS[1])


def shift_string(top, devices):
    """Five rppd units in series, snaking between their upper and lower heads."""
    xs = [STRING_X - STRING_PITCH * k for k in range(5)]
    for x in xs:
        place(top, devices["unit"], x, STRING_Y)

    # r0-r1 and r2-r3 joined below, r1-r2 and r3-r4 above
    for k, head in ((0, LOWER_HEAD), (2, LOWER_HEAD), (1, UPPER_HEAD), (3, UPPER_HEAD)):
        box(top, "Metal1", xs[k + 1] + 0.02, head[0], xs[k] + 0.98, head[1])

    # DA: r0's upper head to Metal2
    x = xs[0]
    box(top, "Metal1", x + 0.02, UPPER_HEAD[0], x + 0.98, UPPER_HEAD[1] + 0.4)
    cuts(top, "Via1", 0.19, 0.22, x + 0.2, UPPER_HEAD[0] + 0.15, x + 0.8, UPPER_HEAD[1] + 0.3)
    box(top, "Metal2", x + 0.1, UPPER_HEAD[0] + 0.05, CAP_X - 1.35, UPPER_HEAD[1] + 0.4)

    # GA: r4's lower head down to the GA bus
    x = xs[4]
    box(top, "Metal1", x + 0.2, GA_BUS[0], x + 0.8, LOWER_HEAD[1])
    cuts(top, "Via1", 0.19, 0.22, x + 0.3, GA_BUS[0] + 0.1, x + 0.7, GA_BUS[1] - 0.1)


def capacitor(top, devices):
    """cap_cmim with GA on its top plate (TopMetal1) and DA on its bottom plate (Metal5)."""
    place(top, devices["cap"], CAP_X, CAP_Y)

    # bottom plate: Metal5 tab out to the left, down to the DA wire on Metal2
    tab_y = (UPPER_HEAD[0] + UPPER_HEAD[1] + 0.4) / 2
    box(top, "Metal5", CAP_X - 2.1, tab_y - 0.5, CAP_X - 0.5, tab_y + 0.5)
    place(top, devices["via_m2_m5"], CAP_X - 1.7, tab_y)

    # top plate: TopMetal1 down past the plate's edge to the GA bus
    x = CAP_X + 2.5
    place(top, devices["via_m1_tm1"], x, sum(GA_BUS) / 2)
    box(top, "TopMetal1", x - 0.82, GA_BUS[0] - 0.52, x + 0.82, CAP_Y + 1.0)


def clamp(top, devices):
    """Stacked disable clamp: the lower device's source on the ring, the upper device's drain on GA."""
    lower, upper = CLAMP_X, CLAMP_X + 1.2
    place(top, devices["clamp"], lower, CLAMP_Y)
    place(top, devices["clamp"], upper, CLAMP_Y)
    top_y = CLAMP_Y + 0.3

    box(top, "Metal1", 0.3, CLAMP_Y, lower + 0.23, top_y)
    box(top, "Metal1", lower + 0.58, CLAMP_Y, upper + 0.23, top_y)
    strap(top, upper + 0.51, GA_BUS[0], top_y, GA_BUS)

    # ENB: both gates up to one poly bar with its contacts
    for x in (lower, upper):
        box(top, "GatPoly", x + 0.34, top_y + 0.18, x + 0.47, CLAMP_Y + 0.95)
    box(top, "GatPoly", lower + 0.34, CLAMP_Y + 0.6, upper + 0.47, CLAMP_Y + 0.95)
    middle = (lower + upper + 0.81) / 2
    place(top, devices["clamp_gate"], middle, CLAMP_Y + 0.8)
    box(top, "Metal1", middle - 0.5, CLAMP_Y + 0.65, middle + 0.5, CLAMP_Y + 0.95)
    return middle


def pins(top, enb_x):
    pin(top, "Metal1", "VSS", 25.0, 0.0, 35.0, 0.6)
    pin(top, "TopMetal2", "VSS", 27.0, 0.0, 33.0, 2.0)
    pin(top, "Metal1", "ENB", enb_x - 0.5, CLAMP_Y + 0.65, enb_x + 0.5, CLAMP_Y + 0.95)
    pin(top, "Metal2", "ISINK", 29.0, ISINK_BUS[0], 31.0, ISINK_BUS[1])
    pin(top, "Metal2", "GA", 10.0, GA_BUS[0], 12.0, GA_BUS[1])
    pin(top, "Metal2", "DA", 15.0, UPPER_HEAD[0] + 0.05, 17.0, UPPER_HEAD[1] + 0.4)


def build(path):
    library = gdstk.Library("kurib_shift", unit=1e-6, precision=1e-9)
    devices = draw.kit_devices(library, "kurib_shift", DEVICES)
    top = gdstk.Cell("kurib_shift")
    library.add(top)

    mirror(top, devices)
    shift_string(top, devices)
    capacitor(top, devices)
    enb_x = clamp(top, devices)
    ring(top, 0.0, 0.0, WIDTH, HEIGHT)
    draw.vss_strap(top, devices["via_m1_tm2"], 0.0, WIDTH, (20.0, 40.0))
    pins(top, enb_x)

    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib_shift", __doc__)
