"""Our own measurement of the latch-up tie distance (LU.b) and the wide-metal spaces on a GDS."""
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
RULE_NAMES = ["LU.b"] + [rule.name for rule in SPACING_RULES]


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
        if result.worst is None or finding.value_um > result.worst.value_um:
            result.worst = finding
        if finding.value_um > limit_um:
            result.violations.append(finding)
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


def run(path, top, names=None):
    """Every selected rule on the file; a rule that cannot be measured comes back as its error."""
    layout = Layout(path, top)
    results = {}
    for name in names or RULE_NAMES:
        try:
            if name == "LU.b":
                results[name] = check_latchup(layout)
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
                                     description="Measure LU.b and the wide-metal spaces on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--rule", action="append", choices=RULE_NAMES,
                        help="measure only this rule (repeatable); all rules by default")
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.gds, arguments.top, arguments.rule)
    except RuleError as error:
        print(f"rules = fail ({error})")
        return 2
    lines, passed = report(results)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
