from pathlib import Path

import pytest

from kurib import netlist, probe

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load_stability_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ports_of(path):
    return {name: c.ports for name, c in netlist.read_file(path).items()}


def test_probes_break_each_buffer_loop_at_its_input():
    text, probes = probe.insert_probes((CASES / "top_with_shifts.spice").read_text())
    assert [(name, inn) for name, inn, *_ in probes] == [("xbuffer_a", "va"), ("xbuffer_b", "vb")]
    top = netlist.read_subcircuits(text)["kurib"]
    wires = {i.name: i.nodes for i in top.instances if i.model in probe.WIRES}
    assert wires["xwire_va"] == ["va_out", "probe_0"]
    assert wires["xwire_vb"] == ["vb_out", "probe_1"]
    assert "vinject_0 va probe_0 dc 0 ac 0" in text
    assert "iinject_1 0 probe_1 dc 0 ac 0" in text
    assert text.index("vinject_0") < text.lower().index(".ends kurib\n")


def test_probes_break_each_reference_loop_at_the_core_gate():
    path = CASES / "top_with_shifts.spice"
    text, probes = probe.insert_probes(path.read_text(), ports_of(path))
    assert [(name, load) for name, load, *_ in probes][2:] == [("xshift_a", "ga"), ("xshift_b", "gb")]
    top = netlist.read_subcircuits(text)["kurib"]
    wires = {i.name: i.nodes for i in top.instances if i.model in probe.WIRES}
    assert wires["xwire_sga"] == ["ga_shift", "probe_2"]
    assert wires["rwire_sgb"] == ["probe_3", "gb_shift"]
    # the buffer's sense wire stays on the core side of the break
    assert wires["xwire_ga"] == ["ga", "inp_a"]
    assert "vinject_3 gb probe_3 dc 0 ac 0" in text


def test_loop_with_no_wire_to_break_fails():
    with pytest.raises(netlist.NetlistError, match="0 resistors"):
        probe.insert_probes((CASES / "top_direct_feedback.spice").read_text())


def test_shift_with_no_wire_to_the_core_fails():
    path = CASES / "top_shift_direct.spice"
    with pytest.raises(netlist.NetlistError, match="0 resistors join xshift_a"):
        probe.insert_probes(path.read_text(), ports_of(path))


def test_cell_netlist_without_the_shift_fails():
    path = CASES / "top_with_shifts.spice"
    ports = ports_of(path)
    del ports["kurib_shift"]
    with pytest.raises(netlist.NetlistError, match="no kurib_shift"):
        probe.insert_probes(path.read_text(), ports)


@pytest.mark.parametrize("middle_on, loops", [(False, 4), (True, 6)])
def test_stability_deck_runs_each_injection_alone(tmp_path, middle_on, loops):
    bench = load_stability_bench()
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "top_with_middle.spice").read_text().split(".subckt kurib VDD")[0])
    bench.TOP = CASES / "top_with_middle.spice"
    text, probes = bench.stability_deck(tmp_path / "header.spice", cells, tmp_path / "probed.spice", middle_on)
    assert len(probes) == loops
    assert ("xbuffer_m" in [p[0] for p in probes]) == middle_on
    (tmp_path / "stability.sp").write_text(text)
    lines = probe.expand(tmp_path / "stability.sp", [ROOT / "benches", tmp_path / "probed.spice"])
    active = probe.active_ac_sources(lines)
    assert len(active) == 2 * loops
    for number, sources in enumerate(active):
        kind = "vinject" if number % 2 == 0 else "iinject"
        assert sources == [f"{kind}_{number // 2}"]


# middle generator
def test_middle_generator_is_the_buffer_on_vm_and_the_shift_on_gm():
    path = CASES / "top_with_middle.spice"
    top = netlist.read_file(path)["kurib"]
    assert probe.middle_generator(top, ports_of(path)) == ["xbuffer_m", "xshift_m"]


def test_middle_generator_of_a_two_point_top_fails():
    path = CASES / "top_with_shifts.spice"
    with pytest.raises(netlist.NetlistError, match="no VM or GM"):
        probe.middle_generator(netlist.read_file(path)["kurib"], ports_of(path))


@pytest.mark.parametrize("old, new", [
    ("xwire_inn_m inn_m vm ", "xwire_inn_m inn_m vm_out "),
    ("xwire_sgm gm_shift gm ", "xwire_sgm gm_shift ga "),
])
def test_middle_generator_with_a_loop_off_its_pin_fails(tmp_path, old, new):
    text = (CASES / "top_with_middle.spice").read_text()
    assert old in text
    path = tmp_path / "top.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError):
        probe.middle_generator(netlist.read_file(path)["kurib"], ports_of(path))


def test_probes_leave_out_the_named_loops_only():
    path = CASES / "top_with_middle.spice"
    ports = ports_of(path)
    text, probes = probe.insert_probes(path.read_text(), ports, leave_out=["xbuffer_m", "xshift_m"])
    assert [p[0] for p in probes] == ["xbuffer_a", "xbuffer_b", "xshift_a", "xshift_b"]
    top = netlist.read_subcircuits(text)["kurib"]
    wires = {i.name: i.nodes for i in top.instances if i.model in probe.WIRES}
    assert wires["xwire_inn_m"] == ["inn_m", "vm"]
    assert wires["xwire_sgm"] == ["gm_shift", "gm"]
    assert "vinject_4" not in text

    text, probes = probe.insert_probes(path.read_text(), ports)
    assert [(p[0], p[1]) for p in probes] == [("xbuffer_a", "va"), ("xbuffer_b", "vb"), ("xbuffer_m", "inn_m"),
                                              ("xshift_a", "ga"), ("xshift_b", "gb"), ("xshift_m", "gm")]
    wires = {i.name: i.nodes for i in netlist.read_subcircuits(text)["kurib"].instances if i.model in probe.WIRES}
    assert wires["xwire_inn_m"] == ["probe_2", "vm"]
    assert wires["xwire_sgm"] == ["gm_shift", "probe_5"]


def test_leaving_out_an_unknown_loop_fails():
    path = CASES / "top_with_middle.spice"
    with pytest.raises(netlist.NetlistError, match="xbuffer_c"):
        probe.insert_probes(path.read_text(), ports_of(path), leave_out=["xbuffer_m", "xbuffer_c"])


def test_supply_ac_left_on_is_found():
    active = probe.active_ac_sources(probe.expand(CASES / "stability_supply_ac_on.sp", [CASES]))
    assert active == [["vinject_0", "vsupply"], ["iinject_0", "vsupply"]]


def test_deck_with_no_analysis_fails():
    with pytest.raises(netlist.NetlistError, match="no ac or noise"):
        probe.active_ac_sources(["vsupply a 0 dc 1 ac 1", ".control", "op", ".endc"])


def test_alter_of_an_unknown_source_fails():
    with pytest.raises(netlist.NetlistError, match="no card"):
        probe.active_ac_sources([".control", "alter @vmissing[acmag] = 1", "ac dec 10 1 10", ".endc"])


def test_missing_deck_fails():
    with pytest.raises(netlist.NetlistError, match="no deck"):
        probe.expand(CASES / "no_such_deck.sp", [CASES])


def test_top_text_puts_the_wire_loads_in_place(tmp_path):
    (tmp_path / "wires.spice").write_text("xwire_a a b Rparasitic r=10\n")
    (tmp_path / "top.spice").write_text(".subckt top a b\n.include wires.spice\n.ends top\n")
    assert probe.top_text(tmp_path / "top.spice") == ".subckt top a b\nxwire_a a b Rparasitic r=10\n.ends top\n"
    with pytest.raises(netlist.NetlistError):
        probe.top_text(tmp_path / "missing.spice")
