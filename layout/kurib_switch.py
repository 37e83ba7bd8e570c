#!/usr/bin/env python3
"""Layout of kurib_switch: the stacked NMOS pair between the middle buffer's output and VM."""

import gdstk

import draw
from draw import box, cuts, pin, place, ring

# ring, outer edges (um)
WIDTH, HEIGHT = 4.8, 5.0

# the pair: A's device on the left, B's on the right, Activ bottoms at ROW_Y
LEFT_X, RIGHT_X, ROW_Y = 1.6, 2.8, 2.0
DEVICE_W = 1.0
GATE_BAR = (ROW_Y + DEVICE_W + 0.6, ROW_Y + DEVICE_W + 0.95)
PAD_Y = (0.9, 1.5)

DEVICES = [
    ("pass", "nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    ("gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 1}),
]


def pad(top, name, x0, x1, y0, y1):
    """Metal1 under a Metal2 pin, joined by Via1."""
    box(top, "Metal1", x0, y0, x1, y1)
    box(top, "Metal2", x0, y0, x1, y1)
    cuts(top, "Via1", 0.19, 0.22, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    pin(top, "Metal2", name, x0, y0, x1, y1)


def pair(top, devices):
    place(top, devices["pass"], LEFT_X, ROW_Y)
    place(top, devices["pass"], RIGHT_X, ROW_Y)
    top_y = ROW_Y + DEVICE_W

    # pass_mid: the left device's right strip to the right device's left strip
    box(top, "Metal1", LEFT_X + 0.58, ROW_Y, RIGHT_X + 0.23, top_y)

    # A and B: the outer strips down to their pads
    box(top, "Metal1", LEFT_X + 0.07, PAD_Y[0], LEFT_X + 0.23, top_y)
    pad(top, "A", LEFT_X - 0.4, LEFT_X + 0.23, *PAD_Y)
    box(top, "Metal1", RIGHT_X + 0.58, PAD_Y[0], RIGHT_X + 0.74, top_y)
    pad(top, "B", RIGHT_X + 0.58, RIGHT_X + 1.2, *PAD_Y)

    # EN: both gates up to one poly bar with its contacts
    for x in (LEFT_X, RIGHT_X):
        box(top, "GatPoly", x + 0.34, top_y + 0.18, x + 0.47, GATE_BAR[1])
    box(top, "GatPoly", LEFT_X + 0.34, GATE_BAR[0], RIGHT_X + 0.47, GATE_BAR[1])
    middle = (LEFT_X + RIGHT_X + 0.81) / 2
    place(top, devices["gate"], middle, sum(GATE_BAR) / 2)
    pad(top, "EN", middle - 0.3, middle + 0.3, GATE_BAR[0], GATE_BAR[1] + 0.15)


def build(path):
    library = gdstk.Library("kurib_switch", unit=1e-6, precision=1e-9)
    devices = draw.kit_devices(library, "kurib_switch", DEVICES)
    top = gdstk.Cell("kurib_switch")
    library.add(top)

    pair(top, devices)
    ring(top, 0.0, 0.0, WIDTH, HEIGHT)
    pin(top, "Metal1", "VSS", 1.5, 0.0, 3.3, 0.6)

    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib_switch", __doc__)
