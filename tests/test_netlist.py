import importlib.util
from pathlib import Path

import pytest

from kurib import gradient, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "kurib_core.spice"
PRODUCT = ROOT / "cells" / "kurib_core.spice"
# stack places along the row with reference M, and their drains
ROW_X = [0.0, 100.0, 200.0, 300.0, 400.0, 450.0, 500.0, 600.0, 700.0, 800.0, 900.0]
ROW_DRAINS = ["da", "out0", "out1", "out2", "out3", "dm", "out4", "out5", "out6", "out7", "db"]


def core(path, name="kurib_core"):
    return netlist.read_file(path)[name]


def writer():
    spec = importlib.util.spec_from_file_location("write_extracted", CASES / "write_extracted.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# schematic core: one ng=4 instance a device

def test_product_core_has_eleven_stacks_on_the_pitch():
    stacks = netlist.find_stacks(core(PRODUCT), 11)
    assert [round(s.x_um, 6) for s in stacks] == ROW_X
    assert stacks[0].main.fingers == ["xmain_ra"] and stacks[-1].main.fingers == ["xmain_rb"]
    assert stacks[1].main.fingers == ["xmain_0"] and stacks[1].cascode.fingers == ["xcas_0"]
    assert stacks[5].main.fingers == ["xmain_rm"] and stacks[5].cascode.fingers == ["xcas_rm"]
    assert [s.drain for s in stacks] == ROW_DRAINS
    assert [s.main.gate for s in stacks] == ["ga"] + [f"tap{k}" for k in range(4)] + ["gm"] + [
        f"tap{k}" for k in range(4, 8)] + ["gb"]
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    # GM is off the string; it takes its stack's place, as GA and GB do
    assert [round(s.string_um, 6) for s in stacks] == ROW_X


def test_product_core_asked_for_ten_stacks_fails():
    with pytest.raises(netlist.NetlistError, match="kurib_core has 11 stacks, not 10 as the configuration expects"):
        netlist.find_stacks(core(PRODUCT), 10)


def test_count_is_required():
    with pytest.raises(TypeError):
        netlist.find_stacks(core(PRODUCT))


# placement: by the port that the cascode drains, never by the gate's place on the string

def test_positions_follow_drains_not_string_resistance():
    stacks = netlist.find_stacks(core(CASES / "core_uneven.spice", "core_uneven"), count=4)
    assert [(s.main.fingers, s.drain, s.x_um) for s in stacks] == [
        (["xmain_ra"], "da", 0.0), (["xmain_0"], "out0", 100.0), (["xmain_1"], "out1", 200.0),
        (["xmain_rb"], "db", 900.0)]
    assert [round(s.string_um, 6) for s in stacks] == [0.0, 450.0, 675.0, 900.0]


def test_crossed_taps_place_by_drain():
    stacks = netlist.find_stacks(core(CASES / "core_taps_crossed.spice", "core_taps_crossed"), count=4)
    assert [(s.main.fingers, s.drain, s.x_um) for s in stacks] == [
        (["xmain_ra"], "da", 0.0), (["xmain_0"], "out0", 100.0), (["xmain_1"], "out1", 200.0),
        (["xmain_rb"], "db", 900.0)]
    assert [round(s.string_um, 6) for s in stacks] == [0.0, 600.0, 300.0, 900.0]
    shifts = netlist.gradient_shifts(stacks, 22.0)
    assert shifts["xmain_0"] == pytest.approx(0.022 * (100 / 900 - 0.5), abs=1e-12)
    assert shifts["xcas_1"] == pytest.approx(0.022 * (200 / 900 - 0.5), abs=1e-12)


@pytest.mark.parametrize("name, net", [("core_inner_drain", "hang"), ("core_ninth_lane", "out8")])
def test_drain_off_the_floorplan_fails(name, net):
    with pytest.raises(netlist.NetlistError, match=rf"\(xcas_1\) on gate vcas drains {net}, which is not one of the ports"):
        netlist.find_stacks(core(CASES / "core_stray_drain.spice", name), count=4)


def test_two_stacks_on_one_drain_fail():
    with pytest.raises(netlist.NetlistError, match="more than one stack drains OUT0"):
        netlist.find_stacks(core(CASES / "core_stray_drain.spice", "core_shared_drain"), count=4)


def test_gradient_shift_sign_and_size():
    stacks = netlist.find_stacks(core(PRODUCT), 11)
    up = netlist.gradient_shifts(stacks, 22.0)
    down = netlist.gradient_shifts(stacks, -22.0)
    assert up["xmain_ra"] == pytest.approx(-0.011, abs=1e-12)
    assert up["xcas_rb"] == pytest.approx(0.011, abs=1e-12)
    assert up["xmain_3"] == pytest.approx(0.022 * (400 / 900 - 0.5), abs=1e-12)
    assert up["xmain_4"] == pytest.approx(0.022 * (500 / 900 - 0.5), abs=1e-12)
    assert down["xmain_ra"] == pytest.approx(0.011, abs=1e-12)
    # reference M sits where the linear term is zero
    assert up["xmain_rm"] == 0.0 and up["xcas_rm"] == 0.0
    assert len(up) == 22


def test_alter_lines_name_the_psp_device_of_each_finger():
    stacks = netlist.find_stacks(core(PRODUCT), 11)
    lines = gradient.alter_lines(stacks, "xdut.xcore", 22.0)
    assert len(lines) == 22
    assert "alter @n.xdut.xcore.xmain_ra.nsg13_lv_nmos[delvto] = -0.011" in lines
    assert "alter @n.xdut.xcore.xcas_rm.nsg13_lv_nmos[delvto] = 0" in lines


def test_gradient_needs_its_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GRADIENT_MV", raising=False)
    with pytest.raises(netlist.NetlistError, match="SIGNOFF_GRADIENT_MV"):
        gradient.gradient_mv()
    monkeypatch.setenv("SIGNOFF_GRADIENT_MV", "-22.0")
    assert gradient.gradient_mv() == -22.0


# extracted-style core: fingers apart, renumbered, alternate fingers swapped

def test_extracted_cases_are_what_their_script_writes():
    module = writer()
    for variant in module.VARIANTS:
        assert (CASES / f"{variant}.spice").read_text() == module.text(variant), variant


def test_extracted_fingers_group_into_ten_stacks():
    stacks = netlist.find_stacks(core(CASES / "core_extracted.spice"), 10)
    assert [round(s.x_um, 6) for s in stacks] == [100.0 * k for k in range(10)]
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert [s.drain for s in stacks] == ["da"] + [f"out{k}" for k in range(8)] + ["db"]
    # finger numbers 37 i + 11 mod 120: reference A's first cascode finger is X11, lane 3's third main finger X117
    assert "x11" in stacks[0].cascode.fingers
    assert "x117" in stacks[4].main.fingers and stacks[4].drain == "out3"
    assert "x57" in stacks[9].main.fingers


@pytest.mark.parametrize("shift_mv", [22.0, -22.0])
def test_extracted_shift_on_every_finger(shift_mv):
    module = writer()
    expected = {}
    for _, name, stack, _, _ in module.fingers("core_extracted"):
        expected[name.lower()] = shift_mv / 1000.0 * (stack * 100.0 / 900.0 - 0.5)
    shifts = netlist.gradient_shifts(netlist.find_stacks(core(CASES / "core_extracted.spice"), 10), shift_mv)
    assert len(shifts) == 120
    assert shifts == pytest.approx(expected, abs=1e-12)
    assert shifts["x11"] == pytest.approx(-shift_mv / 2000.0, abs=1e-12)
    assert shifts["x117"] == pytest.approx(shift_mv / 1000.0 * (400 / 900 - 0.5), abs=1e-12)


def test_reference_and_lane_stacks_by_connectivity():
    for path, count in ((PRODUCT, 11), (CASES / "core_extracted.spice", 10), (CASES / "core_extracted_eleven.spice", 11)):
        stacks = netlist.find_stacks(core(path), count)
        a, b = netlist.reference_stacks(stacks)
        assert (a.x_um, a.main.gate, a.drain) == (0.0, "ga", "da")
        assert (b.x_um, b.main.gate, b.drain) == (900.0, "gb", "db")
        assert round(netlist.lane_stack(stacks, 3).x_um, 6) == 400.0
        assert round(netlist.lane_stack(stacks, 4).x_um, 6) == 500.0


def test_middle_stack_of_the_product_core():
    stacks = netlist.find_stacks(core(PRODUCT), 11)
    middle = netlist.middle_stack(stacks)
    assert (middle.x_um, middle.main.gate, middle.drain, middle.string_um) == (450.0, "gm", "dm", 450.0)
    assert middle.main.fingers == ["xmain_rm"]


def test_ten_stack_core_has_no_middle_stack():
    stacks = netlist.find_stacks(core(CASES / "core_extracted.spice"), 10)
    with pytest.raises(netlist.NetlistError, match="no stack has its main gate on GM or drains DM: reference M is missing"):
        netlist.middle_stack(stacks)


# reference M in an extracted-style core: written last, sorted into the row by its drain

def test_eleven_stacks_with_reference_m_at_450_um():
    stacks = netlist.find_stacks(core(CASES / "core_extracted_eleven.spice"), 11)
    assert [round(s.x_um, 6) for s in stacks] == ROW_X
    assert [s.drain for s in stacks] == ROW_DRAINS
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    middle = netlist.middle_stack(stacks)
    assert middle is stacks[5]
    assert (middle.x_um, middle.main.gate, middle.string_um) == (450.0, "gm", 450.0)
    module = writer()
    owners = {name.lower() for _, name, stack, _, _ in module.fingers("core_extracted_eleven") if stack == module.MIDDLE}
    assert set(middle.main.fingers + middle.cascode.fingers) == owners
    # lanes 3 and 4 sit on the taps either side of VM, a string node of their own
    assert [round(s.string_um, 6) for s in stacks[4:7]] == [400.0, 450.0, 500.0]


def test_eleven_stacks_asked_for_ten_fail():
    with pytest.raises(netlist.NetlistError, match="kurib_core has 11 stacks, not 10 as the configuration expects"):
        netlist.find_stacks(core(CASES / "core_extracted_eleven.spice"), 10)


def test_ten_stacks_asked_for_eleven_fail():
    with pytest.raises(netlist.NetlistError, match="kurib_core has 10 stacks, not 11 as the configuration expects"):
        netlist.find_stacks(core(CASES / "core_extracted.spice"), 11)


@pytest.mark.parametrize("shift_mv", [22.0, -22.0])
def test_eleven_stack_shifts(shift_mv):
    module = writer()
    places = {stack: 100.0 * stack for stack in range(10)}
    places[module.MIDDLE] = 450.0
    expected = {name.lower(): shift_mv / 1000.0 * (places[stack] / 900.0 - 0.5)
                for _, name, stack, _, _ in module.fingers("core_extracted_eleven")}
    shifts = netlist.gradient_shifts(netlist.find_stacks(core(CASES / "core_extracted_eleven.spice"), 11), shift_mv)
    assert len(shifts) == 132
    assert shifts == pytest.approx(expected, abs=1e-12)


def test_middle_gate_on_a_tap_is_placed_by_its_drain():
    # the stack that drains DM keeps its place at 450 um, so a profile applied by place shifts it as
    # reference M; its gate's place on the string (lane 3's tap) is kept apart, and middle_stack refuses it
    stacks = netlist.find_stacks(core(CASES / "core_extracted_eleven_gate_on_tap3.spice"), 11)
    assert [round(s.x_um, 6) for s in stacks] == ROW_X
    wrong = stacks[5]
    assert (wrong.drain, wrong.x_um, wrong.main.gate, round(wrong.string_um, 6)) == ("dm", 450.0, "a_8_n3#", 400.0)
    assert wrong.main.gate == stacks[4].main.gate
    with pytest.raises(netlist.NetlistError, match=r"the stack on DM has its main gate on a_8_n3#, not GM"):
        netlist.middle_stack(stacks)


@pytest.mark.parametrize("variant, net", [("core_extracted_eleven_inner_drain", "a_dm_n5#"),
                                          ("core_extracted_eleven_no_dm_port", "dm")])
def test_middle_drain_off_the_ports_fails(variant, net):
    with pytest.raises(netlist.NetlistError, match=rf"\(x0, x111, x16, x37, x53, x74, x90, x95\) on gate vcas drains {net}, "
                                                   r"which is not one of the ports OUT0 to OUT7, DA, DM and DB"):
        netlist.find_stacks(core(CASES / f"{variant}.spice"), 11)


def test_middle_gate_without_its_port_fails():
    text = (CASES / "core_extracted_eleven.spice").read_text().replace(" DM GM VM\n", " DM VM\n", 1)
    circuit = netlist.read_subcircuits(text)["kurib_core"]
    with pytest.raises(netlist.NetlistError, match=r"has its gate on gm, which is neither on the string nor one of "
                                                   r"the reference gate ports GA, GM and GB"):
        netlist.find_stacks(circuit, 11)


@pytest.mark.parametrize("first, second", [("gm", "dm"), ("dm", "gm")])
def test_middle_stack_with_gate_and_drain_apart_fails(first, second):
    # reference M's gate and drain on two different stacks, found in either order
    stacks = netlist.find_stacks(core(PRODUCT), 11)
    middle, lane3 = stacks[5], stacks[4]
    lane3.main.gate, middle.main.gate = "gm", "tap3"
    if first == "dm":
        stacks = list(reversed(stacks))
    with pytest.raises(netlist.NetlistError, match="the stack on GM drains OUT3, not DM"):
        netlist.middle_stack(stacks)


def test_missing_finger_fails_on_width():
    with pytest.raises(netlist.NetlistError, match=r"main devices differ in total width: 32 um in most stacks, 24 um at x = 600 um"):
        netlist.find_stacks(core(CASES / "core_extracted_missing_finger.spice"), 10)


def test_nine_stacks_fail():
    with pytest.raises(netlist.NetlistError, match="9 stacks, not 10"):
        netlist.find_stacks(core(CASES / "core_extracted_nine_stacks.spice"), 10)


def test_missing_lane_is_found_missing():
    stacks = netlist.find_stacks(core(CASES / "core_extracted_nine_stacks.spice"), count=9)
    with pytest.raises(netlist.NetlistError, match="0 stacks drain OUT6"):
        netlist.lane_stack(stacks, 6)


def test_open_cascode_fails():
    with pytest.raises(netlist.NetlistError, match=r"\(x14, x23, x42, x5, x51, x60, x88, x97\) on gate vcas has a source that reaches no main device"):
        netlist.find_stacks(core(CASES / "core_extracted_open_cascode.spice"), 10)


def test_cascode_without_main_fails():
    with pytest.raises(netlist.NetlistError, match="reaches no main device"):
        netlist.find_stacks(core(CASES / "core_no_main.spice", "core_no_main"), 10)


# the drawn core, from signoff extract

def test_drawn_core_has_eleven_stacks_of_twelve_fingers():
    assert EXTRACTED.is_file(), f"no extracted core at {EXTRACTED}: run signoff extract signoff/kurib_core.toml"
    stacks = netlist.find_stacks(core(EXTRACTED), 11)
    assert [round(s.x_um, 3) for s in stacks] == ROW_X
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert [s.drain for s in stacks] == ROW_DRAINS
    assert [round(s.string_um, 3) for s in stacks] == ROW_X
    assert netlist.middle_stack(stacks) is stacks[5]
    assert len(netlist.gradient_shifts(stacks, 22.0)) == 132


# reader

def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_file(CASES / "core_unterminated.spice")


def test_missing_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.read_file(CASES / "absent.spice")


def test_numbers_with_scale():
    assert netlist.number("33.7u") == pytest.approx(33.7e-6)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("w1u")


def test_keep_case_keeps_names():
    text = ".subckt Cell OUT Vss\nxm1 OUT G Vss Vss SG13_LV_NMOS W=1u l=1u\n.ends\n"
    kept = netlist.read_subcircuits(text, keep_case=True)["Cell"]
    assert kept.ports == ["OUT", "Vss"]
    assert kept.instances[0].name == "xm1" and kept.instances[0].nodes == ["OUT", "G", "Vss", "Vss"]
    assert kept.instances[0].model == "sg13_lv_nmos" and kept.instances[0].params["w"] == "1u"
    assert netlist.read_subcircuits(text)["cell"].ports == ["out", "vss"]
