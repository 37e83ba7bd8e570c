from pathlib import Path

import pytest

from kurib import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def core(path, name):
    return netlist.read_file(path)[name]


def test_product_core_has_ten_stacks_on_the_pitch():
    stacks = netlist.find_stacks(core(ROOT / "cells" / "kurib_core.spice", "kurib_core"))
    assert [round(s.x_um, 6) for s in stacks] == [100.0 * k for k in range(10)]
    assert stacks[0].main == "xmain_ra" and stacks[-1].main == "xmain_rb"
    assert stacks[1].main == "xmain_0" and stacks[1].cascode == "xcas_0"


def test_positions_follow_string_resistance_not_names():
    stacks = netlist.find_stacks(core(CASES / "core_uneven.spice", "core_uneven"))
    assert [(s.main, round(s.x_um, 6)) for s in stacks] == [
        ("xmain_ra", 0.0), ("xmain_0", 450.0), ("xmain_1", 675.0), ("xmain_rb", 900.0)]


def test_gradient_shift_sign_and_size():
    stacks = netlist.find_stacks(core(ROOT / "cells" / "kurib_core.spice", "kurib_core"))
    up = netlist.gradient_shifts(stacks, 22.0)
    down = netlist.gradient_shifts(stacks, -22.0)
    assert up["xmain_ra"] == pytest.approx(-0.011, abs=1e-12)
    assert up["xcas_rb"] == pytest.approx(0.011, abs=1e-12)
    assert up["xmain_3"] == pytest.approx(0.022 * (400 / 900 - 0.5), abs=1e-12)
    assert down["xmain_ra"] == pytest.approx(0.011, abs=1e-12)
    assert len(up) == 20


def test_cascode_without_main_fails():
    with pytest.raises(netlist.NetlistError, match="0 main devices"):
        netlist.find_stacks(core(CASES / "core_no_main.spice", "core_no_main"))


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
