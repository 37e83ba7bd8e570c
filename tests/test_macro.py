"""Macro stack finder and bench deck lines, on the cases of tests/cases/write_macro.py."""
import importlib.util
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import gradient, macro, netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "kurib.spice"


def load_writer():
    spec = importlib.util.spec_from_file_location("write_macro", CASES / "write_macro.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


writer = load_writer()
VARIANTS = writer.VARIANTS
ROW_DRAINS = ["da", "out0", "out1", "out2", "out3", "dm", "out4", "out5", "out6", "out7", "db"]
ROW_X = [0.0, 100.0, 200.0, 300.0, 400.0, 450.0, 500.0, 600.0, 700.0, 800.0, 900.0]
# the writer's stack numbers in row order: reference M is written last
WRITTEN = [0, 1, 2, 3, 4, writer.MIDDLE, 5, 6, 7, 8, 9]


# helpers

def flat(variant):
    return macro.macro_circuit(CASES / f"{variant}.spice")


def test_cases_are_what_their_writer_writes():
    for variant in VARIANTS:
        assert (CASES / f"{variant}.spice").read_text() == writer.text(variant), variant


# the good case

def test_eleven_stacks_at_their_drains():
    stacks = macro.find_stacks(flat("macro_flat"))
    assert [s.drain for s in stacks] == ROW_DRAINS
    assert [s.x_um for s in stacks] == ROW_X
    assert [s.main.gate for s in stacks] == ["ga"] + [f"xcore_tap{k}" for k in range(4)] + ["gm"] + [
        f"xcore_tap{k}" for k in range(4, 8)] + ["gb"]
    assert all(s.cascode.gate == "vcas" for s in stacks)
    assert all(s.main.width == pytest.approx(16e-6) and s.cascode.width == pytest.approx(60e-6) for s in stacks)


def test_finger_sets_are_exact():
    stacks = macro.find_stacks(flat("macro_flat"))
    _, owners = writer.numbered("macro_flat")
    for k, stack in zip(WRITTEN, stacks):
        assert sorted(stack.cascode.fingers) == sorted(owners[(k, "cascode")])
        assert sorted(stack.main.fingers) == sorted(owners[(k, "main")])
    # 37 k + 11 mod 131: reference A's first cascode finger is X11, lane 0's first main finger X45,
    # reference M's first cascode finger (k = 50) X27
    assert "x11" in stacks[0].cascode.fingers
    assert "x45" in stacks[1].main.fingers
    assert "x27" in stacks[5].cascode.fingers


def test_bias_devices_on_the_cascode_gate_are_left_alone():
    circuit = flat("macro_flat")
    stacks = macro.find_stacks(circuit)
    taken = {f for s in stacks for f in s.main.fingers + s.cascode.fingers}
    drains = set(ROW_DRAINS)
    on_vcas = [i for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "vcas"]
    bias = {i.name for i in on_vcas if not {i.nodes[0], i.nodes[2]} & drains}
    assert len(on_vcas) == 36
    assert len(bias) == 3 and not bias & taken
    assert len(taken) == 55
    assert set(netlist.gradient_shifts(stacks, 22.0)) == taken


def test_reference_clamps_are_left_alone():
    stacks = macro.find_stacks(flat("macro_flat"))
    circuit = flat("macro_flat")
    clamps = {i.name for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "enb"
              and {"da", "db"} & set(i.nodes[::2])}
    assert len(clamps) == 2
    assert not clamps & set(stacks[0].cascode.fingers + stacks[-1].cascode.fingers)


def test_middle_clamps_and_shift_are_left_alone():
    circuit = flat("macro_flat")
    stacks = macro.find_stacks(circuit)
    middle = stacks[5]
    assert (middle.drain, middle.x_um, middle.main.gate) == ("dm", 450.0, "gm")
    # the IRM and IDM clamps and the middle shift's rppd share DM with reference M's cascode
    on_dm = {i.name for i in circuit.instances if "dm" in i.nodes} - set(middle.cascode.fingers)
    clamps = {i.name for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "midenb"
              and "dm" in i.nodes[::2]}
    assert len(clamps) == 2 and len(on_dm) == 4
    assert clamps <= on_dm
    assert len(middle.cascode.fingers) == 3 and len(middle.main.fingers) == 2


# the drawn macro, from signoff extract

def test_drawn_macro_has_eleven_stacks_of_twelve_fingers():
    assert EXTRACTED.is_file(), f"no extracted macro at {EXTRACTED}: run signoff extract signoff/kurib_macro.toml"
    circuit = macro.macro_circuit(EXTRACTED)
    stacks = macro.find_stacks(circuit)
    assert [s.drain for s in stacks] == ROW_DRAINS
    assert stacks[5].main.gate == "gm"
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert len(netlist.gradient_shifts(stacks, 22.0)) == 132
    # the bias's own NMOS devices on VCAS (diode, triode and decoupling) stay out of the stacks
    on_vcas = {i.name for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "vcas"}
    taken = {f for s in stacks for f in s.cascode.fingers}
    assert len(on_vcas - taken) == 3


# gradient shifts

def test_shift_sign_and_size_at_two_positions():
    stacks = macro.find_stacks(flat("macro_flat"))
    up = netlist.gradient_shifts(stacks, 22.0)
    down = netlist.gradient_shifts(stacks, -22.0)
    lane0 = stacks[1].main.fingers[0]
    reference_b = stacks[10].cascode.fingers[0]
    lane4 = stacks[6].main.fingers[0]
    assert up[lane0] == pytest.approx(-8.556e-3, abs=1e-6)
    assert down[lane0] == pytest.approx(8.556e-3, abs=1e-6)
    assert up[lane4] == pytest.approx(1.222e-3, abs=1e-6)
    assert up[reference_b] == pytest.approx(0.011, abs=1e-12)
    assert down[reference_b] == pytest.approx(-0.011, abs=1e-12)
    assert all(up[f] == 0.0 for f in stacks[5].main.fingers + stacks[5].cascode.fingers)
    assert len(up) == 55


def test_alter_line_names_the_finger_in_the_flat_macro():
    stacks = macro.find_stacks(flat("macro_flat"))
    lines = macro.alter_lines(stacks, 22.0)
    assert len(lines) == 55
    assert "alter @n.xdut.x45.nsg13_lv_nmos[delvto] = -0.00855555556" in lines
    assert "alter @n.xdut.x27.nsg13_lv_nmos[delvto] = 0" in lines
    assert "alter @n.xdut.x11.nsg13_lv_nmos[delvto] = -0.011" in lines


def test_lane_deck_alters_before_the_operating_point():
    stacks = macro.find_stacks(flat("macro_flat"))
    body, count = macro.lane_deck(stacks, -22.0, ["echo \"extra\""])
    lines = body.splitlines()
    assert count == 55
    assert lines.index("op") > max(k for k, line in enumerate(lines) if line.startswith("alter"))
    assert "alter @n.xdut.x11.nsg13_lv_nmos[delvto] = 0.011" in lines
    assert lines[-2:] == ["echo \"extra\"", ".endc"]
    assert "echo \"lane7_ua = $&value\"" in lines


def test_bench_needs_its_gradient(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GRADIENT_MV", raising=False)
    with pytest.raises(netlist.NetlistError, match="SIGNOFF_GRADIENT_MV"):
        gradient.gradient_mv()


# broken macros

@pytest.mark.parametrize("variant, message", [
    ("macro_missing_lane", r"OUT5 has no NMOS cascode on it"),
    ("macro_narrow_main", r"main devices differ in total width: 16 um in most stacks, 14 um at x = 400 um"),
    ("macro_narrow_cascode", r"cascode devices differ in total width: 60 um in most stacks, 40 um at x = 0 um"),
    ("macro_lane_second_gate", r"OUT2 holds NMOS devices on 2 gates \(enb, vcas\), not one"),
    ("macro_split_cascode_gate", r"cascode gates differ between stacks: .*OUT5 on vcas, OUT6 on xcore_vcas_7"),
    ("macro_reference_off_gate", r"DB holds no NMOS device on the lanes' cascode gate vcas, only on enb, xcore_vcas_9"),
    ("macro_middle_stray", r"middle node xcore_n7 of the stack on OUT1 also reaches x\d+$"),
    ("macro_two_mains", r"the cascode on OUT4 \(x\d+, x\d+, x\d+\) on gate vcas sits on 2 main devices, not one"),
    ("macro_drain_renamed", r"kurib has no net DA"),
    ("macro_middle_missing", r"DM holds no NMOS device on the lanes' cascode gate vcas, only on midenb"),
])
def test_broken_macro_fails(variant, message):
    with pytest.raises(netlist.NetlistError, match=message):
        macro.find_stacks(flat(variant))


def test_garbled_continuation_fails():
    with pytest.raises(netlist.NetlistError, match="continuation line with nothing before it"):
        flat("macro_garbled_continuation")


def test_unknown_unit_fails():
    with pytest.raises(netlist.NetlistError, match=r"w=8q, which is not a number with a known unit"):
        macro.find_stacks(flat("macro_garbled_unit"))


@pytest.mark.parametrize("value, good", [("8u", True), ("8um", True), ("8e-6", True), ("1", True),
                                         ("8q", False), ("8uq", False), ("u8", False), ("", False)])
def test_strict_sizes(value, good):
    assert bool(macro.STRICT_NUMBER.fullmatch(value)) is good


def test_missing_netlist_and_missing_top_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        macro.macro_circuit(tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt kurib_core A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="holds no kurib"):
        macro.macro_circuit(other)

