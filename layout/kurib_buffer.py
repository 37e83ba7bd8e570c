#!/usr/bin/env python3
"""Layout of kurib_buffer: input quad under its cascodes, the PMOS row in one NWell, Cc beside the pair."""
import math

import gdstk

import draw
from draw import box, cuts, pin, place, ring, tie

WIDTH, HEIGHT = 158.0, 97.1

# columns (um)
LEFT = 5.0              # left edge of the NMOS rows and the PMOS row
QUAD = 13.0             # left edge of the input quad
RIGHT = 94.0            # left edge of the small NMOS row beside the pair

# rows (um, lower Activ edge)
BOOST_Y = [8.5, 13.25, 18.0, 23.95, 28.7, 33.45]
MIRROR_Y = [39.4, 44.15, 48.9]
INPUT_Y = 57.0
CASCODE_Y = 66.9
PMOS_Y = 82.4
SMALL_Y = 9.5
DECAP = (141.0, 40.0)
CAP = (95.0, 30.5)
RESISTOR = (4.5, 2.5)   # left end and upper edge of the rppd body, which lies along +x

TIES_Y = [21.75, 37.2, 52.65, 64.9]
WELL = (2.5, 80.0, 155.5, 95.0)

# M3 lanes (x) and the M4 bridge (y) that joins IBIAS across the cell
LANE = {
    "cascode_gate": 3.2, "IBIAS": 7.0, "drain_n": 21.0, "mirror": 24.0, "comp": 30.0, "tail": 45.0,
    "stage1": 52.0, "OUT": 62.0,
    "feed_gate": 104.0, "ENB": 108.9, "enable": 111.59, "IBIAS_right": 114.8, "OUT_right": 116.0,
    "INP": 129.34, "cascode_gate_right": 139.5, "shift_mid": 155.7,
}
BRIDGE_Y = 15.0

# M2 tracks below the input row and above the small row (lower edge; 0.5 um high)
INP_Y, INN_Y = INPUT_Y - 3.0, INPUT_Y - 2.0
OUT_Y = 77.95
SMALL_TRACK = {"VSS": 19.0, "level": 20.0, "IBIAS": 21.0, "OUT": 22.0, "enable": 23.0, "feed_gate": 24.0,
               "shift_mid": 25.0}

# common-centroid orders, left to right: input halves, cascode halves, load fingers
INPUT_ORDER = ["xinput_n", "xinput_p", "xinput_p", "xinput_n"]
CASCODE_ORDER = ["xcascode_n", "xcascode_p", "xcascode_p", "xcascode_n"]
LOAD_ORDER = ["xload_n", "xload_p", "xload_p", "xload_n"] * 3

GATE_COLUMNS = [32, 16, 8, 4, 2, 1]

DEVICES = [
    ("input", "nmos", {"w": "13u", "l": "6u", "ng": 2}),
    ("input_dummy", "nmos", {"w": "6.5u", "l": "6u", "ng": 1}),
    ("cascode", "nmos", {"w": "20u", "l": "0.35u", "ng": 2}),
    ("cascode_dummy", "nmos", {"w": "10u", "l": "0.35u", "ng": 1}),
    ("boost", "nmos", {"w": "13.75u", "l": "16u", "ng": 5}),
    ("mirror", "nmos", {"w": "22u", "l": "4u", "ng": 8}),
    ("level", "nmos", {"w": "8.5u", "l": "6u", "ng": 1}),
    ("level_sink", "nmos", {"w": "5.5u", "l": "4u", "ng": 2}),
    ("shift_diode", "nmos", {"w": "1u", "l": "1u", "ng": 1}),
    ("decap", "nmos", {"w": "30u", "l": "10u", "ng": 1}),
    ("switch", "nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("enable_n", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    ("load_one", "pmos", {"w": "9u", "l": "2.25u", "ng": 1}),
    ("load_two", "pmos", {"w": "18u", "l": "2.25u", "ng": 2}),
    ("drive", "pmos", {"w": "37.12u", "l": "2.25u", "ng": 4}),
    ("drive_last", "pmos", {"w": "37.14u", "l": "2.25u", "ng": 4}),
    ("damp", "pmos", {"w": "10u", "l": "10u", "ng": 1}),
    ("feed", "pmos", {"w": "2u", "l": "2u", "ng": 1}),
    ("enable_p", "pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    ("off_gate", "pmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("shift", "rppd", {"w": "0.5u", "l": "150u"}),
    ("comp", "cmim", {"w": "45u", "l": "45u"}),
    ("via_m1_m3", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal3"}),
    ("via_m3_m4", "via_stack", {"b_layer": "Metal3", "t_layer": "Metal4"}),
    ("via_m2_m5", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"}),
    ("via_m2_tm1", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"}),
    ("via_m1_tm2", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2"}),
] + [(f"gate_{n}", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": n, "vn_rows": 1})
     for n in GATE_COLUMNS]


def kit_devices(library):
    return draw.kit_devices(library, "kurib_buffer", DEVICES)


def strips(x, length, fingers):
    """Centres of the source and drain strips of a device placed at x."""
    return [x + 0.15 + k * (length + 0.38) for k in range(fingers + 1)]


class Drawing:
    def __init__(self, cell, devices):
        self.cell = cell
        self.devices = devices

    def device(self, name, x, y, **tag):
        reference = place(self.cell, self.devices[name], x, y)
        if tag:
            draw.matched(reference, tag["group"], tag["member"])
        return reference

    # wiring primitives

    def strip(self, x, y0, y1):
        box(self.cell, "Metal1", x - 0.15, y0, x + 0.15, y1)

    def via1(self, x, y):
        box(self.cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        box(self.cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def tap(self, x, y0, y1, track):
        """Strip at x from y0 to y1, reaching the M2 track whose centre is at track."""
        self.strip(x, min(y0, track - 0.15), max(y1, track + 0.15))
        self.via1(x, track)

    def bar(self, x0, x1, y0, y1):
        box(self.cell, "Metal2", x0, y0, x1, y1)

    def lane(self, name, y0, y1, vias=()):
        x = LANE[name]
        box(self.cell, "Metal3", x - 0.18, min(y0, y1) - 0.3, x + 0.18, max(y0, y1) + 0.3)
        for y in vias:
            self.via2(x, y)

    def stack(self, x, y):
        place(self.cell, self.devices["via_m1_m3"], x, y)

    def gate(self, x0, x1, y, above=False, pad=None):
        """Poly bar along the finger ends below (or above) an Activ edge at y, its contacts and a Metal1 pad.

        Returns the centre line of the pad.
        """
        sign = 1 if above else -1
        bar = sorted((y + sign * 0.18, y + sign * 0.85))
        centre = y + sign * 0.7
        box(self.cell, "GatPoly", x0, bar[0], x1, bar[1])
        self.contacts(x0 + 0.05, x1 - 0.05, centre)
        left, right = pad if pad else (x0, x1)
        box(self.cell, "Metal1", left, centre - 0.25, right, centre + 0.25)
        return centre

    def contacts(self, x0, x1, y):
        """Tile the poly-to-Metal1 via_stacks along a bar, widest first."""
        x = x0
        for columns in GATE_COLUMNS:
            width = 0.34 * columns - 0.04
            while x + width <= x1 + 1e-9:
                place(self.cell, self.devices[f"gate_{columns}"], x + width / 2, y)
                x += width + 0.04
        if x == x0:
            raise SystemExit(f"gate bar {x0:.2f} to {x1:.2f} too short for a contact")


def sinks(d):
    """Boost sinks and the bias mirror rows: VSS bar low, drain bar high, IBIAS gate pads on one lane."""
    # boost sinks: three rows a side of five 2.75 um fingers, the sides alternating
    drain_vias = {"drain_n": [], "comp": []}
    pads = []
    for index, y in enumerate(BOOST_Y):
        net = "drain_n" if index % 2 == 0 else "comp"
        d.device("boost", LEFT, y)
        xs = strips(LEFT, 16.0, 5)
        for k, x in enumerate(xs):
            d.tap(x, y, y + 2.75, y + 0.5 if k % 2 == 0 else y + 2.25)
        d.bar(0.1, xs[-1] + 0.35, y + 0.1, y + 0.9)
        d.bar(xs[0] - 0.35, xs[-1] + 0.35, y + 1.85, y + 2.65)
        d.via1(0.3, y + 0.5)
        pads.append(d.gate(LEFT + 0.34, xs[-1] - 0.19, y))
        drain_vias[net].append(y + 2.25)

    # bias mirror: 2.75 um fingers at L 4 um, eight to a unit
    units = [[("bias", "IBIAS"), ("tail", "tail")], [("sink", "OUT"), ("sink", "OUT")], [None, ("sink", "OUT")]]
    lane_vias = {"IBIAS": [], "tail": [], "OUT": []}
    for y, row in zip(MIRROR_Y, units):
        first = None
        for slot, unit in enumerate(row):
            if unit is None:
                continue
            x = LEFT + slot * 37.34
            d.device("mirror", x, y)
            xs = strips(x, 4.0, 8)
            for k, strip_x in enumerate(xs):
                d.tap(strip_x, y, y + 2.75, y + 0.5 if k % 2 == 0 else y + 2.25)
            # units of one net share a drain bar
            right = xs[-1] + 0.35 if slot == len(row) - 1 or row[slot + 1][1] != unit[1] else xs[-1] + 2.35
            d.bar(xs[0] - 0.35, right, y + 1.85, y + 2.65)
            lane_vias[unit[1]].append(y + 2.25)
            first = x if first is None else first
        d.bar(0.1, LEFT + 37.34 + 35.34 + 0.2, y + 0.1, y + 0.9)
        d.via1(0.3, y + 0.5)
        last = LEFT + 37.34 + 35.34 - 0.34
        pads.append(d.gate(first + 0.34, last, y, pad=(LANE["IBIAS"] - 0.4, last)))

    for y in pads:
        d.stack(LANE["IBIAS"], y)
    d.lane("IBIAS", pads[0], pads[-1], vias=lane_vias["IBIAS"])
    place(d.cell, d.devices["via_m3_m4"], LANE["IBIAS"], BRIDGE_Y)
    return drain_vias, lane_vias


def pair(d):
    """Input quad (ABBA, shared sources) and the cascode halves above it, each row with a dummy at both ends."""
    half = 12.76
    for k, member in enumerate(INPUT_ORDER):
        d.device("input", QUAD + k * half, INPUT_Y, group="input", member=member)
    xs = strips(QUAD, 6.0, 8)
    taps = {"tail": INPUT_Y + 0.8, "drain_n": INPUT_Y + 3.25, "comp": INPUT_Y + 5.7}
    for j, x in enumerate(xs):
        # sources on even strips, each half's drain in its middle
        net = "tail" if j % 2 == 0 else ("drain_n" if INPUT_ORDER[j // 2] == "xinput_n" else "comp")
        d.tap(x, INPUT_Y, INPUT_Y + 6.5, taps[net])
    d.bar(QUAD - 0.2, xs[-1] + 0.35, INPUT_Y + 0.4, INPUT_Y + 1.2)
    d.bar(QUAD - 0.2, xs[-1] + 0.35, INPUT_Y + 2.85, INPUT_Y + 3.65)
    # comp runs on to Cc's bottom plate
    d.bar(QUAD - 0.2, 92.85, INPUT_Y + 5.3, INPUT_Y + 6.1)

    # gates: each half its own bar, INN and INP on M2 tracks below
    for k, member in enumerate(INPUT_ORDER):
        x = QUAD + k * half
        centre = d.gate(x + 0.34, x + half - 0.04, INPUT_Y)
        track = INN_Y + 0.25 if member == "xinput_n" else INP_Y + 0.25
        d.strip(x + 6.53, track - 0.15, centre)
        d.via1(x + 6.53, track)
    d.bar(LEFT, xs[-1] - 0.2, INN_Y, INN_Y + 0.5)
    d.bar(LEFT, LANE["INP"] + 0.3, INP_Y, INP_Y + 0.5)

    # dummies on VSS through the tie strip above the row
    for x in (QUAD - 0.6 - 6.68, xs[-1] + 0.15 + 0.6):
        d.device("input_dummy", x, INPUT_Y)
        d.gate(x + 0.34, x + 6.34, INPUT_Y + 6.5, above=True, pad=(x, x + 6.68))
        for strip_x in strips(x, 6.0, 1):
            d.strip(strip_x, INPUT_Y, TIES_Y[3] + 0.6)

    # cascodes, centred over the input halves
    centres = [QUAD + 6.53 + k * half for k in range(4)]
    rows = {"drain_n": 0.7, "comp": 3.3, "mirror": 5.9, "stage1": 8.5}
    for centre, member in zip(centres, CASCODE_ORDER):
        d.device("cascode", centre - 0.88, CASCODE_Y, group="cascode", member=member)
        source, drain = ("drain_n", "mirror") if member == "xcascode_n" else ("comp", "stage1")
        for x, net in ((centre - 0.73, source), (centre, drain), (centre + 0.73, source)):
            d.tap(x, CASCODE_Y, CASCODE_Y + 10.0, CASCODE_Y + rows[net])
    for y in rows.values():
        d.bar(17.0, 60.0, CASCODE_Y + y - 0.4, CASCODE_Y + y + 0.4)
    centre = d.gate(centres[0] - 0.54, centres[-1] + 0.54, CASCODE_Y)
    cuts(d.cell, "Via1", 0.19, 0.22, centres[0] - 0.5, centre - 0.1, centres[-1] + 0.5, centre + 0.1)
    d.bar(LANE["cascode_gate"] - 0.3, LANE["cascode_gate_right"] + 0.3, centre - 0.25, centre + 0.25)
    for x in (centres[0] - 0.88 - 0.6 - 1.03, centres[-1] + 0.88 + 0.6):
        d.device("cascode_dummy", x, CASCODE_Y)
        d.gate(x + 0.115, x + 0.915, CASCODE_Y, pad=(x, x + 1.03))
        for strip_x in strips(x, 0.35, 1):
            d.strip(strip_x, TIES_Y[3], CASCODE_Y + 10.0)
    return centre


def pmos_row(d):
    """Load interdigitated ABBAABBAABBA with a dummy each end, drive and damping capacitor beside it."""
    y = PMOS_Y
    pitch = 2.63
    load = LEFT + 2.93 + 0.6
    # sources on odd strips: fingers 2m - 1 and 2m share drain strip 2m and make one unit
    for fingers in [[0]] + [[k, k + 1] for k in range(1, 11, 2)] + [[11]]:
        member = LOAD_ORDER[fingers[0]]
        if any(LOAD_ORDER[k] != member for k in fingers):
            raise SystemExit(f"load fingers {fingers} share a drain strip but not a device")
        d.device("load_one" if len(fingers) == 1 else "load_two", load + fingers[0] * pitch, y,
                 group="load", member=member)
    levels = {"VDD": 0.7, "mirror": 2.9, "stage1": 5.1, "OUT": 7.3}
    for j, x in enumerate(strips(load, 2.25, 12)):
        net = "VDD" if j % 2 else ("mirror" if LOAD_ORDER[min(j, 11)] == "xload_n" else "stage1")
        d.tap(x, y, y + 9.0, y + levels[net])
    load_end = load + 12 * pitch + 0.3
    load_pad = d.gate(load + 0.34, load_end - 0.34, y)

    # dummies, every terminal on VDD
    for x in (LEFT, load_end + 0.6):
        d.device("load_one", x, y)
        d.gate(x + 0.34, x + 2.59, y, pad=(x, x + 2.93))
        for strip_x in strips(x, 2.25, 1):
            d.tap(strip_x, y - 0.95, y + 9.0, y + levels["VDD"])

    # drive: sixteen fingers of 148.5 um do not fall on the 5 nm grid, so the last four are 5 nm
    # wider (12 x 9.28 + 4 x 9.285 um). Those four stand on their own Activ, because where the two
    # finger widths shared a strip their contact columns overlapped into bars.
    drive = load_end + 0.6 + 2.93 + 0.6
    last = drive + 12 * pitch + 0.9
    for unit in range(3):
        d.device("drive", drive + unit * 4 * pitch, y)
    d.device("drive_last", last, y)
    for xs in (strips(drive, 2.25, 12), strips(last, 2.25, 4)):
        for j, x in enumerate(xs):
            d.tap(x, y, y + 9.28, y + levels["OUT" if j % 2 else "VDD"])
    drive_end = last + 4 * pitch + 0.3
    # one pSD over the row, so that the gaps between devices hold no narrow notch
    box(d.cell, "pSD", LEFT - 0.18, y - 0.3, drive_end + 0.18, y + 9.585)

    damp = 88.5
    d.device("damp", damp, y)
    for x in strips(damp, 10.0, 1):
        d.tap(x, y, y + 10.0, y + levels["VDD"])
    drive_pad = d.gate(drive + 0.34, damp + 10.34, y)

    # feed pair (shared gate), enable inverter's PMOS and the stage1 switch
    feed = (101.0, 104.4)
    for x in feed:
        d.device("feed", x, y)
    feed_pad = d.gate(feed[0] + 0.34, feed[1] + 2.34, y)
    d.tap(feed[0] + 0.15, y, y + 2.0, y + levels["VDD"])
    d.strip(feed[0] + 2.53, feed_pad - 0.25, y + 2.0)
    d.tap(feed[1] + 0.15, y, y + 2.0, y + levels["VDD"])
    d.tap(feed[1] + 2.53, y, y + 2.0, y + 2.9)
    d.bar(feed[1] + 2.18, LANE["cascode_gate_right"] + 0.3, y + 2.5, y + 3.3)

    enable_p, off_gate = 108.5, 111.0
    d.device("enable_p", enable_p, y)
    enable_pad = d.gate(enable_p + 0.405 - 0.45, enable_p + 0.405 + 0.45, y)
    d.tap(enable_p + 0.15, y, y + 0.5, y + levels["VDD"])
    d.tap(enable_p + 0.66, y, y + 0.5, y + 8.6)
    d.device("off_gate", off_gate, y)
    off_pad = d.gate(off_gate + 0.59 - 0.45, off_gate + 0.59 + 0.45, y)
    d.tap(off_gate + 0.15, y, y + 1.0, y + levels["VDD"])
    d.tap(off_gate + 1.03, y, y + 1.0, y + levels["stage1"])
    d.bar(enable_p + 0.31, LANE["enable"] + 0.3, y + 8.35, y + 8.85)

    # bars
    d.bar(WELL[0] + 0.5, off_gate + 1.5, y + 0.3, y + 1.1)
    d.via1(WELL[0] + 0.8, y + 0.7)
    d.bar(load - 0.2, load_end + 0.2, y + 2.5, y + 3.3)
    d.bar(load - 0.2, off_gate + 1.5, y + 4.7, y + 5.5)
    d.bar(drive - 0.2, drive_end + 0.2, y + 6.9, y + 7.7)

    # gate landings for the lanes
    d.stack(LANE["mirror"], load_pad)
    d.stack(LANE["stage1"], drive_pad)
    d.stack(LANE["feed_gate"], feed_pad)
    d.stack(LANE["ENB"], enable_pad)
    d.stack(LANE["enable"], off_pad)
    return {"mirror": [y + levels["mirror"], load_pad], "stage1": [drive_pad, y + levels["stage1"]],
            "OUT": [y + levels["OUT"]], "cascode_gate": y + 2.9, "enable": y + 8.6, "pad": load_pad}


def small_row(d):
    """Enable switches, level shifter and its sink beside the pair: gates on pads below, strips up to M2 tracks."""
    y = SMALL_Y
    track = {net: level + 0.25 for net, level in SMALL_TRACK.items()}

    # off_out, off_bias and enable_n share ENB on one poly bar
    switches = [(RIGHT, "switch", "OUT"), (RIGHT + 2.0, "switch", "IBIAS"), (RIGHT + 4.0, "enable_n", "enable")]
    for x, name, drain in switches:
        d.device(name, x, y)
        length = 0.5 if name == "switch" else 0.13
        height = 1.0 if name == "switch" else 0.5
        d.tap(x + 0.15, y, y + height, track["VSS"])
        d.tap(x + 0.53 + length, y, y + height, track[drain])
    enb = d.gate(RIGHT + 0.34, RIGHT + 4.47, y, pad=(RIGHT, LANE["ENB"] + 0.35))
    d.stack(LANE["ENB"], enb)

    level_sink = 112.5
    d.device("level_sink", level_sink, y)
    for k, x in enumerate(strips(level_sink, 4.0, 2)):
        d.tap(x, y, y + 2.75, track["level" if k == 1 else "VSS"])
    ibias = d.gate(level_sink + 0.34, level_sink + 8.72, y)
    d.stack(LANE["IBIAS_right"], ibias)

    diode = 123.0
    d.device("shift_diode", diode, y)
    d.tap(diode + 0.15, y, y + 1.0, track["level"])
    d.tap(diode + 1.53, y, y + 1.0, track["shift_mid"])
    pad = d.gate(diode + 0.34, diode + 1.34, y, pad=(diode + 0.34, diode + 1.68))
    d.strip(diode + 1.53, pad, y)

    level = 126.0
    d.device("level", level, y)
    d.tap(level + 0.15, y, y + 8.5, track["level"])
    d.tap(level + 6.53, y, y + 8.5, track["feed_gate"])
    inp = d.gate(level + 0.34, level + 6.34, y)
    d.stack(LANE["INP"], inp)

    # tracks
    d.bar(RIGHT - 0.2, WIDTH, track["VSS"] - 0.25, track["VSS"] + 0.25)
    d.via1(WIDTH - 0.3, track["VSS"])
    d.bar(level_sink + 4.18, level + 0.5, track["level"] - 0.25, track["level"] + 0.25)
    d.bar(RIGHT + 2.68, LANE["IBIAS_right"] + 0.3, track["IBIAS"] - 0.25, track["IBIAS"] + 0.25)
    d.bar(RIGHT + 0.68, LANE["OUT_right"] + 0.3, track["OUT"] - 0.25, track["OUT"] + 0.25)
    d.bar(RIGHT + 4.31, LANE["enable"] + 0.3, track["enable"] - 0.25, track["enable"] + 0.25)
    d.bar(LANE["feed_gate"] - 0.3, level + 6.88, track["feed_gate"] - 0.25, track["feed_gate"] + 0.25)
    d.bar(diode + 1.18, LANE["shift_mid"] + 0.3, track["shift_mid"] - 0.25, track["shift_mid"] + 0.25)
    return {"ENB": enb, "IBIAS": ibias, "INP": inp, "track": track}


def decap(d):
    x, y = DECAP
    d.device("decap", x, y)
    for strip_x in strips(x, 10.0, 1):
        d.tap(strip_x, y, y + 30.0, y + 5.4)
    d.bar(x - 0.2, WIDTH, y + 5.0, y + 5.8)
    d.via1(WIDTH - 0.3, y + 5.4)
    pad = d.gate(x + 0.34, x + 10.34, y, pad=(LANE["cascode_gate_right"] - 0.35, x + 10.34))
    d.stack(LANE["cascode_gate_right"], pad)
    return pad


def capacitor(d, comp_y):
    """Cc: bottom plate (Metal5) to comp on the left, top plate (TopMetal1) up to the OUT track."""
    x, y = CAP
    d.device("comp", x, y)
    place(d.cell, d.devices["via_m2_m5"], 92.5, comp_y)
    box(d.cell, "Metal5", 92.15, comp_y - 0.4, x, comp_y + 0.4)
    out = LANE["OUT_right"]
    place(d.cell, d.devices["via_m2_tm1"], out, OUT_Y + 0.25)
    box(d.cell, "TopMetal1", out - 0.82, y + 44.5, out + 0.82, OUT_Y + 0.25)


def resistor(d):
    """rppd step along the bottom edge, cascode_gate at its left end and shift_mid at its right."""
    x, y = RESISTOR
    place(d.cell, d.devices["shift"], x, y, rotation=-math.pi / 2)
    middle = y - 0.25
    box(d.cell, "Metal1", LANE["cascode_gate"], middle - 0.23, x - 0.13, middle + 0.23)
    box(d.cell, "Metal1", x + 150.13, middle - 0.23, LANE["shift_mid"], middle + 0.23)
    d.stack(LANE["cascode_gate"], middle)
    d.stack(LANE["shift_mid"], middle)
    return middle


def lanes(d, drain_vias, mirror_vias, pmos, small, cascode_pad, decap_pad, resistor_y):
    input_taps = {"tail": INPUT_Y + 0.8, "drain_n": INPUT_Y + 3.25, "comp": INPUT_Y + 5.7}
    cascode = {"drain_n": CASCODE_Y + 0.7, "comp": CASCODE_Y + 3.3, "mirror": CASCODE_Y + 5.9,
               "stage1": CASCODE_Y + 8.5}

    for net in ("drain_n", "comp"):
        vias = drain_vias[net] + [input_taps[net], cascode[net]]
        d.lane(net, min(vias), max(vias), vias=vias)
    d.lane("tail", mirror_vias["tail"][0], input_taps["tail"], vias=[mirror_vias["tail"][0], input_taps["tail"]])
    out = sorted(set(mirror_vias["OUT"])) + [OUT_Y + 0.25] + pmos["OUT"]
    d.lane("OUT", min(out), max(out), vias=out)
    d.bar(LANE["OUT"] - 0.3, LANE["OUT_right"] + 0.3, OUT_Y, OUT_Y + 0.5)
    d.lane("mirror", cascode["mirror"], max(pmos["mirror"]), vias=[cascode["mirror"], pmos["mirror"][0]])
    d.lane("stage1", cascode["stage1"], max(pmos["stage1"]), vias=[cascode["stage1"], pmos["stage1"][1]])

    # cascode gate: rppd end, cascode pad track, decap, feed drain
    d.lane("cascode_gate", resistor_y, cascode_pad, vias=[cascode_pad])
    d.lane("cascode_gate_right", decap_pad, pmos["cascode_gate"], vias=[cascode_pad, pmos["cascode_gate"]])

    track = small["track"]
    d.lane("feed_gate", track["feed_gate"], pmos["pad"], vias=[track["feed_gate"]])
    d.lane("ENB", small["ENB"], pmos["pad"])
    d.lane("enable", track["enable"], pmos["enable"], vias=[track["enable"], pmos["enable"]])
    d.lane("IBIAS_right", small["IBIAS"], track["IBIAS"], vias=[track["IBIAS"]])
    place(d.cell, d.devices["via_m3_m4"], LANE["IBIAS_right"], BRIDGE_Y)
    box(d.cell, "Metal4", LANE["IBIAS"], BRIDGE_Y - 0.3, LANE["IBIAS_right"], BRIDGE_Y + 0.3)
    d.lane("OUT_right", track["OUT"], OUT_Y + 0.25, vias=[track["OUT"]])
    d.lane("INP", small["INP"], INP_Y + 0.25, vias=[INP_Y + 0.25])
    d.lane("shift_mid", resistor_y, track["shift_mid"], vias=[track["shift_mid"]])


def pins(cell):
    """Ports on Metal2, where the kit's KLayout LVS reads their text."""
    pin(cell, "Metal2", "VSS", 1.0, BOOST_Y[0] + 0.1, 2.0, BOOST_Y[0] + 0.9)
    pin(cell, "TopMetal2", "VSS", 75.0, 0.0, 83.0, 2.0)
    pin(cell, "Metal2", "VDD", 3.6, PMOS_Y + 0.3, 4.6, PMOS_Y + 1.1)
    pin(cell, "Metal2", "IBIAS", 9.0, MIRROR_Y[0] + 1.85, 10.0, MIRROR_Y[0] + 2.65)
    pin(cell, "Metal2", "INN", LEFT, INN_Y, LEFT + 1.0, INN_Y + 0.5)
    pin(cell, "Metal2", "INP", LEFT, INP_Y, LEFT + 1.0, INP_Y + 0.5)
    pin(cell, "Metal2", "OUT", 70.0, OUT_Y, 71.0, OUT_Y + 0.5)
    enb = SMALL_Y - 0.7
    pin(cell, "Metal2", "ENB", LANE["ENB"] - 0.35, enb - 0.3, LANE["ENB"] + 0.35, enb + 0.3)


def build(path):
    library = gdstk.Library("kurib_buffer", unit=1e-6, precision=1e-9)
    devices = kit_devices(library)
    top = gdstk.Cell("kurib_buffer")
    library.add(top)
    d = Drawing(top, devices)

    ring(top, 0.0, 0.0, WIDTH, HEIGHT)
    draw.vss_strap(top, devices["via_m1_tm2"], 0.0, WIDTH, (40.0, 80.0, 120.0))
    for y in TIES_Y:
        tie(top, 0.6, y, 88.0, y + 0.6)
    ring(top, WELL[0] + 0.5, WELL[1] + 0.5, WELL[2] - 0.5, WELL[3] - 0.5, well=True)

    drain_vias, mirror_vias = sinks(d)
    cascode_pad = pair(d)
    pmos = pmos_row(d)
    small = small_row(d)
    decap_pad = decap(d)
    capacitor(d, INPUT_Y + 5.7)
    resistor_y = resistor(d)
    lanes(d, drain_vias, mirror_vias, pmos, small, cascode_pad, decap_pad, resistor_y)
    pins(top)

    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib_buffer", __doc__)
