"""The drawn macro: its pins at the edges, its current-carrying wires clear of the matched rows, no MIM near a stack."""
import importlib.util
import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "kurib.gds"
MATCH_PROPERTY = 1

# wires that carry a DC current from the bias (the references' 100 uA and the 5 to 10 uA feeds)
CURRENT_WIRES = ["ira", "irb", "irm", "ida", "idb", "idm", "isa", "isb", "ism", "iba", "ibb", "ibm"]

# the core's stack ring, in the stack cell's frame
RING = (-11.9, -2.6, 11.9, 32.8)


def layout_module():
    sys.path.insert(0, str(ROOT / "layout"))
    spec = importlib.util.spec_from_file_location("kurib_layout", ROOT / "layout" / "kurib.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def macro():
    assert GDS.is_file(), "build/gds/kurib.gds is missing; run make layout"
    library = gdstk.read_gds(str(GDS))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["kurib"]
    return tops[0]


def placed(reference, point):
    """A point of a placed cell in its parent's frame."""
    x, y = point
    if reference.x_reflection:
        y = -y
    angle = reference.rotation
    x, y = x * math.cos(angle) - y * math.sin(angle), x * math.sin(angle) + y * math.cos(angle)
    return x + reference.origin[0], y + reference.origin[1]


def placed_box(reference, box):
    corners = [placed(reference, (x, y)) for x in (box[0], box[2]) for y in (box[1], box[3])]
    xs, ys = [c[0] for c in corners], [c[1] for c in corners]
    return min(xs), min(ys), max(xs), max(ys)


def matched_rows(top):
    """Box of every matched group of every placed leaf, in the macro's frame, and each stack's ring."""
    rows = []
    for leaf in top.references:
        groups = {}
        for device in leaf.cell.references:
            tag = device.get_gds_property(MATCH_PROPERTY)
            if tag:
                (x0, y0), (x1, y1) = device.bounding_box()
                groups.setdefault(tag.split()[0], []).append((x0, y0, x1, y1))
        for name, boxes in groups.items():
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
            rows.append((f"{leaf.cell.name} {name} at {leaf.origin}", placed_box(leaf, box)))
        if leaf.cell.name == "kurib_core":
            for stack in leaf.cell.references:
                if stack.cell.name == "kurib_core_stack":
                    rows.append((f"stack at {stack.origin}", placed_box(leaf, placed_box(stack, RING))))
    return rows


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def segment_box(width, a, b):
    half = width / 2
    return min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half


def test_every_leaf_has_its_matched_rows(macro):
    names = [name for name, _ in matched_rows(macro)]
    assert sum(name.startswith("stack at") for name in names) == 11
    for group in ("kurib_buffer input", "kurib_buffer load", "kurib_bias mirror ", "kurib_shift sink"):
        assert sum(name.startswith(group) for name in names) == (1 if "bias" in group else 3), group


def test_current_wires_keep_clear_of_matched_rows(macro):
    rows = matched_rows(macro)
    layout = layout_module()
    crossings = []
    for wire, layer, width, points in layout.ROUTES:
        if wire not in CURRENT_WIRES:
            continue
        for a, b in zip(points, points[1:]):
            for name, row in rows:
                if overlap(segment_box(width, a, b), row):
                    crossings.append(f"{wire} on {layer} from {a} to {b} over {name}")
    assert not crossings, "\n".join(crossings)


def test_a_wire_over_a_row_is_found(macro):
    rows = matched_rows(macro)
    stack_a = next(row for name, row in rows if name == "stack at (0.0, 0.0)")
    assert overlap(segment_box(1.0, (-40.0, 10.0), (10.0, 10.0)), stack_a)
    assert not overlap(segment_box(3.0, (-40.0, 34.5), (0.0, 34.5)), stack_a)


def test_pins_sit_on_the_edges(macro):
    (left, bottom), (right, top) = macro.bounding_box()
    labels = {}
    for label in macro.labels:
        labels.setdefault(label.text, []).append(label.origin)
    shapes = [p for p in macro.polygons if p.datatype == 2]
    assert sorted(labels) == sorted(["VDD", "VSS", "EN", "IREF", "MID"] + [f"OUT{k}" for k in range(8)])
    for lane in range(8):
        (x, y), = labels[f"OUT{lane}"]
        assert x == pytest.approx(100.0 * (lane + 1))
        shape = next(p for p in shapes if p.contain((x, y)))
        assert shape.bounding_box()[1][1] == pytest.approx(top)
    for name in ("VDD", "VSS", "EN", "IREF", "MID"):
        for origin in labels[name]:
            shape = next(p for p in shapes if p.contain(origin))
            assert shape.bounding_box()[0][1] == pytest.approx(bottom), name
    assert len(labels["VSS"]) == 2


def test_no_mim_within_20_um_of_a_stack(macro):
    rings = [row for name, row in matched_rows(macro) if name.startswith("stack at")]
    mims = [p.bounding_box() for p in macro.get_polygons(layer=36, datatype=0)]
    assert len(mims) == 24 + 2 + 2 + 2 + 1
    for (x0, y0), (x1, y1) in mims:
        for ring in rings:
            dx = max(ring[0] - x1, x0 - ring[2], 0.0)
            dy = max(ring[1] - y1, y0 - ring[3], 0.0)
            assert math.hypot(dx, dy) >= 20.0, f"MIM at ({x0}, {y0}) is {math.hypot(dx, dy):.1f} um from a stack"


def test_every_wire_is_routed_and_every_route_is_a_wire():
    layout = layout_module()
    routed = {wire for wire, *_ in layout.ROUTES}
    assert routed == set(layout.WIRES)
    assert {wire for wire, *_ in layout.ROUTE_VIAS} <= set(layout.WIRES)
