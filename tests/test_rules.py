import importlib.util
from pathlib import Path

import pytest

from kurib import rules

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("rules_layouts", CASES / "rules_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)


def open_case(tmp_path, shapes, name="case"):
    path = layouts.write(tmp_path / f"{name}.gds", shapes)
    return rules.Layout(path, "case")


def latchup(tmp_path, shapes):
    return rules.check_latchup(open_case(tmp_path, shapes))


def spacing(tmp_path, shapes, name):
    rule = next(r for r in rules.SPACING_RULES if r.name == name)
    return rules.check_spacing(open_case(tmp_path, shapes), rule)


# LU.b

def test_nplus_19_um_from_tie_passes(tmp_path):
    result = latchup(tmp_path, layouts.nplus_beside_tie(19))
    assert result.value_um == pytest.approx(19.0, abs=0.003)
    assert result.passed and not result.violations


def test_nplus_21_um_from_tie_fails(tmp_path):
    result = latchup(tmp_path, layouts.nplus_beside_tie(21))
    assert result.value_um == pytest.approx(21.0, abs=0.003)
    assert len(result.violations) == 1
    assert result.worst.x_um == pytest.approx(23.0, abs=0.01)


def test_diagonal_distance_is_euclidean(tmp_path):
    result = latchup(tmp_path, layouts.nplus_diagonal(12, 15))
    assert result.value_um == pytest.approx((12 ** 2 + 15 ** 2) ** 0.5, abs=0.003)
    assert result.passed


def test_l_shape_far_corner_beyond_zone_fails(tmp_path):
    result = latchup(tmp_path, layouts.nplus_l_shape())
    assert result.value_um == pytest.approx((18 ** 2 + 14 ** 2) ** 0.5, abs=0.003)
    assert not result.passed
    assert (result.worst.x_um, result.worst.y_um) == pytest.approx((20.0, 16.0), abs=0.01)


@pytest.mark.parametrize("span, reach", [(34, 19.0), (38, 21.0)])
def test_bar_between_ties_is_worst_in_its_middle(tmp_path, span, reach):
    result = latchup(tmp_path, layouts.nplus_bar_between_ties(span))
    assert result.value_um == pytest.approx(reach, abs=0.003)
    assert result.passed == (reach < 20)
    assert result.worst.x_um == pytest.approx(4 + span / 2, abs=0.01)


def test_square_is_worst_at_its_centre(tmp_path):
    result = latchup(tmp_path, layouts.nplus_square_among_ties())
    assert result.value_um == pytest.approx(21 * 2 ** 0.5, abs=0.003)
    assert (result.worst.x_um, result.worst.y_um) == pytest.approx((20.0, 20.0), abs=0.01)


@pytest.mark.parametrize("right, left", [(19, 15), (15, 19)])
def test_worst_of_two_areas_in_either_order(tmp_path, right, left):
    result = latchup(tmp_path, layouts.nplus_two_areas(right, left))
    assert result.value_um == pytest.approx(19.0, abs=0.003)
    assert result.passed


def test_two_areas_beyond_zone_are_two_violations(tmp_path):
    result = latchup(tmp_path, layouts.nplus_two_areas(22, 21))
    assert result.value_um == pytest.approx(22.0, abs=0.003)
    assert sorted(round(v.value_um, 2) for v in result.violations) == [21.0, 22.0]


def test_nwell_and_uncontacted_pplus_do_not_count(tmp_path):
    result = latchup(tmp_path, layouts.nplus_in_nwell_and_loose_pplus())
    assert result.value_um == pytest.approx(30.0, abs=0.003)
    assert len(result.violations) == 1


def test_pmos_leaf_source_and_nwell_tie_are_outside_lu_b(tmp_path):
    # The p+ source in the NWell would bring the NMOS to 5 um if taken as a tie, the n+ NWell tie
    # would measure 26 um if taken as N+, so only the substrate tie's 12 um stands.
    result = latchup(tmp_path, layouts.nplus_beside_pmos_leaf())
    assert result.value_um == pytest.approx(12.0, abs=0.003)
    assert result.passed
    assert result.worst.shape == "N+ Activ (12.000, 0.000) to (14.000, 2.000)"


def test_no_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="substrate tie"):
        latchup(tmp_path, layouts.nplus_only() + [layouts.rect("pSD", 20, 0, 22, 2),
                                                  layouts.rect("Cont", 20, 0, 20.16, 0.16)])


def test_no_nplus_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="measures nothing"):
        latchup(tmp_path, layouts.tie_only())


def test_missing_psd_fails(tmp_path):
    with pytest.raises(rules.RuleError, match=r"no pSD \(14/0\)"):
        latchup(tmp_path, layouts.nplus_without_psd())


def test_missing_activ_fails(tmp_path):
    with pytest.raises(rules.RuleError, match=r"no Activ \(1/0\)"):
        latchup(tmp_path, layouts.every_metal())


# wide-metal spaces

@pytest.mark.parametrize("gap, run, value, violations", [
    (0.23, 1.1, 0.23, 1),
    (0.25, 1.1, 0.25, 0),
    (0.23, 0.9, None, 0),
    (0.25, 0.9, None, 0),
])
def test_metal2_wide_space_and_run(tmp_path, gap, run, value, violations):
    result = spacing(tmp_path, layouts.wide_beside("Metal2", 0.5, gap, run), "M2.e")
    if value is None:
        assert result.value_um is None and "run above 1 um" in result.note
    else:
        assert result.value_um == pytest.approx(value, abs=1e-6)
    assert len(result.violations) == violations
    assert result.passed == (violations == 0)


@pytest.mark.parametrize("width, applies", [(0.39, False), (0.40, True)])
def test_metal2_width_threshold(tmp_path, width, applies):
    result = spacing(tmp_path, layouts.wide_beside("Metal2", width, 0.23, 1.1), "M2.e")
    assert (result.value_um is not None) == applies
    assert result.passed != applies


def test_short_wide_line_beside_long_neighbour_has_no_run(tmp_path):
    shapes = [layouts.rect("Metal2", 0, 0, 0.5, 0.9), layouts.rect("Metal2", 0.73, -2, 0.93, 3)]
    result = spacing(tmp_path, shapes, "M2.e")
    assert result.value_um is None


@pytest.mark.parametrize("gap, run, value_f, value_e", [
    (0.5, 11.0, 0.5, 0.5),
    (0.65, 11.0, 0.65, 0.65),
    (0.5, 9.5, None, 0.5),
])
def test_metal2_ten_micron_rule(tmp_path, gap, run, value_f, value_e):
    shapes = layouts.wide_beside("Metal2", 10.5, gap, run)
    wide = spacing(tmp_path, shapes, "M2.f")
    plain = spacing(tmp_path, shapes, "M2.e")
    if value_f is None:
        assert wide.value_um is None and wide.passed
    else:
        assert wide.value_um == pytest.approx(value_f, abs=1e-6)
        assert wide.passed == (value_f >= 0.6)
    assert plain.value_um == pytest.approx(value_e, abs=1e-6) and plain.passed


def test_metal2_ten_micron_width_threshold(tmp_path):
    result = spacing(tmp_path, layouts.wide_beside("Metal2", 9.9, 0.5, 11.0), "M2.f")
    assert result.value_um is None


@pytest.mark.parametrize("width, gap, value, passed", [
    (0.35, 0.21, 0.21, False),
    (0.35, 0.23, 0.23, True),
    (0.30, 0.21, None, True),
])
def test_metal1_wide_space(tmp_path, width, gap, value, passed):
    result = spacing(tmp_path, layouts.wide_beside("Metal1", width, gap, 1.1), "M1.e")
    assert result.value_um == (None if value is None else pytest.approx(value, abs=1e-6))
    assert result.passed == passed


def test_metal1_ten_micron_rule(tmp_path):
    result = spacing(tmp_path, layouts.wide_beside("Metal1", 10.5, 0.5, 11.0), "M1.f")
    assert result.value_um == pytest.approx(0.5, abs=1e-6)
    assert not result.passed


@pytest.mark.parametrize("layer, name", [("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
def test_upper_metals_read_their_own_layer(tmp_path, layer, name):
    shapes = layouts.wide_beside(layer, 0.5, 0.23, 1.1) + layouts.every_metal()
    result = spacing(tmp_path, shapes, name)
    assert result.value_um == pytest.approx(0.23, abs=1e-6)
    assert len(result.violations) == 1
    others = [r for r in rules.SPACING_RULES if r.name.endswith(".e") and r.layer != layer]
    layout = rules.Layout(tmp_path / "case.gds", "case")
    assert all(rules.check_spacing(layout, r).passed for r in others)


@pytest.mark.parametrize("gap, run, value, passed", [
    (4.0, 55.0, 4.0, False),
    (5.5, 55.0, 5.5, True),
    (4.0, 45.0, None, True),
])
def test_topmetal2_wide_space(tmp_path, gap, run, value, passed):
    result = spacing(tmp_path, layouts.wide_beside("TopMetal2", 6.0, gap, run, neighbour=2.0), "TM2.bR")
    assert result.value_um == (None if value is None else pytest.approx(value, abs=1e-6))
    assert result.passed == passed


def test_topmetal2_width_threshold(tmp_path):
    result = spacing(tmp_path, layouts.wide_beside("TopMetal2", 5.0, 4.0, 55.0, neighbour=2.0), "TM2.bR")
    assert result.value_um is None


@pytest.mark.parametrize("left_first", [True, False])
@pytest.mark.parametrize("left, right", [(0.25, 0.30), (0.30, 0.25)])
def test_worst_space_in_either_order(tmp_path, left, right, left_first):
    shapes = layouts.wide_between("Metal2", left, right, left_first=left_first)
    result = spacing(tmp_path, shapes, "M2.e")
    assert result.value_um == pytest.approx(0.25, abs=1e-6)
    assert result.passed


@pytest.mark.parametrize("left, right", [(0.22, 0.23), (0.23, 0.22)])
def test_two_violations_are_counted_apart(tmp_path, left, right):
    result = spacing(tmp_path, layouts.wide_between("Metal2", left, right), "M2.e")
    assert result.value_um == pytest.approx(0.22, abs=1e-6)
    assert sorted(round(v.value_um, 3) for v in result.violations) == [0.22, 0.23]


def test_two_wide_lines_facing_are_one_violation(tmp_path):
    result = spacing(tmp_path, layouts.wide_facing("Metal2", 0.23), "M2.e")
    assert result.value_um == pytest.approx(0.23, abs=1e-6)
    assert len(result.violations) == 1


def test_notch_in_one_polygon(tmp_path):
    result = spacing(tmp_path, layouts.wide_notch("Metal2", 0.23), "M2.e")
    assert result.value_um == pytest.approx(0.23, abs=1e-6)
    assert not result.passed


def test_line_that_narrows_has_no_space_to_itself(tmp_path):
    result = spacing(tmp_path, layouts.wide_narrowing("Metal2"), "M2.e")
    assert result.value_um is None and result.passed


def test_missing_metal_layer_fails(tmp_path):
    with pytest.raises(rules.RuleError, match=r"no Metal4 \(50/0\)"):
        spacing(tmp_path, layouts.wide_beside("Metal2", 0.5, 0.25, 1.1), "M4.e")


# common centroid

def centroid(tmp_path, references, cells=None):
    path = layouts.write(tmp_path / "matched.gds", [], cells=cells or layouts.device_cells(), references=references)
    return rules.check_centroid(rules.Layout(path, "case"))


def test_abba_row_is_common_centroid(tmp_path):
    result = centroid(tmp_path, layouts.matched_row("ABBA"))
    assert result.value_um == pytest.approx(0.0, abs=1e-9)
    assert result.passed
    assert (result.worst.x_um, result.worst.y_um) == pytest.approx((4.0, 1.0), abs=1e-9)


def test_abab_row_is_half_a_pitch_off(tmp_path):
    # channel centres at x 1, 3, 5, 7 um: A at 3, B at 5, the group at 4
    result = centroid(tmp_path, layouts.matched_row("ABAB"))
    assert result.value_um == pytest.approx(1.0, abs=1e-9)
    assert [(v.x_um, v.y_um) for v in result.violations] == [pytest.approx((3.0, 1.0)), pytest.approx((5.0, 1.0))]
    assert result.violations[0].shape.startswith("member A of group pair, whose centroid is at (4.000, 1.000)")
    assert not result.passed


@pytest.mark.parametrize("order, worst, x", [("AABCBC", "A", 2.0), ("CCBABA", "C", 2.0)])
def test_worst_member_of_three(tmp_path, order, worst, x):
    # AABCBC: A at 2, B at 7, C at 9, the group at 6; CCBABA mirrors the names
    result = centroid(tmp_path, layouts.matched_row(order))
    assert result.value_um == pytest.approx(4.0, abs=1e-9)
    assert result.worst.shape.startswith(f"member {worst} of group pair")
    assert result.worst.x_um == pytest.approx(x, abs=1e-9)
    assert sorted(round(v.value_um, 6) for v in result.violations) == [1.0, 3.0, 4.0]


@pytest.mark.parametrize("first, second, worst", [(2.0, 3.0, "second"), (3.0, 2.0, "first")])
def test_worst_group_in_either_order(tmp_path, first, second, worst):
    # ABAB is half a pitch off: 1 um at a 2 um pitch, 1.5 um at a 3 um pitch
    references = (layouts.matched_row("ABAB", pitch=first, group="first")
                  + layouts.matched_row("ABAB", pitch=second, y=10.0, group="second"))
    result = centroid(tmp_path, references)
    assert result.value_um == pytest.approx(1.5, abs=1e-9)
    assert f"of group {worst}," in result.worst.shape
    assert sorted(round(v.value_um, 6) for v in result.violations) == [1.0, 1.0, 1.5, 1.5]


@pytest.mark.parametrize("rotation, mirror, centre, offset", [
    (90, False, (5.0, 1.0), 2.0),
    (180, False, (5.0, -1.0), 5 ** 0.5),
    (0, True, (7.0, -1.0), 10 ** 0.5),
])
def test_turned_reference(tmp_path, rotation, mirror, centre, offset):
    # A's channel centre (1, 1); B at (6, 0) turned, from its own centre (1, 1)
    references = [layouts.reference("device", 0, 0, "pair A"),
                  layouts.reference("device", 6, 0, "pair B", rotation=rotation, mirror=mirror)]
    result = centroid(tmp_path, references)
    assert result.value_um == pytest.approx(offset, abs=1e-6)
    b = next(v for v in result.violations if v.shape.startswith("member B"))
    assert (b.x_um, b.y_um) == pytest.approx(centre, abs=1e-6)


@pytest.mark.parametrize("second, offset", [
    (layouts.reference("half", 8, 2, rotation=180), 0.0),
    (layouts.reference("half", 4, 0), 1.0),
])
def test_tags_inside_a_placed_cell(tmp_path, second, offset):
    # the turned copy of AB reads BA, so the row is ABBA; the plain copy makes ABAB
    cells, references = layouts.matched_halves(second)
    result = centroid(tmp_path, references, cells)
    assert result.value_um == pytest.approx(offset, abs=1e-9)
    assert result.passed == (offset == 0.0)


def test_areas_within_one_percent_pass(tmp_path):
    # B 0.5% wider, so its centre sits 5 nm higher than A's and each is 2.5 nm off
    cells = layouts.device_cells(wider=2.01)
    references = layouts.matched_row("A", group="pair") + [
        layouts.reference("wider", 2.0, 0, "pair B"), layouts.reference("wider", 4.0, 0, "pair B"),
        layouts.reference("device", 6.0, 0, "pair A")]
    result = centroid(tmp_path, references, cells)
    assert result.value_um == pytest.approx(0.0025, abs=1e-6)
    assert result.passed


def test_areas_differing_by_more_than_one_percent_fail(tmp_path):
    cells = layouts.device_cells(wider=2.05)
    references = [layouts.reference("device", 0, 0, "pair A"), layouts.reference("wider", 2, 0, "pair B"),
                  layouts.reference("wider", 4, 0, "pair B"), layouts.reference("device", 6, 0, "pair A")]
    with pytest.raises(rules.RuleError, match=r"differing by more than 1% \(A 4 um2, B 4\.1 um2\)"):
        centroid(tmp_path, references, cells)


@pytest.mark.parametrize("tag", ["pair", "pair A extra", ""])
def test_garbled_tag_fails(tmp_path, tag):
    references = layouts.matched_row("AB") + [layouts.reference("device", 4, 0, tag)]
    with pytest.raises(rules.RuleError, match="is not 'GROUP MEMBER'"):
        centroid(tmp_path, references)


def test_one_member_group_fails(tmp_path):
    references = layouts.matched_row("AB") + layouts.matched_row("AA", y=10.0, group="lonely")
    with pytest.raises(rules.RuleError, match="group lonely has only member A"):
        centroid(tmp_path, references)


def test_tagged_reference_without_channel_fails(tmp_path):
    cells = {**layouts.device_cells(), "plate": ([layouts.rect("Activ", 0, 0, 2, 2)], [])}
    references = layouts.matched_row("AB") + [layouts.reference("plate", 4, 0, "pair C")]
    with pytest.raises(rules.RuleError, match="case/plate is tagged 'pair C' but has no channel area"):
        centroid(tmp_path, references, cells)


def test_channel_with_an_off_centre_hole(tmp_path):
    # Activ 4 x 4 um under GatPoly with a 1 x 2 um hole at x 0.5 to 1.5, y 1 to 3: 14 um2 centred at x 30/14
    gate = [layouts.rect("GatPoly", -0.2, -0.2, 4.2, 1), layouts.rect("GatPoly", -0.2, 3, 4.2, 4.2),
            layouts.rect("GatPoly", -0.2, 1, 0.5, 3), layouts.rect("GatPoly", 1.5, 1, 4.2, 3)]
    cells = {"ring": ([layouts.rect("Activ", 0, 0, 4, 4)] + gate, [])}
    references = [layouts.reference("ring", 0, 0, "pair A"), layouts.reference("ring", 10, 0, "pair B", rotation=180)]
    path = layouts.write(tmp_path / "hole.gds", [], cells=cells, references=references)
    layout = rules.Layout(path, "case")
    members = rules.matched_members(layout)["pair"]
    assert members["A"].area_um2(layout.dbu) == pytest.approx(14.0, abs=1e-9)
    assert [c * layout.dbu for c in members["A"].centre()] == pytest.approx([30 / 14, 2.0], abs=1e-9)
    assert [c * layout.dbu for c in members["B"].centre()] == pytest.approx([10 - 30 / 14, -2.0], abs=1e-9)


def test_no_tags_is_none(tmp_path):
    references = [layouts.reference("device", 0, 0), layouts.reference("device", 2, 0)]
    result = centroid(tmp_path, references)
    assert result.value_um is None and result.passed
    assert "matched-group property" in result.note


def test_property_number_is_the_layout_scripts_own():
    spec = importlib.util.spec_from_file_location("draw", ROOT / "layout" / "draw.py")
    draw = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(draw)
    assert rules.MATCH_PROPERTY == draw.MATCH_PROPERTY == layouts.MATCH_PROPERTY


# command line

def run_command(capsys, *arguments):
    code = rules.main([str(a) for a in arguments])
    return code, capsys.readouterr().out.splitlines()


def figures(lines):
    return dict(line.split(" = ", 1) for line in lines if " = " in line and not line.startswith(" "))


def test_command_passes_a_clean_layout(tmp_path, capsys):
    path = layouts.write(tmp_path / "clean.gds", layouts.nplus_beside_tie(10) + layouts.every_metal())
    code, lines = run_command(capsys, path, "--top", "case")
    values = figures(lines)
    assert code == 0
    assert set(values) == set(rules.RULE_NAMES) | {"rules"}
    assert float(values["LU.b"].split()[0]) == pytest.approx(10.0, abs=0.003)
    assert "(at most 20 um, 0 violations, worst at " in values["LU.b"]
    assert values["LU.b"].endswith("on N+ Activ (10.000, 0.000) to (12.000, 2.000))")
    assert lines[-1] == "rules = pass"


def test_command_fails_on_a_broken_rule(tmp_path, capsys):
    path = layouts.write(tmp_path / "far.gds", layouts.nplus_beside_tie(21) + layouts.every_metal())
    code, lines = run_command(capsys, path, "--top", "case")
    assert code == 1
    assert float(figures(lines)["LU.b"].split()[0]) == pytest.approx(21.0, abs=0.003)
    assert "(at most 20 um, 1 violation, worst at " in figures(lines)["LU.b"]
    assert lines[1].startswith("  LU.b broken: ") and lines[1].endswith("N+ Activ (21.000, 0.000) to (23.000, 2.000)")
    assert lines[-1] == "rules = fail (LU.b)"


def test_command_fails_on_a_missing_layer(tmp_path, capsys):
    shapes = layouts.nplus_beside_tie(10) + [s for s in layouts.every_metal() if s[0] != "Metal4"]
    path = layouts.write(tmp_path / "no_metal4.gds", shapes)
    code, lines = run_command(capsys, path, "--top", "case")
    values = figures(lines)
    assert code == 1
    assert values["M4.e"].startswith("error (no Metal4 (50/0)")
    assert values["M4.f"].startswith("error")
    assert lines[-1] == "rules = fail (M4.e, M4.f)"


def test_command_names_an_off_centre_member(tmp_path, capsys):
    path = layouts.write(tmp_path / "abab.gds", [], cells=layouts.device_cells(), references=layouts.matched_row("ABAB"))
    code, lines = run_command(capsys, path, "--top", "case", "--rule", "centroid")
    assert code == 1
    assert lines[0] == ("centroid = 1.000 um (at most 0.1 um, 2 violations, worst at (3.000, 1.000) on member A "
                        "of group pair, whose centroid is at (4.000, 1.000))")
    assert lines[2].startswith("  centroid broken: 1.000 um at (5.000, 1.000), member B")
    assert lines[-1] == "rules = fail (centroid)"


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    code, lines = run_command(capsys, tmp_path / "absent.gds", "--top", "case")
    assert code == 2 and lines == [f"rules = fail (no GDS file at {tmp_path / 'absent.gds'})"]


def test_command_fails_on_a_missing_top_cell(tmp_path, capsys):
    path = layouts.write(tmp_path / "clean.gds", layouts.nplus_beside_tie(10) + layouts.every_metal())
    code, lines = run_command(capsys, path, "--top", "kurib_core")
    assert code == 2 and "has no cell kurib_core" in lines[-1]


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream")
    code, lines = run_command(capsys, path, "--top", "case")
    assert code == 2 and lines[-1].startswith("rules = fail (cannot read")


def test_command_fails_on_a_required_group_that_is_not_tagged(tmp_path, capsys):
    path = layouts.write(tmp_path / "abba.gds", [], cells=layouts.device_cells(), references=layouts.matched_row("ABBA"))
    code, lines = run_command(capsys, path, "--top", "case", "--rule", "centroid", "--group", "pair")
    assert code == 0 and lines[0].startswith("centroid = 0.000 um")
    code, lines = run_command(capsys, path, "--top", "case", "--rule", "centroid", "--group", "pair",
                              "--group", "load")
    assert code == 1
    assert lines[0] == "centroid = error (no device reference is tagged for matched group load)"
