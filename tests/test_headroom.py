import math
from pathlib import Path

import pytest

from kurib import headroom, netlist

CASES = Path(__file__).parent / "cases"
TOP = CASES / "headroom_top.spice"


def devices():
    return headroom.flatten(netlist.read_file(TOP), "kurib", "xdut")


def test_flatten_gives_paths_and_local_nets():
    found = {d.path: d for d in devices()}
    assert len(found) == 12
    load = found["xdut.xright.xload"]
    assert (load.cell, load.model, load.drain, load.gate, load.source) == ("leaf", "sg13_lv_pmos", "out", "out", "vdd")
    assert "xdut.xleft.xdiode" in found and "xdut.xwire" not in found


def test_roles_of_each_kind():
    triodes = headroom.read_triode_keys([TOP])
    roles = {d.path.split(".", 1)[1]: headroom.role(d, triodes) for d in devices()}
    assert roles["xleft.xdiode"] is None
    assert roles["xleft.xupper"] is None
    assert roles["xleft.xlower"] == "triode"
    assert roles["xleft.xdecap"] == "capacitor"
    assert roles["xright.xclamp"] == "enable"
    assert roles["xright.xload"] is None


def test_triode_key_holds_on_the_extracted_leaf():
    triodes = headroom.read_triode_keys([TOP])
    extracted = headroom.flatten(netlist.read_file(CASES / "headroom_extracted_leaf.spice"), "leaf", "xdut")
    roles = {d.path: headroom.role(d, triodes) for d in extracted}
    assert roles == {"xdut.x0": None, "xdut.x1": "triode", "xdut.x2": None, "xdut.x3": "capacitor",
                     "xdut.x4": "enable", "xdut.x5": None}


def test_only_the_line_directly_above_counts():
    text = "\n".join([".subckt leaf A B VSS", "* triode pair below the diode", "* diode",
                      "xdiode A A VSS VSS sg13_lv_nmos w=1u l=1u", "xnext B A VSS VSS sg13_lv_nmos w=1u l=1u",
                      ".ends leaf"])
    assert headroom.triode_keys(text) == set()


def test_triode_comment_over_a_resistor_fails():
    with pytest.raises(headroom.HeadroomError, match="no MOS device"):
        headroom.read_triode_keys([CASES / "headroom_triode_over_resistor.spice"])


def test_missing_schematic_fails():
    with pytest.raises(headroom.HeadroomError, match="no schematic"):
        headroom.read_triode_keys([CASES / "no_such_cell.spice"])


def test_missing_top_fails():
    with pytest.raises(headroom.HeadroomError, match="no .subckt"):
        headroom.flatten(netlist.read_file(TOP), "kurib_macro", "xdut")


def test_worst_margin_known_answer_with_pmos_signs():
    values = {"xdut.xn": (0.300, 0.250), "xdut.xp": (-0.200, -0.230), "xdut.xs": (-0.310, 0.305)}
    assert headroom.worst_margin_mv(values) == (pytest.approx(-30.0), "xdut.xp")


def test_worst_margin_in_either_order():
    first = {"xdut.a": (0.30, 0.29), "xdut.b": (0.30, 0.27)}
    second = dict(reversed(list(first.items())))
    assert headroom.worst_margin_mv(first) == (pytest.approx(10.0), "xdut.a")
    assert headroom.worst_margin_mv(second) == (pytest.approx(10.0), "xdut.a")


@pytest.mark.parametrize("values", [{}, {"x": (0.3,)}, {"x": (0.3, math.nan)}, {"x": ("0.3", 0.2)},
                                    {"x": (0.3, 0.0)}])
def test_garbled_margins_fail(values):
    with pytest.raises(headroom.HeadroomError):
        headroom.worst_margin_mv(values)


def test_vds_difference_known_answer_and_sign():
    assert headroom.vds_difference_mv([0.350, 0.362], [0.355, 0.356]) == (pytest.approx(7.0), pytest.approx(7.0))
    assert headroom.vds_difference_mv([0.344], [0.350, 0.352]) == (pytest.approx(8.0), pytest.approx(-8.0))


def test_vds_difference_in_either_order():
    lanes = [0.350, 0.341, 0.352]
    assert headroom.vds_difference_mv([0.350], lanes) == headroom.vds_difference_mv([0.350], lanes[::-1])
    assert headroom.vds_difference_mv([0.350], lanes)[0] == pytest.approx(9.0)


@pytest.mark.parametrize("references, lanes", [([], [0.3]), ([0.3], []), ([math.inf], [0.3]), ([0.3], ["0.3"])])
def test_garbled_vds_fail(references, lanes):
    with pytest.raises(headroom.HeadroomError):
        headroom.vds_difference_mv(references, lanes)


def test_fingers_found_by_nets_in_either_orientation():
    schematic = netlist.read_file(TOP)
    extracted = netlist.read_file(CASES / "headroom_extracted_fingers.spice")
    assert headroom.fingers_of(schematic, extracted, "leaf", "xupper") == ["x2", "x6"]
    assert headroom.fingers_of(schematic, extracted, "leaf", "xlower") == ["x1"]
    assert headroom.fingers_of(schematic, extracted, "leaf", "xdiode") == ["x0"]


def test_device_missing_from_the_extraction_fails():
    schematic = netlist.read_file(TOP)
    extracted = netlist.read_file(CASES / "headroom_extracted_fingers.spice")
    with pytest.raises(headroom.HeadroomError, match="nets of xload"):
        headroom.fingers_of(schematic, extracted, "leaf", "xload")


def test_unknown_device_or_cell_fails():
    schematic = netlist.read_file(TOP)
    extracted = netlist.read_file(CASES / "headroom_extracted_fingers.spice")
    with pytest.raises(headroom.HeadroomError, match="no MOS device named xfilter"):
        headroom.fingers_of(schematic, extracted, "leaf", "xfilter")
    with pytest.raises(headroom.HeadroomError, match="no .subckt kurib"):
        headroom.fingers_of(schematic, extracted, "kurib", "xleft")


def test_twins_on_the_same_nets_fail():
    twins = netlist.read_file(CASES / "headroom_twins.spice")
    with pytest.raises(headroom.HeadroomError, match="shares its terminal nets with 1 other"):
        headroom.fingers_of(twins, twins, "leaf", "xleft")
