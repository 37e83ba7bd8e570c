"""Our own measurement of the latch-up tie distance (LU.b), the wide-metal spaces and the common centroids on a GDS."""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


class RuleError(ValueError):
    pass


# GDS layer and datatype, as the kit's rule deck reads them
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "GatPoly": (5, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT_UM = 20.0

# Sides of the polygon that stands in for a circle when growing the ties. The bracket it leaves
# on a distance d is d (1 / cos(pi / sides) - 1), under 2 nm at 20 um.
CIRCLE_SIDES = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    search_um: float


def _spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22, 2.0),
             SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6, 2.0)]
    for n in range(2, 6):
        rules.append(SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24, 2.0))
        rules.append(SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6, 2.0))
    rules.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 20.0))
    return rules


SPACING_RULES = _spacing_rules()
CENTROID = "centroid"
RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING_RULES] + [CENTROID]

# GDS property on a placed device reference naming its matched group and member ("GROUP MEMBER"),
# the attribute number that the layout scripts write (MATCH_PROPERTY in layout/draw.py)
MATCH_PROPERTY = 1
CENTROID_LIMIT_UM = 0.1
MATCHED_AREA_TOLERANCE = 0.01


@dataclass
class Finding:
    """One place where a rule is broken, or the worst place found."""
    value_um: float
    x_um: float
    y_um: float
    shape: str


@dataclass
class Result:
    name: str
    limit_um: float
    kind: str                # "max" when the value may not exceed the limit, "min" otherwise
    value_um: float | None   # None where the rule applies nowhere
    worst: Finding | None = None
    violations: list = field(default_factory=list)
    note: str = ""

    def add(self, finding):
        """Keep a finding of a rule whose value may not exceed its limit."""
        if self.worst is None or finding.value_um > self.worst.value_um:
            self.worst = finding
        if finding.value_um > self.limit_um:
            self.violations.append(finding)

    @property
    def passed(self):
        return not self.violations


class Layout:
    """A GDS file opened at one top cell, with its layers as merged regions."""

    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no GDS file at {path}")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from error
        self.top = self.layout.cell(top)
        if self.top is None:
            raise RuleError(f"{path} has no cell {top}")
        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name, required=True):
        if name not in self._regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        region = self._regions[name]
        if required and region.is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"no {name} ({layer}/{datatype}) shapes under {self.top.name}")
        return region

    def units(self, um):
        return int(round(um / self.dbu))


def _circle(radius, sides):
    """Polygon inside the circle of the radius: its vertices sit 1 dbu in, so rounding keeps them inside."""
    reach = radius - 1
    points = [kdb.Point(int(round(reach * math.cos(2 * math.pi * k / sides))),
                        int(round(reach * math.sin(2 * math.pi * k / sides)))) for k in range(sides)]
    return kdb.Polygon(points)


def _describe(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def nplus_and_ties(layout):
    """N+ Activ outside NWell and the contacted p+ Activ outside NWell, derived as the kit's deck does."""
    activ = layout.region("Activ")
    psd = layout.region("pSD")
    contacts = layout.region("Cont")
    nwell = layout.region("NWell", required=False)
    pwell_block = layout.region("PWell.block", required=False)
    digisub = layout.region("DigiSub", required=False)

    # The deck cuts PWell along the DigiSub outline, so an N+ area across it is measured in two parts.
    digisub_edge = digisub - digisub.sized(-1)
    not_pwell = nwell + pwell_block + digisub_edge
    nplus = (activ - (psd + layout.region("nSD.block", required=False))) - not_pwell
    pplus = (activ & psd) - not_pwell
    ties = pplus.merged().interacting(contacts)
    return nplus.merged(), ties


def _grown(ties, radius):
    """The ties grown by a polygon inscribed in a circle of the radius."""
    if radius <= 0:
        return ties.dup()

    # Sweeping the polygon along each tie edge is a hundred times faster than Region.minkowski_sum
    # on the rings and gives the same area once the ties themselves are added.
    circle = _circle(radius, CIRCLE_SIDES)
    grown = kdb.Region([circle.minkowski_sum(edge, False) for tie in ties.each() for edge in tie.each_edge()])
    return (grown + ties).merged()


def _covered(area, ties, radius):
    return (area - _grown(ties, radius)).is_empty()


def farthest_from_ties(area_polygon, ties):
    """Upper bound on the largest distance from any point of one N+ polygon to the ties, in dbu.

    The ties are grown by a polygon inside the circle of each trial radius, so a radius that covers
    the area is never below the true distance. Returns the smallest covering radius and the box of
    what is left uncovered 1 dbu short of it.
    """
    area = kdb.Region(area_polygon)
    box = area_polygon.bbox()
    anchor = min((point for tie in ties.each() for point in tie.each_point_hull()),
                 key=lambda point: point.distance(box.center()))

    # start from a radius that surely covers
    corners = [kdb.Point(box.left, box.bottom), kdb.Point(box.left, box.top),
               kdb.Point(box.right, box.bottom), kdb.Point(box.right, box.top)]
    farthest = max(anchor.distance(corner) for corner in corners)
    high = int(math.ceil((farthest + 2) / math.cos(math.pi / CIRCLE_SIDES))) + 2
    near = ties.interacting(kdb.Region(box.enlarged(high, high)))
    if not _covered(area, near, high):
        raise RuleError(f"ties grown by {high} dbu do not cover the N+ area at {box}")

    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if _covered(area, near, middle):
            high = middle
        else:
            low = middle
    left = area - _grown(near, low)
    return high, left.bbox()


def check_latchup(layout, limit_um=LATCHUP_LIMIT_UM):
    nplus, ties = nplus_and_ties(layout)
    if nplus.is_empty():
        raise RuleError(f"no N+ Activ outside NWell under {layout.top.name}, so LU.b measures nothing")
    if ties.is_empty():
        raise RuleError(f"no contacted p+ Activ outside NWell (substrate tie) under {layout.top.name}")

    result = Result("LU.b", limit_um, "max", None)
    for polygon in nplus.each():
        reach, left = farthest_from_ties(polygon, ties)
        centre = left.center()
        finding = Finding(reach * layout.dbu, centre.x * layout.dbu, centre.y * layout.dbu,
                          f"N+ Activ {_describe(polygon.bbox(), layout.dbu)}")
        result.add(finding)
    result.value_um = result.worst.value_um
    return result


def check_spacing(layout, rule):
    metal = layout.region(rule.layer)
    half = layout.units(rule.width_um / 2)
    wide = metal.sized(-half).sized(half)
    result = Result(rule.name, rule.space_um, "min", None)
    if wide.is_empty():
        result.note = f"no {rule.layer} line wider than {rule.width_um:g} um"
        return result

    # Shielding off: with it on, a wide line's own edges hide the edges facing them, and two wide
    # lines or a notch inside one wide polygon go unmeasured.
    pairs = metal.separation_check(wide, layout.units(rule.search_um), False, kdb.Region.Euclidian,
                                   None, layout.units(rule.run_um) + 1, None, False)
    if pairs.is_empty():
        result.note = (f"no {rule.layer} edge within {rule.search_um:g} um of a line wider than "
                       f"{rule.width_um:g} um over a run above {rule.run_um:g} um")
        return result

    limit = layout.units(rule.space_um)
    for pair in pairs.each():
        space = pair.distance()
        centre = pair.bbox().center()
        finding = Finding(space * layout.dbu, centre.x * layout.dbu, centre.y * layout.dbu,
                          f"{rule.layer} edges {_describe(pair.bbox(), layout.dbu)}")
        if result.worst is None or finding.value_um < result.worst.value_um:
            result.worst = finding
        if space < limit:
            result.violations.append(finding)
    result.value_um = result.worst.value_um

    # Two wide lines face each other from both sides, so one gap gives two edge pairs.
    places = {}
    for finding in result.violations:
        places.setdefault((round(finding.x_um, 3), round(finding.y_um, 3), round(finding.value_um, 3)), finding)
    result.violations = sorted(places.values(), key=lambda f: (f.value_um, f.x_um, f.y_um))
    return result


# common centroid

@dataclass
class Member:
    """Channel area and first moments of a member's references in top-cell dbu, as the shoelace sums
    give them: area twice over, moments six times over."""
    area2: int = 0
    moment_x6: int = 0
    moment_y6: int = 0

    def area_um2(self, dbu):
        return self.area2 / 2 * dbu * dbu

    def centre(self):
        return self.moment_x6 / (3 * self.area2), self.moment_y6 / (3 * self.area2)


def _moments(polygon):
    """Twice the area and six times the first moments of one polygon with its holes, exact in dbu."""
    area2 = moment_x6 = moment_y6 = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for points in contours:
        # KLayout turns hulls and holes opposite ways round, so the holes subtract by themselves
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area2 += cross
            moment_x6 += (a.x + b.x) * cross
            moment_y6 += (a.y + b.y) * cross
    # hulls run clockwise
    if area2 < 0:
        return -area2, -moment_x6, -moment_y6
    return area2, moment_x6, moment_y6


def _channel(layout, cell_index, cache):
    """GatPoly AND Activ under a cell, in the cell's own coordinates."""
    if cell_index not in cache:
        cell = layout.layout.cell(cell_index)
        layers = [layout.layout.find_layer(*LAYERS[name]) for name in ("GatPoly", "Activ")]
        regions = [kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
                   for index in layers]
        cache[cell_index] = (regions[0] & regions[1]).merged()
    return cache[cell_index]


def _tag(value, where):
    if not isinstance(value, str) or len(value.split()) != 2:
        raise RuleError(f"matched-group property {value!r} on {where} is not 'GROUP MEMBER'")
    return tuple(value.split())


def matched_members(layout):
    """Every tagged device reference under the top cell, summed by group and member in top coordinates."""
    groups = {}
    cache = {}

    def visit(cell, transform, path):
        for instance in cell.each_inst():
            child = layout.layout.cell(instance.cell_index)
            where = f"{path}/{child.name}"
            value = instance.property(MATCH_PROPERTY)
            for element in instance.cell_inst.each_cplx_trans():
                placed = transform * element
                if value is None:
                    visit(child, placed, where)
                    continue
                group, member = _tag(value, where)
                channel = _channel(layout, instance.cell_index, cache)
                if channel.is_empty():
                    raise RuleError(f"{where} is tagged {value!r} but has no channel area (GatPoly AND Activ)")
                entry = groups.setdefault(group, {}).setdefault(member, Member())
                for polygon in channel.transformed(placed).each():
                    area2, moment_x6, moment_y6 = _moments(polygon)
                    entry.area2 += area2
                    entry.moment_x6 += moment_x6
                    entry.moment_y6 += moment_y6

    visit(layout.top, kdb.ICplxTrans(), layout.top.name)
    return groups


def check_centroid(layout, limit_um=CENTROID_LIMIT_UM, required=()):
    groups = matched_members(layout)
    missing = sorted(set(required) - set(groups))
    if missing:
        raise RuleError(f"no device reference is tagged for matched group {', '.join(missing)}")
    result = Result(CENTROID, limit_um, "max", None)
    if not groups:
        result.note = f"no device reference carries the matched-group property (GDS attribute {MATCH_PROPERTY})"
        return result

    dbu = layout.dbu
    for group in sorted(groups):
        members = groups[group]
        if len(members) < 2:
            raise RuleError(f"matched group {group} has only member {', '.join(members)}")
        areas = {name: entry.area_um2(dbu) for name, entry in members.items()}
        smallest, largest = min(areas.values()), max(areas.values())
        if largest > smallest * (1 + MATCHED_AREA_TOLERANCE):
            listed = ", ".join(f"{name} {area:.4g} um2" for name, area in sorted(areas.items()))
            raise RuleError(f"matched group {group} has channel areas differing by more than "
                            f"{MATCHED_AREA_TOLERANCE:.0%} ({listed})")

        centres = {name: entry.centre() for name, entry in members.items()}
        group_x = sum(x for x, _ in centres.values()) / len(centres)
        group_y = sum(y for _, y in centres.values()) / len(centres)
        for name in sorted(centres):
            x, y = centres[name]
            offset = math.hypot(x - group_x, y - group_y) * dbu
            finding = Finding(offset, x * dbu, y * dbu,
                              f"member {name} of group {group}, whose centroid is at "
                              f"({group_x * dbu:.3f}, {group_y * dbu:.3f})")
            result.add(finding)
    result.value_um = result.worst.value_um
    return result


def run(path, top, names=None, groups=()):
    """Every selected rule on the file; a rule that cannot be measured comes back as its error.

    groups names the matched groups that the centroid measure must find in the layout.
    """
    layout = Layout(path, top)
    results = {}
    for name in names or RULE_NAMES:
        try:
            if name == "LU.b":
                results[name] = check_latchup(layout)
            elif name == CENTROID:
                results[name] = check_centroid(layout, required=groups)
            else:
                rule = next((r for r in SPACING_RULES if r.name == name), None)
                if rule is None:
                    raise RuleError(f"no rule {name}")
                results[name] = check_spacing(layout, rule)
        except RuleError as error:
            results[name] = error
    return results


def report(results, shown=10):
    lines = []
    for name, result in results.items():
        if isinstance(result, RuleError):
            lines.append(f"{name} = error ({result})")
            continue
        bound = "at most" if result.kind == "max" else "at least"
        if result.value_um is None:
            lines.append(f"{name} = none ({result.note}; {bound} {result.limit_um:g} um)")
            continue
        count = len(result.violations)
        worst = result.worst
        lines.append(f"{name} = {result.value_um:.3f} um ({bound} {result.limit_um:g} um, "
                     f"{count} violation{'' if count == 1 else 's'}, worst at ({worst.x_um:.3f}, "
                     f"{worst.y_um:.3f}) on {worst.shape})")
        for finding in result.violations[:shown]:
            lines.append(f"  {name} broken: {finding.value_um:.3f} um at ({finding.x_um:.3f}, "
                         f"{finding.y_um:.3f}), {finding.shape}")
        if len(result.violations) > shown:
            lines.append(f"  {name} broken at {len(result.violations) - shown} more places")
    failed = [name for name, result in results.items() if isinstance(result, RuleError) or not result.passed]
    lines.append("rules = fail (" + ", ".join(failed) + ")" if failed else "rules = pass")
    return lines, not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kurib.rules",
                                     description="Measure LU.b, the wide-metal spaces and the common centroids on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--rule", action="append", choices=RULE_NAMES,
                        help="measure only this rule (repeatable); all rules by default")
    parser.add_argument("--skip", action="append", default=[], choices=RULE_NAMES,
                        help="leave this rule out (repeatable)")
    parser.add_argument("--group", action="append", default=[],
                        help="a matched group that the layout must tag (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        names = [name for name in arguments.rule or RULE_NAMES if name not in arguments.skip]
        for name in arguments.skip:
            print(f"{name} = skipped (--skip)")
        results = run(arguments.gds, arguments.top, names, arguments.group)
    except RuleError as error:
        print(f"rules = fail ({error})")
        return 2
    lines, passed = report(results)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
