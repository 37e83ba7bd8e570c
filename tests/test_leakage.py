import importlib.util
from pathlib import Path

import pytest

from kurib import leakage, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TOP = CASES / "top_with_middle.spice"


def ports_of(path):
    return {name: c.ports for name, c in netlist.read_file(path).items()}


def sensed(text, pin="vm"):
    return leakage.sense_pin(text, ports_of(TOP), pin)


# a sense source in every wire that reaches the pin
def test_every_wire_at_vm_gets_its_own_sense_source():
    text, sources = sensed(TOP.read_text())
    assert sources == [("vsense_0", "xwire_inn_m"), ("vsense_1", "xwire_out_m")]
    top = netlist.read_subcircuits(text)["kurib"]
    nodes = {i.name: i.nodes for i in top.instances}
    assert nodes["xwire_inn_m"] == ["inn_m", "sense_0"]
    assert nodes["xwire_out_m"] == ["vm_switch", "sense_1"]
    # the wire's own capacitance and the core stay on VM
    assert nodes["xwire_out_m_c"] == ["vm", "vss"]
    assert nodes["xcore"][-1] == "vm"
    assert "vsense_0 sense_0 vm 0" in text and "vsense_1 sense_1 vm 0" in text
    assert text.index("vsense_1") < text.lower().index(".ends kurib\n")


def test_other_pin_is_sensed_in_its_own_wires():
    _, sources = sensed(TOP.read_text(), "gm")
    assert sources == [("vsense_0", "xwire_sgm"), ("vsense_1", "xwire_gm")]


def test_device_on_vm_without_a_wire_fails():
    text = TOP.read_text().replace(".ends kurib", "xclamp vm VSS VSS VSS sg13_lv_nmos w=1u l=1u\n.ends kurib")
    with pytest.raises(netlist.NetlistError, match="xclamp sit on vm without a wire"):
        sensed(text)


def test_pin_with_no_wire_fails():
    text = TOP.read_text().replace("xwire_inn_m inn_m vm ", "xwire_inn_m inn_m vm_switch ")
    text = text.replace("xwire_out_m vm_switch vm ", "xwire_out_m vm_switch inn_m ")
    with pytest.raises(netlist.NetlistError, match="no wire reaches the core's VM"):
        sensed(text)


def test_unknown_pin_or_missing_core_fails():
    with pytest.raises(netlist.NetlistError, match="no pin VX"):
        sensed(TOP.read_text(), "vx")
    ports = ports_of(TOP)
    del ports["kurib_core"]
    with pytest.raises(netlist.NetlistError, match="holds no kurib_core"):
        leakage.sense_pin(TOP.read_text(), ports, "vm")
    with pytest.raises(netlist.NetlistError, match="no .subckt kurib"):
        leakage.sense_pin(TOP.read_text().replace(".subckt kurib VDD", ".subckt other VDD"), ports_of(TOP), "vm")


def test_wire_on_two_lines_fails():
    text = TOP.read_text().replace(".ends kurib", "* xwire_out_m was redrawn\n.ends kurib")
    assert sensed(text)[1][1] == ("vsense_1", "xwire_out_m")
    text = TOP.read_text().replace("xwire_out_m vm_switch vm Rparasitic r=1.8",
                                   "xwire_out_m vm_switch vm Rparasitic r=1.8\nxwire_out_m vm_switch vm Rparasitic r=1.8")
    with pytest.raises(netlist.NetlistError):
        sensed(text)


# all sources added by magnitude
def test_total_adds_magnitudes():
    assert leakage.total_na({"xwire_inn_m": -0.53e-9, "xwire_out_m": 0.64e-9}) == pytest.approx(1.17)
    assert leakage.total_na({"xwire_out_m": 0.64e-9, "xwire_inn_m": -0.53e-9}) == pytest.approx(1.17)
    assert leakage.total_na({"xwire_inn_m": 2e-12}) == pytest.approx(0.002)


@pytest.mark.parametrize("currents", [{}, {"a": float("nan")}, {"a": 1e-9, "b": float("inf")}, {"a": "1e-9"},
                                      {"a": None}])
def test_total_of_nothing_or_garbled_fails(currents):
    with pytest.raises(ValueError):
        leakage.total_na(currents)


# the bench refuses a run with MID high
def test_bench_refuses_the_three_point_mode(tmp_path, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("leakage_bench", ROOT / "benches" / "leakage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f".include {ROOT / 'benches' / 'mode_three.spice'}\n")
    cells.write_text("* no cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stop:
        module.deck.entry(module.main, "leakage.py")
    assert stop.value.code == 1
    assert "measured with MID low" in capsys.readouterr().err
