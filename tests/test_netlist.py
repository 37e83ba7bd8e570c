import importlib.util
from pathlib import Path

import pytest

from kurib import gradient, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "kurib_core.spice"


def core(path, name="kurib_core"):
    return netlist.read_file(path)[name]


def writer():
    spec = importlib.util.spec_from_file_location("write_extracted", CASES / "write_extracted.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# schematic core: one ng=4 instance a device

def test_product_core_has_ten_stacks_on_the_pitch():
    stacks = netlist.find_stacks(core(ROOT / "cells" / "kurib_core.spice"))
    assert [round(s.x_um, 6) for s in stacks] == [100.0 * k for k in range(10)]
    assert stacks[0].main.fingers == ["xmain_ra"] and stacks[-1].main.fingers == ["xmain_rb"]
    assert stacks[1].main.fingers == ["xmain_0"] and stacks[1].cascode.fingers == ["xcas_0"]
    assert [s.drain for s in stacks] == ["da"] + [f"out{k}" for k in range(8)] + ["db"]
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert [round(s.string_um, 6) for s in stacks] == [100.0 * k for k in range(10)]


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
    stacks = netlist.find_stacks(core(ROOT / "cells" / "kurib_core.spice"))
    up = netlist.gradient_shifts(stacks, 22.0)
    down = netlist.gradient_shifts(stacks, -22.0)
    assert up["xmain_ra"] == pytest.approx(-0.011, abs=1e-12)
    assert up["xcas_rb"] == pytest.approx(0.011, abs=1e-12)
    assert up["xmain_3"] == pytest.approx(0.022 * (400 / 900 - 0.5), abs=1e-12)
    assert down["xmain_ra"] == pytest.approx(0.011, abs=1e-12)
    assert len(up) == 20


def test_alter_lines_name_the_psp_device_of_each_finger():
    stacks = netlist.find_stacks(core(ROOT / "cells" / "kurib_core.spice"))
    lines = gradient.alter_lines(stacks, "xdut.xcore", 22.0)
    assert len(lines) == 20
    assert "alter @n.xdut.xcore.xmain_ra.nsg13_lv_nmos[delvto] = -0.011" in lines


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
    stacks = netlist.find_stacks(core(CASES / "core_extracted.spice"))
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
    shifts = netlist.gradient_shifts(netlist.find_stacks(core(CASES / "core_extracted.spice")), shift_mv)
    assert len(shifts) == 120
    assert shifts == pytest.approx(expected, abs=1e-12)
    assert shifts["x11"] == pytest.approx(-shift_mv / 2000.0, abs=1e-12)
    assert shifts["x117"] == pytest.approx(shift_mv / 1000.0 * (400 / 900 - 0.5), abs=1e-12)


def test_reference_and_lane_stacks_by_connectivity():
    for path in (ROOT / "cells" / "kurib_core.spice", CASES / "core_extracted.spice"):
        stacks = netlist.find_stacks(core(path))
        a, b = netlist.reference_stacks(stacks)
        assert (a.x_um, a.main.gate, a.drain) == (0.0, "ga", "da")
        assert (b.x_um, b.main.gate, b.drain) == (900.0, "gb", "db")
        assert round(netlist.lane_stack(stacks, 3).x_um, 6) == 400.0


def test_missing_finger_fails_on_width():
    with pytest.raises(netlist.NetlistError, match=r"main devices differ in total width: 32 um in most stacks, 24 um at x = 600 um"):
        netlist.find_stacks(core(CASES / "core_extracted_missing_finger.spice"))


def test_nine_stacks_fail():
    with pytest.raises(netlist.NetlistError, match="9 stacks, not 10"):
        netlist.find_stacks(core(CASES / "core_extracted_nine_stacks.spice"))


def test_missing_lane_is_found_missing():
    stacks = netlist.find_stacks(core(CASES / "core_extracted_nine_stacks.spice"), count=9)
    with pytest.raises(netlist.NetlistError, match="0 stacks drain OUT6"):
        netlist.lane_stack(stacks, 6)


def test_open_cascode_fails():
    with pytest.raises(netlist.NetlistError, match=r"\(x14, x23, x42, x5, x51, x60, x88, x97\) on gate vcas has a source that reaches no main device"):
        netlist.find_stacks(core(CASES / "core_extracted_open_cascode.spice"))


def test_cascode_without_main_fails():
    with pytest.raises(netlist.NetlistError, match="reaches no main device"):
        netlist.find_stacks(core(CASES / "core_no_main.spice", "core_no_main"))


# the drawn core, from signoff extract

def test_drawn_core_has_ten_stacks_of_twelve_fingers():
    assert EXTRACTED.is_file(), f"no extracted core at {EXTRACTED}: run signoff extract signoff/kurib_core.toml"
    stacks = netlist.find_stacks(core(EXTRACTED))
    assert [round(s.x_um, 3) for s in stacks] == [100.0 * k for k in range(10)]
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert [s.drain for s in stacks] == ["da"] + [f"out{k}" for k in range(8)] + ["db"]
    assert len(netlist.gradient_shifts(stacks, 22.0)) == 120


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
