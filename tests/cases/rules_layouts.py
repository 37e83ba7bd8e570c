"""Small GDS layouts of known answer for kurib.rules, written at test time."""
import math
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# GDS attribute that names a reference's matched group and member ("GROUP MEMBER")
MATCH_PROPERTY = 1


def rect(layer, x0, y0, x1, y1):
    return layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def reference(cell, x, y, tag=None, rotation=0, mirror=False):
    """A placed cell; rotation in degrees, mirror about the x axis before rotating, as GDS does."""
    return {"cell": cell, "origin": (x, y), "rotation": rotation, "mirror": mirror, "tag": tag}


def write(path, shapes, top="case", cells=None, references=()):
    """The top cell's shapes and references; cells maps each other cell's name to its (shapes, references)."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    contents = {top: (shapes, references), **(cells or {})}
    made = {name: library.new_cell(name) for name in contents}
    for name, (cell_shapes, cell_references) in contents.items():
        cell = made[name]
        for layer, points in cell_shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
        for placed in cell_references:
            instance = gdstk.Reference(made[placed["cell"]], placed["origin"],
                                       rotation=math.radians(placed["rotation"]), x_reflection=placed["mirror"])
            if placed["tag"] is not None:
                instance.set_gds_property(MATCH_PROPERTY, placed["tag"])
            cell.add(instance)
    library.write_gds(str(path))
    return path


# latch-up pieces

def tie(x0, y0, size=2.0, contact=True):
    """p+ Activ under pSD, with one contact and Metal1 when contacted."""
    shapes = [rect("Activ", x0, y0, x0 + size, y0 + size),
              rect("pSD", x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)]
    if contact:
        cx, cy = x0 + size / 2, y0 + size / 2
        shapes += [rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08),
                   rect("Metal1", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)]
    return shapes


def nplus(x0, y0, x1, y1):
    return [rect("Activ", x0, y0, x1, y1)]


def nplus_beside_tie(reach):
    """Tie at x 0 to 2 um and a 2 um N+ square whose far edge is reach um from it."""
    return tie(0, 0) + nplus(reach, 0, reach + 2, 2)


def nplus_diagonal(dx, dy):
    """1 um N+ square whose far corner lies dx, dy from the tie's corner at (2, 2)."""
    return tie(0, 0) + nplus(1 + dx, 1 + dy, 2 + dx, 2 + dy)


def nplus_l_shape():
    """L-shaped N+: the foot starts 4 um from the tie, the top of the leg is 22.804 um away."""
    leg = [(6, 0), (20, 0), (20, 16), (18, 16), (18, 2), (6, 2)]
    return tie(0, 0) + [("Activ", leg)]


def nplus_bar_between_ties(span):
    """N+ bar of length span starting 2 um from one tie and ending 2 um from another."""
    return tie(0, 0) + tie(6 + span, 0) + nplus(4, 0, 4 + span, 2)


def nplus_square_among_ties():
    """40 um N+ square with a tie off each corner; its centre is 21 sqrt(2) um from all four."""
    shapes = nplus(0, 0, 40, 40)
    for x, y in [(-3, -3), (41, -3), (-3, 41), (41, 41)]:
        shapes += tie(x, y)
    return shapes


def nplus_two_areas(right, left):
    """Two N+ areas, the right one written first, whose far edges lie right and left um from the tie."""
    return tie(0, 0) + nplus(right, 0, right + 2, 2) + nplus(-left, 0, 2 - left, 2)


def nplus_in_nwell_and_loose_pplus():
    """N+ 10 um from the tie; farther away an N+ tap in NWell and a contacted p+ in NWell, both ignored,
    and an uncontacted p+ right beside a second N+ that lies 30 um from the tie."""
    shapes = tie(0, 0) + nplus(10, 0, 12, 2)
    shapes += nplus(-60, 0, -58, 2) + [rect("NWell", -62, -2, -40, 4)]
    shapes += tie(-50, 0)
    shapes += nplus(0, 28, 2, 32) + tie(3, 28, contact=False)
    return shapes


def nwell_tie(x0, y0, width=1.0, length=2.0):
    """n+ Activ (no pSD) with a contact and Metal1, as the NWell ties of a PMOS leaf are drawn."""
    cx, cy = x0 + width / 2, y0 + length / 2
    return [rect("Activ", x0, y0, x0 + width, y0 + length),
            rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08),
            rect("Metal1", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)]


def nplus_beside_pmos_leaf():
    """Substrate tie at x 0 to 2 um, NMOS N+ at 12 to 14, then an NWell from 16 to 30 holding a PMOS's
    contacted p+ source (under pSD) at 17 to 19 and an n+ NWell tie at 27 to 28."""
    shapes = tie(0, 0) + nplus(12, 0, 14, 2)
    shapes += [rect("NWell", 16, -1, 30, 3)] + tie(17, 0) + nwell_tie(27, 0)
    return shapes


def tie_only():
    return tie(0, 0)


def nplus_only():
    return nplus(0, 0, 2, 2)


def nplus_without_psd():
    return [rect("Activ", 0, 0, 2, 2), rect("Cont", 0.9, 0.9, 1.06, 1.06), rect("Activ", 10, 0, 12, 2)]


# wide-metal pieces

def wide_beside(layer, width, gap, run, neighbour=0.2):
    """A line of the given width and a narrow neighbour beside it, both run um long."""
    return [rect(layer, 0, 0, width, run),
            rect(layer, width + gap, 0, width + gap + neighbour, run)]


def wide_between(layer, left_gap, right_gap, width=0.5, run=1.1, neighbour=0.2, left_first=True):
    """A wide line with a narrow neighbour on each side, written left first or right first."""
    centre = rect(layer, 0, 0, width, run)
    left = rect(layer, -left_gap - neighbour, 0, -left_gap, run)
    right = rect(layer, width + right_gap, 0, width + right_gap + neighbour, run)
    return [centre, left, right] if left_first else [right, centre, left]


def wide_facing(layer, gap, width=0.5, run=1.1):
    """Two wide lines facing each other."""
    return [rect(layer, 0, 0, width, run), rect(layer, width + gap, 0, 2 * width + gap, run)]


def wide_notch(layer, notch, arm=0.5, depth=1.5):
    """A U of wide arms around a notch, all one polygon."""
    outer = 2 * arm + notch
    points = [(0, 0), (outer, 0), (outer, depth + arm), (arm + notch, depth + arm),
              (arm + notch, arm), (arm, arm), (arm, depth + arm), (0, depth + arm)]
    return [(layer, points)]


def wide_narrowing(layer):
    """A 0.5 um line that narrows to 0.2 um along its length, with nothing beside it."""
    points = [(0, 0), (2, 0), (2, 0.35), (4, 0.35), (4, 0.55), (2, 0.55), (2, 0.5), (0, 0.5)]
    return [(layer, points)]


def every_metal(x0=100.0):
    """One narrow short line on each metal layer, far from everything else."""
    return [rect(layer, x0, 10 * k, x0 + 0.2, 10 * k + 2) for k, layer in enumerate(METALS)]


# common-centroid pieces

def device(width=2.0):
    """Activ across a 1 um GatPoly finger: a channel of x 0.5 to 1.5 um and y 0 to width um, so its
    centroid (1, width / 2) lies off the cell's origin and moves when the reference turns."""
    return [rect("Activ", 0, 0, 2, width), rect("GatPoly", 0.5, -0.2, 1.5, width + 0.2)]


def device_cells(**widths):
    """The 2 um device as cell "device", and one cell of each given channel width under its name."""
    cells = {"device": (device(), [])}
    cells.update({name: (device(width), []) for name, width in widths.items()})
    return cells


def matched_row(order, pitch=2.0, y=0.0, group="pair", cell="device"):
    """One device reference per letter of order along x at the pitch, the letter naming its member."""
    return [reference(cell, pitch * k, y, f"{group} {letter}") for k, letter in enumerate(order)]


def matched_halves(second):
    """Cell "half" holds A at x 0 and B at x 2 um; the top places it at the origin and again as second."""
    half = ([], matched_row("AB"))
    return {"half": half, **device_cells()}, [reference("half", 0, 0), second]


CASES = {
    "lu_19": lambda: nplus_beside_tie(19),
    "lu_21": lambda: nplus_beside_tie(21),
    "lu_diagonal": lambda: nplus_diagonal(12, 15),
    "lu_l_shape": nplus_l_shape,
    "lu_bar_19": lambda: nplus_bar_between_ties(34),
    "lu_square": nplus_square_among_ties,
    "m2_023_run_11": lambda: wide_beside("Metal2", 0.5, 0.23, 1.1),
    "m2_025_run_11": lambda: wide_beside("Metal2", 0.5, 0.25, 1.1),
    "m2_023_run_09": lambda: wide_beside("Metal2", 0.5, 0.23, 0.9),
    "tm2_4": lambda: wide_beside("TopMetal2", 6, 4, 55, neighbour=2),
    "clean": lambda: nplus_beside_tie(10) + every_metal(),
}


MATCHED_CASES = {
    "centroid_abba": lambda: (device_cells(), matched_row("ABBA")),
    "centroid_abab": lambda: (device_cells(), matched_row("ABAB")),
    "centroid_halves": lambda: matched_halves(reference("half", 8, 2, rotation=180)),
}


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder / f"{name}.gds", shapes())
    for name, case in MATCHED_CASES.items():
        cells, references = case()
        write(folder / f"{name}.gds", [], cells=cells, references=references)
