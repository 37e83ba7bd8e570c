#!/usr/bin/env python3
"""Layout of the kurib macro: the drawn leaves placed on the floorplan and joined by the top-level routes."""
import math

import gdstk

import draw
from draw import box, cuts, pin, place

# Frame: the core's own, reference A at x = 0 and reference B at x = 900 um, stack row at y = 0.
ROW_UM = 900.0
TOP_EDGE = 38.0
IRA_Y = 34.5
BOTTOM_EDGE = -462.0

# The reference currents (100 uA each) and the buffers' supply run 3 um wide, every other wire 1 um,
# which keeps each reference feed near 40 Ohm from the bias to its drain.
WIDE = {"ira": 3.0, "irb": 3.0, "irm": 3.0, "vdd_a": 3.0, "vdd_b": 3.0, "vdd_m": 3.0}
WIRE = 1.0
ESCAPE = 0.6
GAP = 1.5


def wire_width(wire):
    return WIDE.get(wire, WIRE)


def tracks(names, start, step):
    """Centres of side-by-side wires from an outer edge at start, stepping by step's sign."""
    centres, edge = {}, start
    for name in names:
        centres[name] = edge + step * wire_width(name) / 2
        edge += step * (wire_width(name) + GAP)
    return centres, edge


# channel between the core (its edge at x = -35 um) and the end generators: one Metal4 riser a wire
CHANNEL, CHANNEL_END = tracks(["ira", "vcas", "ida", "enb_a", "ga_shift", "inp_a", "inn_a", "out_a", "vdd_a",
                               "iba", "isa"], -36.0, -1.0)

# end generators, drawn for side A and mirrored about the row's middle for side B
LEAF_X = round(CHANNEL_END - 2.0)
SHIFT_ORIGIN = (LEAF_X, -12.5)      # shift A mirrored, its DA pad level with the drain wires
BUFFER_ORIGIN = (LEAF_X, -117.1)    # buffer A mirrored, its pins facing the channel
BIAS_ORIGIN = (299.0, -346.0)       # bias below the row, its left pads at x = 325 um

# band between the core and the bias: Metal3 tracks, top down. A side's wire runs left from its riser
# and side B's right from the next riser over, so each pair shares a track. The band sits below the
# corridor that takes the middle generator's wires across to the core.
BAND, _ = tracks(["ira", "ida", "isa", "iba", "vcas", "enb_a", "vdd_a"], -277.0, -1.0)

# bias pads (the bias's own frame, x = 26 um), each leaving on Metal2 to its riser left of the bias
BIAS_PADS = {"vcas": 36.8, "isb": 35.8, "isa": 34.8, "idb": 33.8, "ida": 32.8, "ibb": 31.8, "iba": 30.8,
             "irb": 29.8, "ira": 28.8, "iref": 27.8, "vdd_a": -10.5, "en": -95.0, "enb_a": -96.0, "mid": -97.0}
BIAS_PAD_X = 26.0
BIAS_VSS_PAD = -46.5
# signal pins on the bottom edge, between VSS and VDD, and the height of each one's run along the edge
PIN_X = {"mid": 254.0, "en": 258.0, "iref": 290.0}
PIN_RUN = {"mid": 5.0, "en": 3.0, "iref": 3.0}
ESCAPE_X, _ = tracks(["irb", "ira", "vcas", "isb", "isa", "idb", "ida", "ibb", "iba", "iref", "vdd_a", "en",
                      "enb_a", "mid"], 299.5, -1.0)

# VSS: TopMetal2 bus between the core and the bias, risers to the rail's ends and to its middle feeds
# beside reference M, and straps down to the bottom edge on either side of the bias
BUS_Y = (-297.0, -277.0)
SIDE_RISER = (-60.0, -35.0)
MIDDLE_FEEDS = ((420.0, 430.0), (470.0, 480.0))
VSS_STRAPS = ((230.0, 250.0), (692.0, 712.0))
VDD_STRAP = (330.0, 345.0)          # over the bias's left rows up to its VDD plate
VDD_PLATE_TOP = -337.0

# Middle generator, right of the bias: shift M above buffer M as on side A but not mirrored, so that
# their pins face the channel between them and the bias. Its wires cross to the core in the corridor
# between the core and the band, and rise into the core in the gap between the MIM columns of lanes 3
# and 4 (433.4 to 466.6 um), clear of reference M's ring (438.1 to 461.9 um) above the string.
MIDDLE_X = 722.0
SHIFT_M_ORIGIN = (MIDDLE_X, -350.0)
BUFFER_M_ORIGIN = (MIDDLE_X, SHIFT_M_ORIGIN[1] - 104.6)
SWITCH_ORIGIN = (830.0, -346.0)     # above buffer M's output, right of shift M
BIAS_RIGHT_X = 385.48
BIAS_RIGHT_PADS = {"irm": 38.8, "ibm": 39.8, "idm": 40.8, "ism": 41.8, "enb_m": -50.5, "en_m": -51.5}
MIDDLE_CHANNEL, _ = tracks(["irm", "ibm", "idm", "ism", "vdd_m", "en_m", "enb_m", "gm_shift", "inn_m", "inp_m"],
                           687.0, 1.0)
CORRIDOR, _ = tracks(["irm", "dm_link", "gm_shift", "inp_m", "inn_m", "out_m"], -258.0, -1.0)
VM_X, VM_BOTTOM = 443.0, -40.0     # the core's VM pin, a Metal2 strip down from the string
GAP_X = {"irm": 436.0, "inn_m": 440.0, "out_m": 443.0, "gm_shift": 452.5, "inp_m": 455.0, "dm_link": 463.5}


VIAS = [
    ("m1_m2", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal2"}),
    ("m1_m3", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal3"}),
    ("m1_m4", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal4"}),
    ("m2_m3", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal3"}),
    ("m2_m4", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal4"}),
    ("m3_m4", "via_stack", {"b_layer": "Metal3", "t_layer": "Metal4"}),
    ("m3_m4_wide", "via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 4, "vn_rows": 4}),
    ("m2_tm2", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2"}),
    ("m1_tm2", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2"}),
]

# Wires of the simulated top level (cells/kurib.spice): each joins the node at its first end to the
# node at its second, and the LVS copy keeps the second name. Side B's wires mirror side A's.
WIRES = {
    "ira": ("ira", "da"), "irb": ("irb", "db"),
    "ida": ("ida", "shift_da_a"), "idb": ("idb", "shift_db_b"),
    "da_link": ("shift_da_a", "da"), "db_link": ("shift_db_b", "db"),
    "isa": ("isink_a", "isa"), "isb": ("isink_b", "isb"),
    "iba": ("ibias_a", "iba"), "ibb": ("ibias_b", "ibb"),
    "vcas": ("vcas_core", "vcas"),
    "enb_a": ("enb_a", "enb"), "enb_b": ("enb_b", "enb"),
    "vdd_a": ("vdd_a", "VDD"), "vdd_b": ("vdd_b", "VDD"),
    "ga_shift": ("ga_shift_a", "ga"), "gb_shift": ("gb_shift_b", "gb"),
    "inp_a": ("inp_a", "ga"), "inp_b": ("inp_b", "gb"),
    "inn_a": ("inn_a", "va"), "inn_b": ("inn_b", "vb"),
    "out_a": ("va_out_a", "va"), "out_b": ("vb_out_b", "vb"),
    "en": ("en_bias", "EN"), "iref": ("iref_bias", "IREF"), "mid": ("mid_bias", "MID"),
    "irm": ("irm", "dm"), "idm": ("idm", "shift_dm_m"), "dm_link": ("shift_dm_m", "dm"),
    "ism": ("isink_m", "ism"), "ibm": ("ibias_m", "ibm"), "enb_m": ("enb_m", "midenb"), "en_m": ("en_m", "miden"),
    "vdd_m": ("vdd_m", "VDD"), "gm_shift": ("gm_shift_m", "gm"), "inp_m": ("inp_m", "gm"),
    "inn_m": ("inn_m", "vm"), "drive_m": ("vm_out_m", "switch_a_m"), "out_m": ("vm_switch_m", "vm"),
}

# side A wire -> side B wire
MIRRORED = {"ira": "irb", "ida": "idb", "da_link": "db_link", "isa": "isb", "iba": "ibb", "enb_a": "enb_b",
            "vdd_a": "vdd_b", "ga_shift": "gb_shift", "inp_a": "inp_b", "inn_a": "inn_b", "out_a": "out_b"}


def shift_pad(x, y):
    """A pad of shift A in the macro's frame (the cell is mirrored about its left edge)."""
    return SHIFT_ORIGIN[0] - x, SHIFT_ORIGIN[1] + y


def buffer_pad(x, y):
    return BUFFER_ORIGIN[0] - x, BUFFER_ORIGIN[1] + y


def band_y(wire):
    return BAND[next((a for a, b in MIRRORED.items() if b == wire), wire)]


def recorders(routes, vias):
    """A route and a via function that append to the given lists; a wide wire's Metal3 to Metal4
    via gets the 4 x 4 stack."""
    def route(wire, layer, *points, width=None):
        routes.append((wire, layer, width or wire_width(wire), list(points)))

    def via(wire, stack, x, y):
        if stack == "m3_m4" and wire in WIDE:
            stack = "m3_m4_wide"
        vias.append((wire, stack, x, y))
    return route, via


def side_a():
    """Routes and vias from the channel into the core, shift A and buffer A."""
    routes, vias = [], []
    route, via = recorders(routes, vias)

    def riser(wire, top):
        x = CHANNEL[wire]
        route(wire, "Metal4", (x, band_y(wire)), (x, top))
        via(wire, "m3_m4", x, band_y(wire))

    def to_pad(wire, pad, width=ESCAPE):
        """Up the channel from the band, then on Metal2 to a leaf's pad."""
        x = CHANNEL[wire]
        riser(wire, pad[1])
        via(wire, "m2_m4", x, pad[1])
        route(wire, "Metal2", (x, pad[1]), pad, width=width)

    def to_core(wire, pad, y, end_x, end_via):
        """From a leaf's pad on Metal2 into the channel, along it to height y, then on Metal3 to the core."""
        x = CHANNEL[wire]
        route(wire, "Metal2", pad, (x, pad[1]), width=ESCAPE)
        via(wire, "m2_m4", x, pad[1])
        route(wire, "Metal4", (x, pad[1]), (x, y))
        via(wire, "m3_m4", x, y)
        route(wire, "Metal3", (x, y), (end_x, y))
        via(wire, end_via, end_x, y)

    # reference current into DA, clear of the stack's ring (its top edge at y = 32.8 um)
    riser("ira", IRA_Y)
    via("ira", "m3_m4", CHANNEL["ira"], IRA_Y)
    route("ira", "Metal3", (CHANNEL["ira"], IRA_Y), (0.0, IRA_Y))
    via("ira", "m2_m3", 0.0, IRA_Y)

    # shift feed into the shift's own DA pad, so that DA's link to the core carries no current
    da_x, da_y = shift_pad(16.0, 32.5)
    to_pad("ida", (da_x, da_y))
    route("da_link", "Metal2", (da_x, da_y), (da_x, TOP_EDGE - 1.0), width=ESCAPE)
    via("da_link", "m2_m3", da_x, TOP_EDGE - 1.0)
    route("da_link", "Metal3", (da_x, TOP_EDGE - 1.0), (0.0, TOP_EDGE - 1.0))
    via("da_link", "m2_m3", 0.0, TOP_EDGE - 1.0)

    # cascode gate line, joined at the end of the core's own Metal3 line
    riser("vcas", 30.1)
    via("vcas", "m3_m4", CHANNEL["vcas"], 30.1)
    route("vcas", "Metal3", (CHANNEL["vcas"], 30.1), (-35.0, 30.1))

    # enable to the shift's clamp (a Metal1 pad) and down to the buffer's pad
    enb = shift_pad(2.805, 10.8)
    to_pad("enb_a", enb, width=0.3)
    via("enb_a", "via1", *enb)
    buffer_enb = buffer_pad(108.9, 8.8)
    branch_y = BUFFER_ORIGIN[1] - 3.0
    via("enb_a", "m2_m4", CHANNEL["enb_a"], branch_y)
    route("enb_a", "Metal2", (CHANNEL["enb_a"], branch_y), (buffer_enb[0], branch_y), buffer_enb, width=ESCAPE)

    # gate A from the shift, and the buffer's input sensing it at the core's pin
    to_core("ga_shift", shift_pad(11.0, 7.9), -27.0, 0.0, "m2_m3")
    to_core("inp_a", buffer_pad(5.5, 54.25), -25.0, 0.0, "m2_m3")

    # string end A: the buffer senses it on one wire and drives it on another (Kelvin)
    to_core("inn_a", buffer_pad(5.5, 55.25), -30.0, 4.0, "m1_m3")

    out_x, out_y = buffer_pad(70.5, 78.2)
    lane = -18.0        # between the buffer's top and the shift's bottom
    via("out_a", "m2_m3", out_x, out_y)
    route("out_a", "Metal3", (out_x, out_y), (out_x, lane), (CHANNEL["out_a"], lane))
    via("out_a", "m3_m4", CHANNEL["out_a"], lane)
    route("out_a", "Metal4", (CHANNEL["out_a"], lane), (CHANNEL["out_a"], -30.0))
    via("out_a", "m1_m4", CHANNEL["out_a"], -30.0)
    route("out_a", "Metal1", (CHANNEL["out_a"], -30.0), (-1.0, -30.0), width=0.96)

    # buffer supply and bias current
    to_pad("vdd_a", buffer_pad(4.1, 83.1))
    to_pad("iba", buffer_pad(9.5, 41.65))

    # shift sink current, along the lane above the buffer and round the shift's far side, so that it
    # reaches its pad without crossing the sink mirror's row
    sink_x, sink_y = shift_pad(30.0, 6.9)
    sink_lane = -15.0
    far_x = SHIFT_ORIGIN[0] - 62.0
    riser("isa", sink_lane)
    via("isa", "m3_m4", CHANNEL["isa"], sink_lane)
    route("isa", "Metal3", (CHANNEL["isa"], sink_lane), (far_x, sink_lane), (far_x, sink_y), (sink_x, sink_y))
    via("isa", "m2_m3", sink_x, sink_y)
    return routes, vias


def mirror_side(routes, vias):
    """Side B: side A reflected about x = 450 um, wires renamed."""
    def flip(point):
        return ROW_UM - point[0], point[1]
    return ([(MIRRORED.get(w, w), layer, width, [flip(p) for p in points]) for w, layer, width, points in routes
             if w != "vcas"],
            [(MIRRORED.get(w, w), stack, ROW_UM - x, y) for w, stack, x, y in vias if w != "vcas"])


def bias_side():
    """Escapes from the bias's pads to their risers, the band tracks and the bottom-edge pins."""
    routes, vias = [], []
    x0, y0 = BIAS_ORIGIN
    pad_x = x0 + BIAS_PAD_X
    for wire, local_y in BIAS_PADS.items():
        y = y0 + local_y
        x = ESCAPE_X[wire]
        routes.append((wire, "Metal2", ESCAPE, [(pad_x, y), (x, y)]))
        vias.append((wire, "m2_m4", x, y))
        if wire in PIN_X:
            low = BOTTOM_EDGE + PIN_RUN[wire]
            routes.append((wire, "Metal4", WIRE, [(x, y), (x, low)]))
            vias.append((wire, "m2_m4", x, low))
            routes.append((wire, "Metal2", WIRE, [(x, low), (PIN_X[wire], low), (PIN_X[wire], BOTTOM_EDGE + WIRE / 2)]))
            continue
        track = band_y(wire)
        routes.append((wire, "Metal4", wire_width(wire), [(x, y), (x, track)]))
        vias.append((wire, "m3_m4_wide" if wire in WIDE else "m3_m4", x, track))

        # tracks run to side A's channel, side B's, or both
        a_wire = next((a for a, b in MIRRORED.items() if b == wire), wire)
        ends = []
        if wire in CHANNEL:
            ends.append(CHANNEL[wire])
        if a_wire != wire:
            ends.append(ROW_UM - CHANNEL[a_wire])
        if wire in ("enb_a", "vdd_a"):
            ends.append(ROW_UM - CHANNEL[wire])
        for end in ends:
            name = wire if end < ROW_UM / 2 or wire not in MIRRORED else MIRRORED[wire]
            routes.append((name, "Metal3", wire_width(name), [(x, track), (end, track)]))
    return routes, vias


def middle_side():
    """Routes and vias of the middle generator: the bias's right pads, shift M, buffer M and the switch."""
    routes, vias = [], []
    route, via = recorders(routes, vias)

    def shift(x, y):
        return SHIFT_M_ORIGIN[0] + x, SHIFT_M_ORIGIN[1] + y

    def buffer(x, y):
        return BUFFER_M_ORIGIN[0] + x, BUFFER_M_ORIGIN[1] + y

    def switch(x, y):
        return SWITCH_ORIGIN[0] + x, SWITCH_ORIGIN[1] + y

    def from_bias(wire):
        """The bias's right pad on Metal2 to the wire's riser; the riser's x and the pad's height."""
        x, y = MIDDLE_CHANNEL[wire], BIAS_ORIGIN[1] + BIAS_RIGHT_PADS[wire]
        route(wire, "Metal2", (BIAS_ORIGIN[0] + BIAS_RIGHT_X, y), (x, y), width=ESCAPE)
        via(wire, "m2_m4", x, y)
        return x, y

    def to_leaf(wire, x, y, pad, width=ESCAPE):
        """Along the riser from height y to a leaf pad's height, then on Metal2 to the pad."""
        route(wire, "Metal4", (x, y), (x, pad[1]))
        via(wire, "m2_m4", x, pad[1])
        route(wire, "Metal2", (x, pad[1]), pad, width=width)

    def to_core(wire, x, y, end, end_via):
        """Up from height y to the wire's corridor track, across to the core's gap and up to end."""
        track, gap_x = CORRIDOR[wire], GAP_X[wire]
        route(wire, "Metal4", (x, y), (x, track))
        via(wire, "m3_m4", x, track)
        route(wire, "Metal3", (x, track), (gap_x, track))
        via(wire, "m3_m4", gap_x, track)
        route(wire, "Metal4", (gap_x, track), (gap_x, end[1]))
        if end[0] == gap_x:
            via(wire, end_via, gap_x, end[1])
        else:
            via(wire, "m3_m4", gap_x, end[1])
            route(wire, "Metal3", (gap_x, end[1]), end)
            via(wire, end_via, *end)

    # reference current into DM, above reference M's ring as IRA is above reference A's
    x, y = from_bias("irm")
    to_core("irm", x, y, (ROW_UM / 2, IRA_Y), "m2_m3")

    # shift feed into the shift's own DA pad, and the link from that pad up to DM, which carries none
    da = shift(16.0, 32.5)
    to_leaf("idm", *from_bias("idm"), da)
    track = CORRIDOR["dm_link"]
    route("dm_link", "Metal2", da, (da[0], track), width=ESCAPE)
    via("dm_link", "m2_m3", da[0], track)
    route("dm_link", "Metal3", (da[0], track), (GAP_X["dm_link"], track))
    via("dm_link", "m3_m4", GAP_X["dm_link"], track)
    route("dm_link", "Metal4", (GAP_X["dm_link"], track), (GAP_X["dm_link"], TOP_EDGE - 1.0))
    via("dm_link", "m3_m4", GAP_X["dm_link"], TOP_EDGE - 1.0)
    route("dm_link", "Metal3", (GAP_X["dm_link"], TOP_EDGE - 1.0), (ROW_UM / 2, TOP_EDGE - 1.0))
    via("dm_link", "m2_m3", ROW_UM / 2, TOP_EDGE - 1.0)

    # shift sink current, along the lane above the buffer and round the shift's far side
    sink_lane = SHIFT_M_ORIGIN[1] - 2.5
    x, y = from_bias("ism")
    route("ism", "Metal4", (x, y), (x, sink_lane))
    via("ism", "m3_m4", x, sink_lane)
    far_x, sink = SHIFT_M_ORIGIN[0] + 62.0, shift(30.0, 6.9)
    route("ism", "Metal3", (x, sink_lane), (far_x, sink_lane), (far_x, sink[1]), sink)
    via("ism", "m2_m3", *sink)

    # buffer bias current
    to_leaf("ibm", *from_bias("ibm"), buffer(9.5, 41.65))

    # MIDENB to the shift's clamp (a Metal1 pad) and down to the buffer's pad
    x, y = from_bias("enb_m")
    enb = shift(2.805, 10.8)
    to_leaf("enb_m", x, y, enb, width=0.3)
    via("enb_m", "via1", *enb)
    branch_y = BUFFER_M_ORIGIN[1] - 3.0
    buffer_enb = buffer(108.9, 8.8)
    route("enb_m", "Metal4", (x, y), (x, branch_y))
    via("enb_m", "m2_m4", x, branch_y)
    route("enb_m", "Metal2", (x, branch_y), (buffer_enb[0], branch_y), buffer_enb, width=ESCAPE)

    # buffer supply, from the VDD track of the band
    x = MIDDLE_CHANNEL["vdd_m"]
    via("vdd_m", "m3_m4", x, BAND["vdd_a"])
    to_leaf("vdd_m", x, BAND["vdd_a"], buffer(4.1, 83.1))

    # gate M from the shift, and the buffer's input sensing it at the core's pin (both end on GM's wire
    # above the string, which GM's wire does not reach)
    for wire, pad, end_y in (("gm_shift", shift(11.0, 7.9), -25.0), ("inp_m", buffer(5.5, 54.25), -23.0)):
        x = MIDDLE_CHANNEL[wire]
        route(wire, "Metal2", pad, (x, pad[1]), width=ESCAPE)
        via(wire, "m2_m4", x, pad[1])
        to_core(wire, x, pad[1], (ROW_UM / 2, end_y), "m2_m3")

    # VM: the buffer senses it on one wire and drives it through the switch on another (Kelvin), both
    # landing on VM's Metal2 below the string
    pad = buffer(5.5, 55.25)
    x = MIDDLE_CHANNEL["inn_m"]
    route("inn_m", "Metal2", pad, (x, pad[1]), width=ESCAPE)
    via("inn_m", "m2_m4", x, pad[1])
    to_core("inn_m", x, pad[1], (GAP_X["inn_m"], -36.0), "m2_m4")
    route("inn_m", "Metal2", (GAP_X["inn_m"], -36.0), (VM_X, -36.0), width=ESCAPE)

    out = buffer(70.5, 78.2)
    lane, rise_x = SHIFT_M_ORIGIN[1] - 5.5, SWITCH_ORIGIN[0] - 2.0
    switch_a, switch_b = switch(1.52, 1.2), switch(3.69, 1.2)
    via("drive_m", "m2_m3", *out)
    route("drive_m", "Metal3", out, (out[0], lane), (rise_x, lane), (rise_x, switch_a[1]))
    via("drive_m", "m2_m3", rise_x, switch_a[1])
    route("drive_m", "Metal2", (rise_x, switch_a[1]), switch_a, width=ESCAPE)

    out_x = SWITCH_ORIGIN[0] + 7.5
    route("out_m", "Metal2", switch_b, (out_x, switch_b[1]), width=ESCAPE)
    via("out_m", "m2_m4", out_x, switch_b[1])
    to_core("out_m", out_x, switch_b[1], (VM_X, VM_BOTTOM + 0.5), "m2_m4")

    # MIDEN to the switch's gate, along the lane and up between its A and B pads
    x, y = from_bias("en_m")
    gate = switch(2.605, 3.85)
    route("en_m", "Metal4", (x, y), (x, lane + 1.5))
    via("en_m", "m2_m4", x, lane + 1.5)
    route("en_m", "Metal2", (x, lane + 1.5), (gate[0], lane + 1.5), gate, width=ESCAPE)
    return routes, vias


def route_table():
    a_routes, a_vias = side_a()
    b_routes, b_vias = mirror_side(a_routes, a_vias)
    c_routes, c_vias = bias_side()
    m_routes, m_vias = middle_side()
    return a_routes + b_routes + c_routes + m_routes, a_vias + b_vias + c_vias + m_vias


ROUTES, ROUTE_VIAS = route_table()


def vss_network():
    """The TopMetal2 VSS straps as segments (node, node, length, width) in um, and the stacks' nodes.

    Each riser and strap runs between the centre lines of the rail (y = 10 um) and the bus. Reference M
    is counted with its 100 uA, as in the three-point mode. The leaves' own VSS currents (the shifts
    and buffers, tens of uA) are left out.
    """
    rail_y, bus_y = 10.0, sum(BUS_Y) / 2
    side = (SIDE_RISER[0] + SIDE_RISER[1]) / 2
    feeds = [sum(feed) / 2 for feed in MIDDLE_FEEDS]
    straps = [sum(strap) / 2 for strap in VSS_STRAPS]
    stacks = sorted([100.0 * k for k in range(10)] + [ROW_UM / 2])
    rail = sorted({-35.0, ROW_UM + 35.0, *feeds, *stacks})
    segments = [(("rail", a), ("rail", b), b - a, 20.0) for a, b in zip(rail, rail[1:])]
    riser_width = SIDE_RISER[1] - SIDE_RISER[0]
    segments += [(("rail", -35.0), ("bus", side), rail_y - bus_y + (-35.0 - side), riser_width),
                 (("rail", ROW_UM + 35.0), ("bus", ROW_UM - side), rail_y - bus_y + (-35.0 - side), riser_width)]
    segments += [(("rail", x), ("bus", x), rail_y - bus_y, feed[1] - feed[0]) for x, feed in zip(feeds, MIDDLE_FEEDS)]
    bus = sorted([side, *straps, *feeds, ROW_UM - side])
    segments += [(("bus", a), ("bus", b), b - a, BUS_Y[1] - BUS_Y[0]) for a, b in zip(bus, bus[1:])]
    segments += [(("bus", x), ("pin", x), bus_y - BOTTOM_EDGE, strap[1] - strap[0]) for x, strap in zip(straps, VSS_STRAPS)]
    return segments, [("rail", x) for x in stacks], [("pin", x) for x in straps]


def draw_route(top, layer, width, points):
    """Straight segments, each carried half a width past its ends so that corners close."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise SystemExit(f"diagonal segment {(xa, ya)} to {(xb, yb)} on {layer}")
        box(top, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def supplies(top, vias):
    """VSS bus and risers, the leaves' straps joined to them, and the VDD strap onto the bias's plate."""
    box(top, "TopMetal2", SIDE_RISER[0], BUS_Y[0], ROW_UM - SIDE_RISER[0], BUS_Y[1])
    for x0, x1 in (SIDE_RISER, (ROW_UM - SIDE_RISER[1], ROW_UM - SIDE_RISER[0]), *MIDDLE_FEEDS):
        box(top, "TopMetal2", x0, BUS_Y[0], x1, 20.0)
    for x0, x1 in VSS_STRAPS:
        box(top, "TopMetal2", x0, BOTTOM_EDGE, x1, BUS_Y[1])

    # leaves' VSS straps (TopMetal2 along their lower edges) reach the side risers
    for y in (SHIFT_ORIGIN[1], BUFFER_ORIGIN[1]):
        box(top, "TopMetal2", SHIFT_ORIGIN[0], y, SIDE_RISER[0], y + 2.0)
        box(top, "TopMetal2", ROW_UM - SIDE_RISER[0], y, ROW_UM - SHIFT_ORIGIN[0], y + 2.0)

    # shift M's and buffer M's straps to the right strap, and the switch's ring through a via stack
    # left of it onto a TopMetal2 tab from shift M's strap
    for y in (SHIFT_M_ORIGIN[1], BUFFER_M_ORIGIN[1]):
        box(top, "TopMetal2", VSS_STRAPS[1][1], y, MIDDLE_X, y + 2.0)
    x0, y0 = SWITCH_ORIGIN
    box(top, "Metal1", x0 - 4.0, y0 + 2.1, x0 + 0.3, y0 + 2.9)
    place(top, vias["m1_tm2"], x0 - 4.0, y0 + 2.5)
    box(top, "TopMetal2", MIDDLE_X + 60.0, SHIFT_M_ORIGIN[1], x0 - 2.5, SHIFT_M_ORIGIN[1] + 2.0)
    box(top, "TopMetal2", x0 - 5.5, SHIFT_M_ORIGIN[1], x0 - 2.5, y0 + 4.0)

    # bias VSS pad to the strap
    x0, y0 = BIAS_ORIGIN
    y = y0 + BIAS_VSS_PAD
    strap_x = sum(VSS_STRAPS[0]) / 2
    box(top, "Metal2", strap_x, y - ESCAPE / 2, x0 + BIAS_PAD_X, y + ESCAPE / 2)
    place(top, vias["m2_tm2"], strap_x, y)

    box(top, "TopMetal2", VDD_STRAP[0], BOTTOM_EDGE, VDD_STRAP[1], VDD_PLATE_TOP)


def pins(top):
    for lane in range(8):
        x = 100.0 * (lane + 1)
        pin(top, "Metal2", f"OUT{lane}", x - 0.3, TOP_EDGE - 1.0, x + 0.3, TOP_EDGE)
    pin(top, "TopMetal2", "VDD", VDD_STRAP[0], BOTTOM_EDGE, VDD_STRAP[1], BOTTOM_EDGE + 5.0)
    for x0, x1 in VSS_STRAPS:
        pin(top, "TopMetal2", "VSS", x0, BOTTOM_EDGE, x1, BOTTOM_EDGE + 5.0)
    for name, wire in (("EN", "en"), ("IREF", "iref"), ("MID", "mid")):
        x = PIN_X[wire]
        pin(top, "Metal2", name, x - 0.5, BOTTOM_EDGE, x + 0.5, BOTTOM_EDGE + 1.0)


def leaves():
    """The five drawn leaves, read from their own GDS files."""
    cells = {}
    for name in ("kurib_core", "kurib_shift", "kurib_buffer", "kurib_bias", "kurib_switch"):
        path = draw.ROOT / "build" / "gds" / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"no {path}: draw the leaves first (make layout)")
        cells[name] = next(c for c in gdstk.read_gds(str(path)).top_level() if c.name == name)
    return cells


def build(path):
    scratch = gdstk.Library("kurib_vias", unit=1e-6, precision=1e-9)
    cells = leaves()
    vias = draw.kit_devices(scratch, "kurib", VIAS)
    top = gdstk.Cell("kurib")

    place(top, cells["kurib_core"], 0.0, 0.0)
    place(top, cells["kurib_bias"], *BIAS_ORIGIN)
    for cell, (x, y) in (("kurib_shift", SHIFT_ORIGIN), ("kurib_buffer", BUFFER_ORIGIN)):
        place(top, cells[cell], x, y, rotation=math.pi, x_reflection=True)
        place(top, cells[cell], ROW_UM - x, y)
    place(top, cells["kurib_shift"], *SHIFT_M_ORIGIN)
    place(top, cells["kurib_buffer"], *BUFFER_M_ORIGIN)
    place(top, cells["kurib_switch"], *SWITCH_ORIGIN)

    for wire, layer, width, points in ROUTES:
        draw_route(top, layer, width, points)
    for wire, stack, x, y in ROUTE_VIAS:
        if stack == "via1":
            # one cut inside the shift's 0.3 um Metal1 pad
            box(top, "Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)
            cuts(top, "Via1", 0.19, 0.22, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        else:
            place(top, vias[stack], x, y)
    supplies(top, vias)
    pins(top)

    # only the cells that the macro uses, so that the file has one top cell
    library = gdstk.Library("kurib", unit=1e-6, precision=1e-9)
    used = top.dependencies(True)
    names = [cell.name for cell in used]
    if len(names) != len(set(names)):
        raise SystemExit("two cells of the macro share a name")
    library.add(top, *used)
    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib", __doc__)
