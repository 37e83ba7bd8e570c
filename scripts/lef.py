#!/usr/bin/env python3
"""Write the LEF abstract of the macro from its GDS."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# GDS layer of each metal, named as in the kit's technology LEF
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING, PIN, FILLER, TEXT = 0, 2, 22, 25

# The lane outputs sink current from the lane front ends, but the abstract only knows which way
# the signal is meant, so they are analog outputs.
PINS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "EN": ("INPUT", "SIGNAL"),
    "MID": ("INPUT", "SIGNAL"),
    "IREF": ("INOUT", "ANALOG"),
    **{f"OUT{lane}": ("OUTPUT", "ANALOG") for lane in range(8)},
}

GRID = 1000


class LefError(ValueError):
    pass


def snap(value):
    return round(value * GRID) / GRID


def text(value):
    return f"{snap(value) + 0.0:.3f}"


def is_rectangle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-6


def label_in(label, polygon):
    """A label on the edge of its shape still marks it."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    x, y = label.origin
    if not (x0 - 1e-3 <= x <= x1 + 1e-3 and y0 - 1e-3 <= y <= y1 + 1e-3):
        return False
    if is_rectangle(polygon):
        return True
    return any(gdstk.inside([label.origin], gdstk.offset(polygon, 1e-3)))


def find_pins(cell):
    """Pin shapes of the top cell, each named by the text inside it; {name: [(layer, polygon)]}."""
    pins = defaultdict(list)
    for layer_name, layer in METALS.items():
        shapes = cell.get_polygons(depth=0, layer=layer, datatype=PIN)
        labels = cell.get_labels(depth=0, layer=layer, texttype=TEXT)
        used = set()
        for shape in shapes:
            names = set()
            for index, label in enumerate(labels):
                if label_in(label, shape):
                    names.add(label.text)
                    used.add(index)
            where = f"{layer_name} pin shape at {tuple(text(v) for v in shape.bounding_box()[0])}"
            if not names:
                raise LefError(f"{where} has no text")
            if len(names) > 1:
                raise LefError(f"{where} has texts {sorted(names)}")
            pins[names.pop()].append((layer_name, shape))
        for index, label in enumerate(labels):
            if index not in used:
                raise LefError(f"text {label.text} on {layer_name} at {tuple(text(v) for v in label.origin)} "
                               "lies on no pin shape")

    unknown = sorted(set(pins) - set(PINS))
    if unknown:
        raise LefError(f"pins with no direction in the table: {', '.join(unknown)}")
    missing = [name for name in PINS if name not in pins]
    if missing:
        raise LefError(f"no pin shape for {', '.join(missing)}")
    return pins


def cut(polygon, axis):
    """Slices of a polygon between its own vertex coordinates on one axis."""
    positions = sorted({snap(point[axis]) for point in polygon.points})[1:-1]
    if not positions:
        return [polygon]
    return [piece for pieces in gdstk.slice(polygon, positions, "xy"[axis], precision=1 / GRID) for piece in pieces]


def rectangles(polygons):
    """Cut merged Manhattan polygons into rectangles, then join neighbours; other shapes stay polygons."""
    boxes, others = [], []
    for polygon in polygons:
        for strip in cut(polygon, 0):
            for piece in cut(strip, 1):
                    if piece.area() < 1e-9:
                        continue
                    if is_rectangle(piece):
                        (x0, y0), (x1, y1) = piece.bounding_box()
                        boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
                    else:
                        others.append(piece)
    return join(join(boxes, 0), 1), others


def join(boxes, axis):
    """Join boxes that share a side across the given axis (0 joins along x, 1 along y)."""
    lower, upper = (1, 3) if axis == 0 else (0, 2)
    start, end = (0, 2) if axis == 0 else (1, 3)
    groups = defaultdict(list)
    for box in boxes:
        groups[(box[lower], box[upper])].append(box)
    joined = []
    for group in groups.values():
        group.sort(key=lambda box: box[start])
        current = list(group[0])
        for box in group[1:]:
            if box[start] <= current[end]:
                current[end] = max(current[end], box[end])
            else:
                joined.append(tuple(current))
                current = list(box)
        joined.append(tuple(current))
    return sorted(joined, key=lambda box: (box[1], box[0]))


def obstructions(cell, pins):
    """Every metal of the cell at every depth, less the pin shapes of the same layer."""
    found = {}
    for layer_name, layer in METALS.items():
        metal = []
        for datatype in (DRAWING, PIN, FILLER):
            metal += cell.get_polygons(layer=layer, datatype=datatype)
        if not metal:
            continue
        pin_shapes = [shape for shapes in pins.values() for name, shape in shapes if name == layer_name]
        merged = gdstk.boolean(metal, [], "or", precision=1 / GRID)
        if pin_shapes:
            merged = gdstk.boolean(merged, pin_shapes, "not", precision=1 / GRID)
        found[layer_name] = rectangles(merged)
    return found


def shape_lines(polygon, indent):
    if is_rectangle(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return [f"{indent}RECT {text(x0)} {text(y0)} {text(x1)} {text(y1)} ;"]
    points = " ".join(f"{text(x)} {text(y)}" for x, y in polygon.points)
    return [f"{indent}POLYGON {points} ;"]


def write_lef(gds, top, generator="scripts/lef.py"):
    if not Path(gds).is_file():
        raise LefError(f"no GDS at {gds}")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise LefError(f"{gds} has no cell {top}")
    cell = cells[top]
    box = cell.bounding_box()
    if box is None:
        raise LefError(f"cell {top} is empty")
    (left, bottom), (right, top_edge) = box

    # Shapes keep their GDS coordinates. ORIGIN places the cell's own origin from the lower-left
    # corner of the abstract, which is how the LEF reference and signoff read it.

    pins = find_pins(cell)
    blocked = obstructions(cell, pins)

    lines = [
        f"# Generated by {generator} from the GDS; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {GRID} ;",
        "END UNITS",
        "",
        f"MACRO {top}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top} 0 0 ;",
        f"  ORIGIN {text(-left)} {text(-bottom)} ;",
        f"  SIZE {text(right - left)} BY {text(top_edge - bottom)} ;",
        "  SYMMETRY X Y ;",
    ]

    for name, (direction, use) in PINS.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer_name in METALS:
            shapes = [shape for layer, shape in pins[name] if layer == layer_name]
            if shapes:
                lines.append(f"      LAYER {layer_name} ;")
                for shape in shapes:
                    lines += shape_lines(shape, "        ")
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    for layer_name, (boxes, others) in blocked.items():
        lines.append(f"    LAYER {layer_name} ;")
        for x0, y0, x1, y1 in boxes:
            lines.append(f"      RECT {text(x0)} {text(y0)} {text(x1)} {text(y1)} ;")
        for polygon in others:
            lines += shape_lines(polygon, "      ")
    lines += ["  END", f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "kurib.gds"))
    parser.add_argument("--top", default="kurib")
    parser.add_argument("--out", default=str(ROOT / "layout" / "kurib.lef"))
    options = parser.parse_args()
    try:
        lef = write_lef(options.gds, options.top)
    except LefError as error:
        sys.exit(f"lef: {error}")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(lef)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
