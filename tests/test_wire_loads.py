"""Wire loads from the route table, the LVS copy with joined wire ends, and the VSS drop solve."""
import importlib.util
from pathlib import Path

import pytest

from kurib import rail

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def wire_loads():
    spec = importlib.util.spec_from_file_location("wire_loads", ROOT / "scripts" / "wire_loads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def loads():
    return wire_loads()


def test_one_metal2_segment(loads):
    ohms, farads = loads.loads({"w": ("a", "b")}, [("w", "Metal2", 1.0, [(0.0, 0.0), (100.0, 0.0)])], [])
    # 100 squares at 88 mOhm, 18.18 aF/um2 over 100 um2 and 34.798 aF/um along 200 um of edge
    assert ohms["w"] == pytest.approx(8.8)
    assert farads["w"] == pytest.approx(8.7776e-15)


def test_width_and_bends_count(loads):
    ohms, farads = loads.loads({"w": ("a", "b")},
                               [("w", "Metal3", 2.0, [(0.0, 0.0), (0.0, 50.0), (-50.0, 50.0)])], [])
    assert ohms["w"] == pytest.approx(4.4)
    assert farads["w"] == pytest.approx((11.994 * 200 + 31.352 * 200) * 1e-18)


def test_vias_add_their_cuts(loads):
    route = [("w", "TopMetal2", 10.0, [(0.0, 0.0), (0.0, 100.0)])]
    ohms, _ = loads.loads({"w": ("a", "b")}, route, [("w", "m2_m4", 0.0, 0.0), ("w", "m3_m4_wide", 0.0, 100.0)])
    # 10 squares at 11 mOhm, two levels of four 9 Ohm cuts, one level of sixteen
    assert ohms["w"] == pytest.approx(0.11 + 4.5 + 0.5625)


def test_two_wires_stay_apart(loads):
    routes = [("w", "Metal2", 1.0, [(0.0, 0.0), (100.0, 0.0)]), ("v", "Metal2", 1.0, [(0.0, 0.0), (200.0, 0.0)])]
    ohms, _ = loads.loads({"w": ("a", "b"), "v": ("c", "d")}, routes, [])
    assert (ohms["w"], ohms["v"]) == (pytest.approx(8.8), pytest.approx(17.6))


@pytest.mark.parametrize("routes, vias, message", [
    ([("w", "Metal2", 1.0, [(0.0, 0.0), (10.0, 10.0)])], [], "diagonal"),
    ([("w", "Metal9", 1.0, [(0.0, 0.0), (10.0, 0.0)])], [], "no sheet resistance"),
    ([("w", "Metal2", 0.0, [(0.0, 0.0), (10.0, 0.0)])], [], "width"),
    ([("x", "Metal2", 1.0, [(0.0, 0.0), (10.0, 0.0)])], [], "belongs to no wire"),
    ([], [], "wires with no route: w"),
    ([("w", "Metal2", 1.0, [(0.0, 0.0), (10.0, 0.0)])], [("w", "m7_m9", 0.0, 0.0)], "no resistance for via"),
])
def test_bad_tables_fail(loads, routes, vias, message):
    with pytest.raises(loads.WireError, match=message):
        loads.loads({"w": ("a", "b")}, routes, vias)


def test_include_puts_half_the_capacitance_at_each_end(loads):
    text = loads.include_text({"w": ("a", "b")}, {"w": 8.8}, {"w": 10e-15}, 15.0)
    assert "xwire_w a b Rparasitic r=8.800" in text
    assert "xwire_w_c1 a VSS cparasitic c=5e-15" in text
    assert "xwire_w_c2 b VSS cparasitic c=5e-15" in text
    assert "within 15.0 uV" in text


def test_joined_names_keep_the_end_that_starts_no_wire(loads):
    names = loads.joined_names({"feed": ("ida", "shift_da"), "link": ("shift_da", "da"), "ref": ("ira", "da"),
                                "sense": ("inn", "va")})
    assert names == {"ida": "da", "shift_da": "da", "ira": "da", "da": "da", "inn": "va", "va": "va"}


def test_a_net_with_two_kept_names_fails(loads):
    with pytest.raises(loads.WireError, match="2 ends"):
        loads.joined_names({"one": ("a", "b"), "two": ("a", "c")})


def test_bare_copy_joins_wire_ends_and_drops_the_loads(loads):
    top = (CASES / "wires_top.spice").read_text()
    text = loads.bare_text(top, {"ref": ("ira", "da"), "sense": ("inn", "va")}, ["wires_leaf.spice"])
    assert "xleaf da inn va VSS wires_leaf" not in text
    assert "xleaf da va va VSS wires_leaf" in text
    assert "xbias ira VSS wires_bias" not in text and "xbias da VSS wires_bias" in text
    assert "kurib_wires.spice" not in text
    assert text.rstrip().endswith(".include wires_leaf.spice")


def test_bare_copy_needs_the_include(loads):
    top = (CASES / "wires_top.spice").read_text().replace(".include kurib_wires.spice", "")
    with pytest.raises(loads.WireError, match="0 times"):
        loads.bare_text(top, {"ref": ("ira", "da")}, [])


def test_drawn_routes_give_loads_for_every_wire(loads):
    layout = loads.load_layout()
    ohms, farads = loads.loads(layout.WIRES, layout.ROUTES, layout.ROUTE_VIAS)
    assert set(ohms) == set(layout.WIRES)
    # the reference feeds run 3 um wide, so each stays below the 44 Ohm that the schematic first assumed
    assert ohms["ira"] < 44.0 and ohms["irb"] < 44.0
    assert all(value > 0 for value in farads.values())


# VSS solve

def test_one_segment_drops_i_r():
    volts = rail.potentials([("pin", "far", 100.0, 10.0)], {"far": 1e-3}, ["pin"], 0.1)
    assert volts["far"] == pytest.approx(1e-3)
    assert volts["pin"] == 0.0


def test_line_held_at_both_ends_sags_in_the_middle():
    segments = [("left", "middle", 50.0, 10.0), ("middle", "right", 50.0, 10.0)]
    volts = rail.potentials(segments, {"middle": 2e-3}, ["left", "right"], 0.1)
    # half an ohm each way, 1 mA each way
    assert volts["middle"] == pytest.approx(0.5e-3)


def test_unequal_feeds_tilt_the_line():
    segments = [("a", "m", 100.0, 10.0), ("m", "b", 100.0, 5.0)]
    volts = rail.potentials(segments, {"m": 3e-3}, ["a", "b"], 0.1)
    # 1 Ohm and 2 Ohm in parallel
    assert volts["m"] == pytest.approx(2e-3)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (0, 1)), ([3.0, 1.0, 2.0], (1, 0))])
def test_spread_finds_its_pair_in_either_order(values, expected):
    assert rail.spread(values) == (2.0, expected)


@pytest.mark.parametrize("segments, sinks, grounds, message", [
    ([("a", "b", 1.0, 1.0)], {"c": 1e-3}, ["a"], "node c"),
    ([("a", "b", 1.0, 1.0)], {"b": 1e-3}, [], "no grounded"),
    ([("a", "b", 1.0, 0.0)], {"b": 1e-3}, ["a"], "width"),
    ([("a", "b", 1.0, 1.0), ("c", "d", 1.0, 1.0)], {"d": 1e-3}, ["a"], "reaches no grounded"),
])
def test_bad_networks_fail(segments, sinks, grounds, message):
    with pytest.raises(rail.RailError, match=message):
        rail.potentials(segments, sinks, grounds, 0.1)


def test_spread_of_one_value_fails():
    with pytest.raises(rail.RailError):
        rail.spread([1.0])


def test_drawn_vss_keeps_the_stacks_within_the_budget(loads):
    # the core's rail budget: no two stacks more than 0.1 mV apart
    assert loads.vss_spread_uv(loads.load_layout()) < 100.0
