import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kurib import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import xschem_tb  # noqa: E402

SPICE = ROOT / "cells" / "kurib.spice"
SYMBOL = ROOT / "xschem" / "kurib.sym"
STUB = ROOT / "cells" / "kurib.v"
LEF = ROOT / "layout" / "kurib.lef"

DIRECTIONS = {"in": "input", "out": "output", "inout": "inout",
              "INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


def subcircuit_ports():
    return netlist.read_file(SPICE, keep_case=True)["kurib"].ports


def symbol_pins(path=SYMBOL):
    """Pin names, directions and places in the order the symbol file lists them."""
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.MULTILINE):
        attributes = dict(word.split("=", 1) for word in match.group(5).split())
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        pins.append((attributes["name"], attributes["dir"], x, y))
    return pins


def xschem(schematic, folder):
    """The netlist, whatever the exit status: labels alone leave EN undriven, which xschem calls an error."""
    home = folder / "home"
    home.mkdir(exist_ok=True)
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x", "-r",
                    "-o", str(folder), str(schematic)],
                   capture_output=True, text=True, env=dict(os.environ, HOME=str(home)))
    return (folder / f"{schematic.stem}.spice").read_text()


def netlisted_order(symbol, folder):
    """The symbol's pins in the order its format netlists them: each pin gets a label of its own name."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=xdut}}"]
    for index, (name, _, x, y) in enumerate(symbol_pins(symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={name}}}")
    schematic = folder / "order.sch"
    schematic.write_text("\n".join(lines) + "\n")
    text = xschem(schematic, folder)
    assert "IS MISSING" not in text
    instance = [line for line in text.splitlines() if line.startswith("xdut ")]
    assert len(instance) == 1, text
    return instance[0].split()[1:-1]


def yosys_ports(folder, reader):
    """Ports of the stub from Yosys's JSON, in the module's port order."""
    target = folder / f"kurib_{reader.split()[0]}.json"
    done = subprocess.run(["yosys", "-q", "-p", f"{reader} {STUB}; hierarchy -top kurib; write_json {target}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    ports = json.loads(target.read_text())["modules"]["kurib"]["ports"]
    return [(name, port["direction"]) for name, port in ports.items()]


def lef_pins():
    """PIN names and directions of the macro's abstract; it exists once the macro's GDS does."""
    pins, name = [], None
    for line in LEF.read_text().splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            name = words[1]
        elif words[:1] == ["DIRECTION"] and name:
            pins.append((name, words[1]))
            name = None
    return pins


def test_symbol_netlists_in_subcircuit_order(tmp_path):
    assert netlisted_order(SYMBOL, tmp_path) == subcircuit_ports()


def test_swapped_symbol_pins_are_caught(tmp_path):
    lines = SYMBOL.read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[2]], lines[pins[3]] = lines[pins[3]], lines[pins[2]]
    swapped = tmp_path / "kurib.sym"
    swapped.write_text("\n".join(lines) + "\n")
    assert netlisted_order(swapped, tmp_path) != subcircuit_ports()


def test_stub_ports_match_the_subcircuit(tmp_path):
    # read_slang numbers ports in its own order, so the declared order is taken from Yosys's own reader
    slang = yosys_ports(tmp_path, "read_slang")
    ordered = yosys_ports(tmp_path, "read_verilog -sv")
    assert [name for name, _ in ordered] == subcircuit_ports()
    assert sorted(slang) == sorted(ordered)


def test_directions_agree_between_symbol_and_stub(tmp_path):
    symbol = {name: DIRECTIONS[direction] for name, direction, *_ in symbol_pins()}
    stub = dict(yosys_ports(tmp_path, "read_slang"))
    assert symbol == stub
    assert stub["EN"] == "input" and stub["VDD"] == "inout" and stub["OUT7"] == "output"


def test_lef_pins_match_the_subcircuit():
    pins = lef_pins()
    assert sorted(name for name, _ in pins) == sorted(subcircuit_ports())
    symbol = {name: DIRECTIONS[direction] for name, direction, *_ in symbol_pins()}
    assert {name: DIRECTIONS[direction] for name, direction in pins} == symbol


def test_testbench_netlist_names_every_output(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "xschem_tb.py"), "--netlist-only", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "kurib_tb.spice").read_text()
    instance = xschem_tb.check_netlist(text).split()
    assert instance[1:-1] == ["VDD", "GND", "VDD", "IREF"] + [f"OUT{lane}" for lane in range(8)] + ["GND"]
    for lane in range(8):
        assert re.search(rf"^vlane{lane} OUT{lane} GND 0.6$", text, re.MULTILINE)


def test_testbench_lanes_at_tt(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "xschem_tb.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(re.findall(r"^lane\d_ua = ", done.stdout, re.MULTILINE)) == 8


@pytest.mark.parametrize("name", ["views_netlist_missing.spice", "views_netlist_no_instance.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(xschem_tb.BenchError):
        xschem_tb.check_netlist((CASES / name).read_text())


def test_lane_currents_known_answer():
    currents = xschem_tb.lane_currents((CASES / "views_op.log").read_text())
    assert currents == [99.8349, 100.2, 99.7749, 99.7628, 101.3, 99.7747, 98.9, 99.8345]
    assert xschem_tb.outside(currents) == [4, 6]
    assert xschem_tb.outside(currents[::-1]) == [1, 3]
    assert xschem_tb.outside([99.0, 101.0] * 4) == []


@pytest.mark.parametrize("name", ["views_op_missing_lane.log", "views_op_garbled.log", "views_op_transient.log"])
def test_bad_log_fails(name):
    with pytest.raises(xschem_tb.BenchError):
        xschem_tb.lane_currents((CASES / name).read_text())
