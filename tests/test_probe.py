from pathlib import Path

import pytest

from kurib import netlist, probe

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_probes_break_each_buffer_loop_at_its_input():
    text, probes = probe.insert_probes((ROOT / "cells" / "kurib.spice").read_text())
    assert [(name, inn) for name, inn, *_ in probes] == [("xbuffer_a", "va"), ("xbuffer_b", "vb")]
    top = netlist.read_subcircuits(text)["kurib"]
    wires = {i.name: i.nodes for i in top.instances if i.model in probe.WIRES}
    assert wires["xwire_va"] == ["va_out", "probe_0"]
    assert wires["xwire_vb"] == ["vb_out", "probe_1"]
    assert "vinject_0 va probe_0 dc 0 ac 0" in text
    assert "iinject_1 0 probe_1 dc 0 ac 0" in text
    assert text.index("vinject_0") < text.lower().index(".ends kurib")


def test_loop_with_no_wire_to_break_fails():
    with pytest.raises(netlist.NetlistError, match="0 resistors"):
        probe.insert_probes((CASES / "top_direct_feedback.spice").read_text())
