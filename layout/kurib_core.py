#!/usr/bin/env python3
"""Layout of kurib_core: eleven cascoded stacks in a row, the rhigh interpolation string and the tap capacitors."""
import math

import gdstk

import draw
from draw import box, cuts, pin, place, ring

PITCH = 100.0
LANES = 8
SEGMENTS = LANES + 1
ROW = PITCH * SEGMENTS
MIDDLE = ROW / 2        # reference M, inside the string segment between lanes 3 and 4

# stack centres: reference A, lanes 0 to 3, reference M, lanes 4 to 7, reference B
STACK_X = sorted([PITCH * index for index in range(SEGMENTS + 1)] + [MIDDLE])

# heights (um); the stack cell's origin is at y = 0
CAP_TOP = -45.0         # upper edge of the first MIM in each lane column
CAP_STEP = 72.0         # 66.8 um MIM, 0.6 um Metal5 margin each side, 4 um between plates
STRING_Y = -30.0        # 26.9 um below the rings, so more than 20 um from every stack
RAIL = (0.0, 20.0)      # TopMetal2 VSS rail over the stack row
MIDDLE_GATE_END = -26.0  # reference M's gate wire stops 3.5 um above the string's Metal1
VM_PIN = (443.0, -40.0)  # below the string, in the gap between the MIM columns of lanes 3 and 4
CASCODE_Y = 9.4
VCAS_Y = 30.1
DRAIN_BAR = (30.9, 31.5)
TOP_EDGE = 38.0

# The rail and the VCAS line run 23.1 um past the end rings, so that the reference stacks
# see the same wires within 20 um as the lanes do.
ENDS = (-35.0, 935.0)

# kit PCells, each made once
DEVICES = [
    ("cascode", "nmos", {"w": "160u", "l": "2u", "ng": 8}),
    ("main", "nmos", {"w": "32u", "l": "4u", "ng": 4}),
    ("unit", "rhigh", {"w": "1u", "l": "33.7u"}),
    ("cap", "cmim", {"w": "66.8u", "l": "66.8u"}),
    ("main_gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 50, "vn_rows": 1}),
    ("cascode_gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 54, "vn_rows": 1}),
    ("via_m1_m2", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal2"}),
    ("via_m1_m3", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal3"}),
    ("via_m2_m3", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal3"}),
    ("via_m1_tm1", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}),
    ("via_m2_tm2", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2"}),
    ("via_m5_tm2", "via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal2"}),
]


def kit_devices(library):
    return draw.kit_devices(library, "kurib_core", DEVICES)


def stack_cell(devices):
    """Cascode over main, mid joined inside, main source and ring on VSS, gate contacts along both bars.

    Origin at the bottom centre of the main device. The main gate lands on Metal2 at (0, -0.7),
    the drain leaves on Metal2 above (0, 31.5), VCAS on Metal3 at y = 30.1, VSS on TopMetal2 at y = 4.
    """
    cell = gdstk.Cell("kurib_core_stack")

    # main: W 32 um in four 8 um fingers, L 4 um; strips at 4.38 um pitch, sources outside and centre
    place(cell, devices["main"], -8.91, 0.0)
    main_sources = [-8.76, 0.0, 8.76]
    main_drains = [-4.38, 4.38]

    # cascode: W 160 um in eight 20 um fingers, L 2 um; strips at 2.38 um pitch
    place(cell, devices["cascode"], -9.67, CASCODE_Y)
    cascode_sources = [-9.52, -4.76, 0.0, 4.76, 9.52]
    cascode_drains = [-7.14, -2.38, 2.38, 7.14]

    # main gate: poly bar below the fingers, contacts along it, Metal2 landing
    box(cell, "GatPoly", -8.57, -0.85, 8.57, -0.18)
    place(cell, devices["main_gate"], 0.0, -0.7)
    place(cell, devices["via_m1_m2"], 0.0, -0.7)

    # cascode gate: poly bar above the fingers, VCAS vias between the drain strips
    box(cell, "GatPoly", -9.33, CASCODE_Y + 20.18, 9.33, VCAS_Y + 0.15)
    place(cell, devices["cascode_gate"], 0.0, VCAS_Y)
    for x in (-4.76, 4.76):
        place(cell, devices["via_m1_m3"], x, VCAS_Y)

    # mid: main drains up, cascode sources down, to one Metal1 bar between the devices
    for x in main_drains:
        box(cell, "Metal1", x - 0.15, 0.0, x + 0.15, 8.9)
    for x in cascode_sources:
        box(cell, "Metal1", x - 0.15, 8.4, x + 0.15, CASCODE_Y + 0.5)
    box(cell, "Metal1", -9.67, 8.4, 9.67, 8.9)

    # drain: Via1 along the cascode drain strips, Metal2 strips joined above the gate bar
    for x in cascode_drains:
        box(cell, "Metal1", x - 0.15, CASCODE_Y, x + 0.15, CASCODE_Y + 20.0)
        cuts(cell, "Via1", 0.19, 0.22, x - 0.1, CASCODE_Y + 0.2, x + 0.1, CASCODE_Y + 19.8)
        box(cell, "Metal2", x - 0.15, CASCODE_Y + 0.1, x + 0.15, DRAIN_BAR[1])
    box(cell, "Metal2", -7.29, DRAIN_BAR[0], 7.29, DRAIN_BAR[1])

    # ring, 1.63 um clear of the cascode's Activ
    x0, y0, x1, y1 = -11.9, -2.6, 11.9, 32.8
    ring(cell, x0, y0, x1, y1)

    # VSS: Via1 along the main sources and the ring's sides, one Metal2 plate, three stacks to TopMetal2
    for x in main_sources:
        box(cell, "Metal1", x - 0.15, 0.0, x + 0.15, 8.0)
        cuts(cell, "Via1", 0.19, 0.22, x - 0.1, 0.6, x + 0.1, 7.4)
    for x in (x0 + 0.3, x1 - 0.3):
        cuts(cell, "Via1", 0.19, 0.22, x - 0.1, 0.6, x + 0.1, 7.4)
    box(cell, "Metal2", x0, 0.5, x1, 7.5)
    for x in (-5.0, 0.0, 5.0):
        place(cell, devices["via_m2_tm2"], x, 4.0)
    return cell


def string(top, devices):
    """18 equal rhigh units along the row, two a segment, lying along +x (rotated 90 degrees clockwise)."""
    unit = devices["unit"]
    half = 16.85            # half the 33.7 um body
    head = 17.0             # body centre to the inner edge of either Metal1 head
    track = (STRING_Y - 0.48, STRING_Y + 0.48)   # the heads' Metal1 is 0.96 um wide
    for segment in range(SEGMENTS):
        for centre in (PITCH * segment + 25.0, PITCH * segment + 75.0):
            place(top, unit, centre - half, STRING_Y + 0.5, rotation=-math.pi / 2)
        # inner node of the segment
        box(top, "Metal1", PITCH * segment + 25.0 + head, track[0], PITCH * segment + 75.0 - head, track[1])

    # VM, the inner node at x = 450 um, leaves its bar at the left end and runs down on Metal2,
    # because reference M's gate wire comes down to the bar's middle
    x, bottom = VM_PIN
    place(top, devices["via_m1_m2"], x, STRING_Y)
    box(top, "Metal2", x - 0.3, bottom, x + 0.3, STRING_Y)

    # taps, each joining two units at its lane's x
    for lane in range(LANES):
        x = PITCH * (lane + 1)
        box(top, "Metal1", x - 25.0 + head, track[0], x + 25.0 - head, track[1])
        place(top, devices["via_m1_tm1"], x, STRING_Y)

    # string ends, which the level above drives
    box(top, "Metal1", -1.0, track[0], 25.0 - head, track[1])
    box(top, "Metal1", 875.0 + head, track[0], 901.0, track[1])


def columns(top, devices):
    """Each stack's gate wire down to the string and its drain wire up to the top edge."""
    for x in STACK_X:
        bottom = MIDDLE_GATE_END if x == MIDDLE else STRING_Y
        box(top, "Metal2", x - 0.3, bottom, x + 0.3, -0.7)
        box(top, "Metal2", x - 0.3, DRAIN_BAR[0], x + 0.3, TOP_EDGE)

    # reference gates stop at the string's height on a pad of the tap via's size, not joined to VA or VB
    for x in (0.0, ROW):
        box(top, "Metal2", x - 0.35, STRING_Y - 0.305, x + 0.35, STRING_Y + 0.305)


def capacitors(top, devices):
    """Three cap_cmim a lane, stacked down the lane column; TopMetal1 to the tap, Metal5 tabs to VSS risers."""
    cap = devices["cap"]
    size = 66.8
    bottoms = [CAP_TOP - size - CAP_STEP * i for i in range(3)]
    # VSS risers halfway between columns, none at reference M
    risers = [PITCH * (segment + 0.5) for segment in range(SEGMENTS) if PITCH * (segment + 0.5) != MIDDLE]
    for lane in range(LANES):
        x = PITCH * (lane + 1)
        for bottom in bottoms:
            place(top, cap, x - size / 2, bottom)
            middle = bottom + size / 2
            # tabs reach the Metal5 risers halfway between columns; lanes 3 and 4 have none on the
            # middle side, where the gap between their columns is kept for the macro's risers
            for side in (-1, 1):
                if x + side * PITCH / 2 in risers:
                    box(top, "Metal5", x + side * 33.0, middle - 3.0, x + side * 50.0, middle + 3.0)
        # top plates: from the tap via down the column
        box(top, "TopMetal1", x - 1.5, CAP_TOP - 1.0, x + 1.5, STRING_Y)
        for upper, lower in zip(bottoms, bottoms[1:]):
            box(top, "TopMetal1", x - 1.5, lower + size - 0.5, x + 1.5, upper + 0.5)

    # risers from the last tab up to the rail
    for x in risers:
        box(top, "Metal5", x - 3.0, bottoms[-1] + size / 2 - 3.0, x + 3.0, 11.0)
        place(top, devices["via_m5_tm2"], x, 10.0)


def rail(top, devices):
    """VSS rail along the row and the VCAS line that joins every cascode gate."""
    # Rail drop. TopMetal2 20 um wide at 14.5 mOhm/sq at most is 0.725 mOhm per um. The chip's
    # VSS feeds both ends (x = -35 and 935 um) and the gaps beside reference M (x = 425 and
    # 475 um), so each outer span is a line of 460 um (0.33 Ohm) carrying five stacks of 100 uA.
    # A line loaded evenly and held at both ends sags I R / 8 at its middle: 0.5 mA x 0.33 Ohm / 8
    # = 21 uV (the five point loads give 19.9 uV at lane 1, 4.6 uV at lane 3). The 50 um span
    # between the middle feeds carries reference M's 100 uA at its centre, I R / 4 = 0.9 uV.
    # The path from each stack's sources up to the rail is the same cell, so no two stacks
    # differ by more than 21 uV, against 0.1 mV, in either mode.
    box(top, "TopMetal2", ENDS[0], RAIL[0], ENDS[1], RAIL[1])

    # VCAS on Metal3, brought down to Metal2 at both ends for its pins
    box(top, "Metal3", ENDS[0], VCAS_Y - 0.5, ENDS[1], VCAS_Y + 0.5)
    for x in (ENDS[0] + 1.5, ENDS[1] - 1.5):
        place(top, devices["via_m2_m3"], x, VCAS_Y)


def pins(top):
    """Ports on Metal1, Metal2 and TopMetal2, the layers whose text the kit's KLayout LVS reads."""
    lanes = [f"OUT{lane}" for lane in range(LANES)]
    drains = ["DA"] + lanes[:4] + ["DM"] + lanes[4:] + ["DB"]
    for x, name in zip(STACK_X, drains):
        pin(top, "Metal2", name, x - 0.3, TOP_EDGE - 1.0, x + 0.3, TOP_EDGE)

    pin(top, "Metal2", "GA", -0.3, STRING_Y + 1.0, 0.3, STRING_Y + 2.0)
    pin(top, "Metal2", "GB", ROW - 0.3, STRING_Y + 1.0, ROW + 0.3, STRING_Y + 2.0)
    pin(top, "Metal2", "GM", MIDDLE - 0.3, MIDDLE_GATE_END, MIDDLE + 0.3, MIDDLE_GATE_END + 1.0)
    pin(top, "Metal1", "VA", -1.0, STRING_Y - 0.48, 1.0, STRING_Y + 0.48)
    pin(top, "Metal1", "VB", ROW - 1.0, STRING_Y - 0.48, ROW + 1.0, STRING_Y + 0.48)
    pin(top, "Metal2", "VM", VM_PIN[0] - 0.3, VM_PIN[1], VM_PIN[0] + 0.3, VM_PIN[1] + 1.0)

    for x in (ENDS[0] + 1.5, ENDS[1] - 1.5):
        pin(top, "Metal2", "VCAS", x - 0.35, VCAS_Y - 0.3, x + 0.35, VCAS_Y + 0.3)
    # the middle feeds land in the gaps between reference M's ring and those of lanes 3 and 4
    for x0, x1 in ((ENDS[0], ENDS[0] + 3.0), (420.0, 430.0), (470.0, 480.0), (ENDS[1] - 3.0, ENDS[1])):
        pin(top, "TopMetal2", "VSS", x0, RAIL[0], x1, RAIL[1])


def build(path):
    library = gdstk.Library("kurib_core", unit=1e-6, precision=1e-9)
    devices = kit_devices(library)
    stack = stack_cell(devices)
    library.add(stack)

    top = gdstk.Cell("kurib_core")
    library.add(top)
    for x in STACK_X:
        place(top, stack, x, 0.0)
    columns(top, devices)
    string(top, devices)
    capacitors(top, devices)
    rail(top, devices)
    pins(top)

    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib_core", __doc__)
