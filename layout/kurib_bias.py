#!/usr/bin/env python3
"""Layout of kurib_bias: the cascoded PMOS mirror row, the gate filter and rows of the branch devices."""

import gdstk

import draw
from draw import box, cuts, pin, place, ring

# mirror row: one column per main finger, its two-finger cascode unit above
PITCH = 3.4
ARRAY_X = 30.0
CASCODE_Y = 11.3
MID_BAR = (10.35, 10.85)
VCP_LINE = (CASCODE_Y + 12.45, CASCODE_Y + 12.75)
VDD_PLATE = (0.5, 9.5)
WELL_TIES = (-2.4, CASCODE_Y + 13.9)

# wiring: Metal2 stubs from the devices to Metal3 tracks, Metal4 risers at the left joining tracks
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
RISER_X = 2.0
PIN_X = ARRAY_X - 4.0
FINGER_GAP = 1.2

DEVICES = [
    ("main", "pmos", {"w": "10u", "l": "2u", "ng": 1}),
    ("cascode", "pmos", {"w": "24u", "l": "0.5u", "ng": 2}),
    ("p_inverter", "pmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    ("p_clamp_iref", "pmos", {"w": "10u", "l": "0.5u", "ng": 1}),
    ("p_clamp", "pmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("p_diode", "pmos", {"w": "8u", "l": "0.5u", "ng": 1}),
    ("p_decap", "pmos", {"w": "10u", "l": "20u", "ng": 1}),
    ("p_pullup", "pmos", {"w": "0.3u", "l": "2u", "ng": 1}),
    ("n_inverter", "nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    ("n_nand", "nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    ("n_pass", "nmos", {"w": "4u", "l": "0.13u", "ng": 1}),
    ("n_clamp_vcas", "nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("n_clamp", "nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    ("n_sink", "nmos", {"w": "2u", "l": "4u", "ng": 1}),
    ("n_sink_upper", "nmos", {"w": "8u", "l": "4u", "ng": 1}),
    ("n_decap_sink", "nmos", {"w": "10u", "l": "20u", "ng": 1}),
    ("n_diode", "nmos", {"w": "2u", "l": "2u", "ng": 1}),
    ("n_triode", "nmos", {"w": "3.7u", "l": "4u", "ng": 1}),
    ("n_decap", "nmos", {"w": "10u", "l": "10u", "ng": 1}),
    ("unit", "rhigh", {"w": "1u", "l": "33.7u"}),
    ("cap", "cmim", {"w": "66.8u", "l": "66.8u"}),
    ("gate_bar", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 3, "vn_rows": 1}),
    ("gate", "via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    ("via_m2_m3", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal3"}),
    ("via_m3_m5", "via_stack", {"b_layer": "Metal3", "t_layer": "Metal5"}),
    ("via_m3_tm1", "via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}),
    ("via_m2_tm2", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2"}),
]

# finger L and W (um) of the rows below the mirror
SIZES = {
    "main": (2.0, 10.0), "p_inverter": (0.13, 2.0), "p_clamp_iref": (0.5, 10.0), "p_clamp": (0.5, 1.0),
    "p_diode": (0.5, 8.0), "p_decap": (20.0, 10.0), "p_pullup": (2.0, 0.3), "n_inverter": (0.13, 1.0),
    "n_nand": (0.13, 2.0), "n_pass": (0.13, 4.0), "n_clamp_vcas": (0.5, 1.0),
    "n_clamp": (0.13, 0.3), "n_sink": (4.0, 2.0), "n_sink_upper": (4.0, 8.0), "n_decap_sink": (20.0, 10.0),
    "n_diode": (2.0, 2.0), "n_triode": (4.0, 3.7), "n_decap": (10.0, 10.0),
}

# PMOS row, one finger each: (device, source, gate, drain); multi-finger devices repeat
PMOS_FINGERS = [
    ("p_inverter", "VDD", "EN", "ENB"),                 # xinv_enb_p
    ("p_inverter", "VDD", "ENB", "en_buf"),             # xinv_en_p
    ("p_inverter", "VDD", "MID", "MIDENB"),             # xnand_mid_p
    ("p_inverter", "VDD", "en_buf", "MIDENB"),          # xnand_en_p
    ("p_inverter", "VDD", "MIDENB", "MIDEN"),           # xinv_mid_p
    ("p_clamp_iref", "VDD", "en_buf", "IREF"),          # xclamp_iref
    ("p_clamp", "VDD", "en_buf", "PG"),                 # xclamp_pg
    ("p_clamp", "VDD", "en_buf", "VCP"),                # xclamp_pc
    ("p_inverter", "VCP", "MIDENB", "VCPM"),            # xcpm_pass_p
    ("p_clamp", "VDD", "MIDEN", "VCPM"),                # xcpm_off
    ("p_pullup", "VDD", "MIDEN", "PGM"),                # xpgm_off
    ("p_diode", "drain_pc", "VCP", "VCP"),              # xpc_diode
    ("main", "VDD", "VCP", "drain_pc"),                 # xpc_triode, three fingers
    ("main", "VDD", "VCP", "drain_pc"),
    ("main", "VDD", "VCP", "drain_pc"),
    ("p_decap", "VDD", "VCP", "VDD"),                   # xdecap_pc
]

NMOS_FINGERS = [
    ("n_inverter", "VSS", "EN", "ENB"),                 # xinv_enb_n
    ("n_inverter", "VSS", "ENB", "en_buf"),             # xinv_en_n
    ("n_nand", "nand_mid", "MID", "MIDENB"),            # xnand_mid_n
    ("n_nand", "VSS", "en_buf", "nand_mid"),            # xnand_en_n
    ("n_inverter", "VSS", "MIDENB", "MIDEN"),           # xinv_mid_n
    ("n_inverter", "VCP", "MIDEN", "VCPM"),             # xcpm_pass_n
    ("n_pass", "PG", "MIDEN", "PGM"),                   # xpgm_pass, two fingers
    ("n_pass", "PG", "MIDEN", "PGM"),
    ("n_clamp_vcas", "VSS", "ENB", "VCAS"),             # xclamp_vcas
] + [finger for copy, gate in (("ra", "ENB"), ("rb", "ENB"), ("da", "ENB"), ("db", "ENB"), ("sa", "ENB"),
                               ("sb", "ENB"), ("rm", "MIDENB"), ("dm", "MIDENB"), ("sm", "MIDENB"))
     for finger in (
    ("n_clamp", f"clamp_{copy}", gate, "I" + copy.upper()),      # xclamp_<copy>
    ("n_clamp", "VSS", gate, f"clamp_{copy}"),                   # xclamp_<copy>_low
)] + [
    ("n_sink", "VSS", "feed_pf", "feed_bot"),           # xsink_ref
    ("n_sink_upper", "feed_bot", "feed_pf", "feed_pf"),  # xsink_ref2
    ("n_decap_sink", "VSS", "sink_gate", "VSS"),        # xdecap_sink, two fingers
    ("n_decap_sink", "VSS", "sink_gate", "VSS"),
] + [("n_sink", "VSS", "sink_gate", "sink_bot")] * 4 + [          # xsink_pc
    ("n_sink_upper", "sink_bot", "sink_gate", "VCP")] * 4 + [     # xsink_pc2
    ("n_diode", "drain_nc", "VCAS", "VCAS"),            # xnc_diode
    ("n_triode", "VSS", "VCAS", "drain_nc"),            # xnc_triode
    ("n_decap", "VSS", "VCAS", "VSS"),                  # xdecap_nc
]


# copies of the middle generator: mains on PGM, cascodes on VCPM
MIDDLE_COPIES = ("rm", "bm", "dm", "sm")
MATCHED = ("xmain_in", "xmain_ra", "xmain_rb", "xmain_rm")


def mirror_columns():
    """Column table of the mirror row: (kind, main, cascode, gate net, drain net), left to right.

    The four matched devices take 80 columns in a mirror-symmetric order between two dummies;
    the other copies and the feeds sit outside them, with a dummy at each end of the row.
    """
    matched = {"in": "IREF", "ra": "IRA", "rb": "IRB", "rm": "IRM"}
    half = []
    for index in range(10):
        half += ["ra", "in", "rm", "rb"] if index % 2 == 0 else ["rb", "rm", "in", "ra"]
    order = half + half[::-1]

    def pair(name, drain, gate="PG"):
        if name in MIDDLE_COPIES:
            gate = "PGM"
        return ("pair", f"xmain_{name}", f"xcas_{name}", gate, drain)

    dummy = ("dummy", None, None, "VDD", "VDD")
    left = [("feed", "xmain_pf", None, "IREF", "feed_pf"), pair("ba", "IBA"), pair("ba", "IBA"),
            pair("da", "IDA"), pair("sa", "ISA"), pair("dm", "IDM"), pair("sm", "ISM"), pair("nf", "VCAS")]
    right = [pair("nf", "VCAS"), pair("bm", "IBM"), pair("bm", "IBM"), pair("sb", "ISB"), pair("db", "IDB"),
             pair("bb", "IBB"), pair("bb", "IBB")]
    core = [pair(name, matched[name], "IREF" if name == "in" else "PG") for name in order]
    return [dummy] + left + [dummy] + core + [dummy] + right + [dummy]


def cascode_gate(entry):
    kind, main = entry[0], entry[1]
    if kind == "pair" and main.removeprefix("xmain_") in MIDDLE_COPIES:
        return "VCPM"
    return "VCP"


class Channel:
    """Horizontal Metal3 tracks, one a net, that Metal2 stubs from the devices land on."""

    def __init__(self, nets, first, step):
        self.y = {net: first + step * index for index, net in enumerate(nets)}
        self.span = {}

    def stub(self, cell, net, x, y):
        track = self.y[net]
        box(cell, "Metal2", x - 0.15, min(y, track - 0.2), x + 0.15, max(y, track + 0.2))
        cuts(cell, "Via2", 0.19, 0.22, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def bottom(self):
        return min(self.y.values()) - TRACK_PITCH / 2

    def draw(self, cell):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            box(cell, "Metal3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)


def via1(cell, x, y):
    cuts(cell, "Via1", 0.19, 0.22, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def column(top, devices, x, entry, lower, upper, middle):
    """One column of the mirror row at x (left edge of the main's Activ), wired to its tracks."""
    kind, main, cascode, gate, drain = entry

    # main: source left with Via1 to the VDD plate, drain right
    reference = place(top, devices["main"], x, 0.0)
    if main in MATCHED:
        draw.matched(reference, "mirror", main)
    box(top, "Metal1", x, 0.0, x + 0.3, 10.0)
    cuts(top, "Via1", 0.19, 0.22, x + 0.05, 0.6, x + 0.25, VDD_PLATE[1] - 0.1)
    drain_top = MID_BAR[1] if kind == "feed" else CASCODE_Y + 12.0
    box(top, "Metal1", x + 2.38, 0.0, x + 2.68, drain_top)

    # main gate: poly bar below, contact and Via1 in the middle
    box(top, "GatPoly", x + 0.34, -0.85, x + 2.34, -0.18)
    place(top, devices["gate_bar"], x + 1.34, -0.6)
    box(top, "Metal1", x + 1.14, -0.85, x + 1.54, -0.35)
    via1(top, x + 1.34, -0.6)
    if kind == "dummy":
        box(top, "Metal2", x + 1.19, -0.8, x + 1.49, VDD_PLATE[0] + 0.5)
        cuts(top, "Via1", 0.19, 0.22, x + 2.43, 0.6, x + 2.63, VDD_PLATE[1] - 0.1)
    else:
        lower.stub(top, gate, x + 1.34, -0.45)

    if kind == "feed":
        # uncascoded: the drain leaves upward from above the plate
        via1(top, x + 2.53, 10.6)
        upper.stub(top, drain, x + 2.53, 10.45)
        return

    # cascode: sources on the main's drain strip and on a left strip joined by the mid bar
    reference = place(top, devices["cascode"], x + 0.62, CASCODE_Y)
    if main in MATCHED:
        draw.matched(reference, "mirror_cascode", cascode)
    box(top, "Metal1", x + 0.62, MID_BAR[0], x + 0.92, CASCODE_Y + 12.0)
    box(top, "Metal1", x + 0.62, MID_BAR[0], x + 2.68, MID_BAR[1])
    shared = "drain_" + main.removeprefix("xmain_") if main else None
    if shared in middle.y:
        via1(top, x + 0.77, sum(MID_BAR) / 2)
        middle.stub(top, shared, x + 0.77, MID_BAR[0] + 0.1)

    if kind == "dummy":
        # every terminal on VDD: drain and a gate bar below the fingers join the mid bar
        box(top, "Metal1", x + 1.5, MID_BAR[1] - 0.1, x + 1.8, CASCODE_Y + 12.0)
        box(top, "GatPoly", x + 0.96, CASCODE_Y - 0.85, x + 2.34, CASCODE_Y - 0.18)
        place(top, devices["gate_bar"], x + 1.65, CASCODE_Y - 0.6)
        # the VCP line above is tapped here, where no drain stub passes
        via1(top, x + 1.65, sum(VCP_LINE) / 2)
        upper.stub(top, "VCP", x + 1.65, VCP_LINE[0])
        return

    box(top, "Metal1", x + 1.5, CASCODE_Y, x + 1.8, CASCODE_Y + 12.0)
    cuts(top, "Via1", 0.19, 0.22, x + 1.55, CASCODE_Y + 0.2, x + 1.75, CASCODE_Y + 11.8)
    upper.stub(top, drain, x + 1.65, CASCODE_Y + 0.1)
    box(top, "GatPoly", x + 0.96, CASCODE_Y + 12.18, x + 2.34, CASCODE_Y + 12.85)
    place(top, devices["gate_bar"], x + 1.65, sum(VCP_LINE) / 2)


def cascode_lines(top, table, upper):
    """Metal1 over the cascode gates, one piece for each run of columns on the same net.

    The middle copies' columns sit among the matched ones, so VCP is cut around each of them, and
    every piece is tapped up to its net's track on Metal2 beside the column's drain stub.
    """
    runs = []
    for index, entry in enumerate(table):
        net = cascode_gate(entry)
        if runs and runs[-1][0] == net:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    for net, first, last in runs:
        x0, x1 = ARRAY_X + PITCH * first, ARRAY_X + PITCH * last
        box(top, "Metal1", x0 + 0.62, VCP_LINE[0], x1 + 2.68, VCP_LINE[1])
        via1(top, x0 + 0.77, sum(VCP_LINE) / 2)
        upper.stub(top, net, x0 + 0.77, VCP_LINE[0])


def mirror_row(top, devices, lower, upper, middle):
    table = mirror_columns()
    for index, entry in enumerate(table):
        column(top, devices, ARRAY_X + PITCH * index, entry, lower, upper, middle)
    left = ARRAY_X
    right = ARRAY_X + PITCH * (len(table) - 1) + 2.68
    cascode_lines(top, table, upper)

    # NWell ties around the row, joined to the VDD plate along both sides
    x0, x1 = left - 1.6, right + 1.6
    ring(top, x0, WELL_TIES[0], x1, WELL_TIES[1], well=True)
    box(top, "Metal2", x0, VDD_PLATE[0], x1, VDD_PLATE[1])
    for x in (x0 + 0.3, x1 - 0.3):
        cuts(top, "Via1", 0.19, 0.22, x - 0.1, VDD_PLATE[0] + 0.1, x + 0.1, VDD_PLATE[1] - 0.1)
    lower.stub(top, "VDD", x0 + 0.3, VDD_PLATE[0] + 0.5)

    # TopMetal2 rail over the mains, so that the chip's VDD reaches the plate all along the row
    # and not only through its ends
    box(top, "TopMetal2", x0, VDD_PLATE[0], x1, VDD_PLATE[1])
    for index in range(int((x1 - x0 - 4.0) // 10.0) + 1):
        place(top, devices["via_m2_tm2"], x0 + 2.0 + 10.0 * index, sum(VDD_PLATE) / 2)
    pin(top, "TopMetal2", "VDD", x0, VDD_PLATE[0], x0 + 3.0, VDD_PLATE[1])
    return x1


def finger_row(top, devices, fingers, y, lower, upper, well):
    """Single-finger devices side by side, Activ bottom at y; sources and drains up, gates down."""
    x = ARRAY_X
    tallest = max(SIZES[name][1] for name, _, _, _ in fingers)
    for name, source, gate, drain in fingers:
        length, width = SIZES[name]
        place(top, devices[name], x, y)
        active = length + 0.68
        for strip, net in ((x + 0.15, source), (x + active - 0.15, drain)):
            box(top, "Metal1", strip - 0.15, y, strip + 0.15, y + width)
            cuts(top, "Via1", 0.19, 0.22, strip - 0.1, y + 0.05, strip + 0.1, y + width - 0.05)
            upper.stub(top, net, strip, y)

        # gate contact below the finger
        centre = x + 0.34 + length / 2
        half = max(length / 2, 0.2)
        box(top, "GatPoly", centre - half, y - 1.0, centre + half, y - 0.18)
        place(top, devices["gate"], centre, y - 0.75)
        box(top, "Metal1", centre - 0.15, y - 0.95, centre + 0.15, y - 0.55)
        via1(top, centre, y - 0.75)
        lower.stub(top, gate, centre, y - 0.55)
        x += active + FINGER_GAP

    # ties: n+ in the NWell for PMOS, p+ substrate contacts for NMOS, tapped to their rail above
    x0, y0, x1, y1 = ARRAY_X - 1.4, y - 2.2, x - FINGER_GAP + 1.4, y + tallest + 1.6
    if well:
        ring(top, x0, y0, x1, y1, well=True)
    else:
        ring(top, x0, y0, x1, y1)
    via1(top, x0 + 0.3, y1 - 0.3)
    upper.stub(top, "VDD" if well else "VSS", x0 + 0.3, y1 - 0.45)
    return x1


def channel_nets(fingers, terminals):
    nets = []
    for finger in fingers:
        for index in terminals:
            if finger[index] not in nets:
                nets.append(finger[index])
    return nets


def gate_filter(top, devices, x, channel):
    """Four rhigh units standing beside the row: IREF to PG, then feed_pf to sink_gate, joined in pairs at the top."""
    ends = ["IREF", "PG", "feed_pf", "sink_gate"]
    for index, net in enumerate(ends):
        left = x + 3.0 * index
        place(top, devices["unit"], left, 0.0)
        box(top, "Metal1", left + 0.2, -0.75, left + 0.8, -0.15)
        via1(top, left + 0.5, -0.5)
        channel.stub(top, net, left + 0.5, -0.35)
        if index % 2:
            box(top, "Metal1", left - 2.98, 33.85, left + 0.98, 34.11)
    return x + 3.0 * len(ends)


def capacitor(top, devices, x, ceiling, channel):
    """cap_cmim below the channel, with PG on TopMetal1 and VDD on Metal5 brought up to its tracks."""
    bottom = ceiling - 66.8
    place(top, devices["cap"], x, bottom)
    pg, vdd = x + 10.0, x + 30.0
    place(top, devices["via_m3_tm1"], pg, channel.y["PG"])
    box(top, "TopMetal1", pg - 1.0, ceiling - 1.0, pg + 1.0, channel.y["PG"] + 0.82)
    channel.reach("PG", pg)
    place(top, devices["via_m3_m5"], vdd, channel.y["VDD"])
    box(top, "Metal5", vdd - 1.0, ceiling, vdd + 1.0, channel.y["VDD"] + 0.305)
    channel.reach("VDD", vdd)


def risers(top, channels):
    """A Metal4 riser at the left for every net on more than one channel, with Via3 to each track."""
    nets = []
    for channel in channels:
        for net in channel.y:
            if net not in nets and sum(net in other.y for other in channels) > 1:
                nets.append(net)
    for index, net in enumerate(nets):
        x = RISER_X + TRACK_PITCH * index
        ys = [channel.y[net] for channel in channels if net in channel.y]
        box(top, "Metal4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for channel in channels:
            if net in channel.y:
                cuts(top, "Via3", 0.19, 0.22, x - 0.1, channel.y[net] - 0.1, x + 0.1, channel.y[net] + 0.1)
                channel.reach(net, x)


def pins(top, devices, where, x=PIN_X):
    """Ports on Metal2 pads under Via2 stacks, on one track of each port net, left of the rows by default."""
    for net, channel in where.items():
        y = channel.y[net]
        place(top, devices["via_m2_m3"], x, y)
        channel.reach(net, x)
        pin(top, "Metal2", net, x - 0.35, y - 0.305, x + 0.35, y + 0.305)


def build(path):
    library = gdstk.Library("kurib_bias", unit=1e-6, precision=1e-9)
    devices = draw.kit_devices(library, "kurib_bias", DEVICES)
    top = gdstk.Cell("kurib_bias")
    library.add(top)

    # channels from the top down: mirror drains, mirror gates, then each small row's own pair
    drains = Channel(["VCP", "IREF", "IRA", "IRB", "IBA", "IBB", "IDA", "IDB", "ISA", "ISB", "VCAS", "feed_pf",
                      "IRM", "IBM", "IDM", "ISM", "VCPM"], WELL_TIES[1] + 1.6, TRACK_PITCH)
    gates = Channel(["IREF", "PG", "VDD", "feed_pf", "sink_gate", "PGM"], WELL_TIES[0] - 1.6, -TRACK_PITCH)
    pmos_upper = Channel(channel_nets(PMOS_FINGERS, (1, 3)), gates.bottom() - 1.0, -TRACK_PITCH)
    pmos_y = pmos_upper.bottom() - 2.5 - max(SIZES[name][1] for name, *_ in PMOS_FINGERS)
    pmos_lower = Channel(channel_nets(PMOS_FINGERS, (2,)), pmos_y - 4.5, -TRACK_PITCH)
    nmos_upper = Channel(channel_nets(NMOS_FINGERS, (1, 3)), pmos_lower.bottom() - 2.0, -TRACK_PITCH)
    nmos_y = nmos_upper.bottom() - 2.5 - max(SIZES[name][1] for name, *_ in NMOS_FINGERS)
    nmos_lower = Channel(channel_nets(NMOS_FINGERS, (2,)), nmos_y - 3.5, -TRACK_PITCH)
    channels = [drains, gates, pmos_upper, pmos_lower, nmos_upper, nmos_lower]

    # Every finger column of one device has its own main drain to cascode source node, and the
    # schematic has one such node a device, so the columns of a device are joined over the cascodes.
    middle = Channel(["drain_in", "drain_ra", "drain_rb", "drain_nf", "drain_ba", "drain_rm", "drain_bm"],
                     CASCODE_Y + 1.0, TRACK_PITCH)
    middle.y["drain_bb"] = middle.y["drain_ba"]

    right = mirror_row(top, devices, gates, drains, middle)
    filter_right = gate_filter(top, devices, right + 4.0, gates)
    rows_right = max(finger_row(top, devices, PMOS_FINGERS, pmos_y, pmos_lower, pmos_upper, well=True),
                     finger_row(top, devices, NMOS_FINGERS, nmos_y, nmos_lower, nmos_upper, well=False))
    capacitor(top, devices, rows_right + 10.0, gates.bottom() - 2.0, gates)

    risers(top, channels)
    outputs = ["IREF", "IRA", "IRB", "IBA", "IBB", "IDA", "IDB", "ISA", "ISB", "VCAS"]
    pins(top, devices, {**{net: drains for net in outputs}, "VDD": pmos_upper, "VSS": nmos_upper,
                        "EN": nmos_lower, "ENB": nmos_lower, "MID": nmos_lower})
    # The middle generator sits right of the bias. MIDEN and MIDENB leave from the tracks of their
    # inverters' drains, so that the long tracks stay joined to a diffusion for the antenna rules.
    pins(top, devices, {**{net: drains for net in ("IRM", "IBM", "IDM", "ISM")},
                        "MIDEN": nmos_upper, "MIDENB": nmos_upper}, filter_right + 2.0)
    for channel in channels + [middle]:
        channel.draw(top)

    draw.write(library, top, path)


if __name__ == "__main__":
    draw.main(build, "kurib_bias", __doc__)
