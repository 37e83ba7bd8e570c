from pathlib import Path

import pytest

from kurib import gradient, netlist, profile

CASES = Path(__file__).parent / "cases"


# bowed profile with its linear part
@pytest.mark.parametrize("x_um, bow_mv, gradient_mv, expected_mv", [
    (0.0, 5.0, 0.0, 0.0),
    (900.0, 5.0, 0.0, 0.0),
    (450.0, 5.0, 0.0, 5.0),
    (100.0, 5.0, 0.0, 5.0 * (1 - (350 / 450) ** 2)),
    (800.0, 5.0, 0.0, 5.0 * (1 - (350 / 450) ** 2)),
    (0.0, 0.0, 22.0, -11.0),
    (900.0, 0.0, 22.0, 11.0),
    (900.0, 0.0, -22.0, -11.0),
    (450.0, 5.0, 22.0, 5.0),
    (100.0, 5.0, -22.0, 5.0 * (1 - (350 / 450) ** 2) - 22.0 * (100 / 900 - 0.5)),
])
def test_bow_known_answers(x_um, bow_mv, gradient_mv, expected_mv):
    assert 1000 * profile.bow_v(x_um, bow_mv, gradient_mv) == pytest.approx(expected_mv, abs=1e-9)


@pytest.mark.parametrize("x_um", [-1.0, 901.0])
def test_bow_outside_the_row_fails(x_um):
    with pytest.raises(profile.ProfileError):
        profile.bow_v(x_um, 5.0, 0.0)


# stacks as the finder gives them
def stack(drain, x_um, gate, name):
    main = netlist.Device(gate, frozenset(), [f"xmain_{name}"])
    cascode = netlist.Device("vcas", frozenset(), [f"xcas_{name}"])
    return netlist.Stack(main, cascode, drain, x_um, 0.0)


def row():
    stacks = [stack("da", 0.0, "ga", "ra"), stack("db", 900.0, "gb", "rb"), stack("dm", 450.0, "gm", "rm")]
    return stacks + [stack(f"out{k}", 100.0 * (k + 1), f"tap{k}", str(k)) for k in range(8)]


def test_bow_shifts_every_finger_by_its_drain():
    shifts = profile.bow_shifts(row(), 5.0, 22.0)
    assert len(shifts) == 22
    assert shifts["xmain_rm"] == shifts["xcas_rm"] == pytest.approx(0.005)
    assert shifts["xmain_ra"] == pytest.approx(-0.011) and shifts["xcas_rb"] == pytest.approx(0.011)
    assert shifts["xmain_0"] == pytest.approx(profile.bow_v(100.0, 5.0, 22.0))
    assert shifts["xcas_7"] == pytest.approx(profile.bow_v(800.0, 5.0, 22.0))


def test_reference_m_is_placed_by_its_drain_not_by_its_gate():
    # an extracted core whose reference M has its gate on lane 3's tap: the finder places it by DM
    core = netlist.read_file(CASES / "core_extracted_eleven_gate_on_tap3.spice")["kurib_core"]
    stacks = netlist.find_stacks(core, 11)
    shifts = profile.bow_shifts(stacks, 5.0, 22.0)
    middle = next(s for s in stacks if s.drain == "dm")
    lane3 = next(s for s in stacks if s.drain == "out3")
    assert all(shifts[f] == pytest.approx(0.005) for f in middle.main.fingers + middle.cascode.fingers)
    assert shifts[lane3.main.fingers[0]] == pytest.approx(profile.bow_v(400.0, 5.0, 22.0))


def test_cascode_shifts_leave_the_main_devices():
    shifts = profile.cascode_shifts(row(), 22.0)
    assert len(shifts) == 11 and not any(name.startswith("xmain") for name in shifts)
    assert shifts["xcas_ra"] == pytest.approx(-0.011) and shifts["xcas_rb"] == pytest.approx(0.011)
    assert shifts["xcas_rm"] == pytest.approx(0.0)
    assert profile.cascode_shifts(row(), -22.0)["xcas_0"] == pytest.approx(0.022 * (0.5 - 1 / 9))


@pytest.mark.parametrize("x_um", [-100.0, 1000.0])
def test_stack_outside_the_row_fails(x_um):
    stacks = row() + [stack("out8", x_um, "tap9", "stray")]
    with pytest.raises(profile.ProfileError, match="outside the row"):
        profile.bow_shifts(stacks, 5.0, 0.0)


def test_finger_in_two_stacks_fails():
    stacks = row()
    stacks[3].cascode.fingers = ["xcas_ra"]
    with pytest.raises(netlist.NetlistError, match="two stacks"):
        profile.bow_shifts(stacks, 5.0, 0.0)


def test_no_stacks_or_no_fingers_fails():
    with pytest.raises(netlist.NetlistError, match="no stacks"):
        profile.bow_shifts([], 5.0, 0.0)
    stacks = row()
    stacks[0].main.fingers = []
    with pytest.raises(netlist.NetlistError, match="no main"):
        profile.bow_shifts(stacks, 5.0, 0.0)


def test_shift_lines_name_each_finger():
    lines = gradient.shift_lines({"xmain_rm": 0.005}, "xdut.xcore")
    assert lines == ["alter @n.xdut.xcore.xmain_rm.nsg13_lv_nmos[delvto] = 0.005"]


# corner parameters
def test_corner_parameter_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BOW_MV", "5.0")
    assert profile.corner_mv("bow_mv") == 5.0


@pytest.mark.parametrize("value", [None, "", "5 mV", "five"])
def test_corner_parameter_missing_or_garbled_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_BOW_MV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_BOW_MV", value)
    with pytest.raises(profile.ProfileError, match="SIGNOFF_BOW_MV"):
        profile.corner_mv("bow_mv")


# the cascode bench's figure: how far a lane's deviation from the mean moves
def test_deviation_change_known_answer():
    base = [100.0] * 8
    assert profile.deviation_change_pct(base, [101.0, 99.0] + [100.0] * 6) == (pytest.approx(1.0), 0)
    # a lane that swaps sides moves twice as far as its deviation
    assert profile.deviation_change_pct([101.0, 99.0] + [100.0] * 6, [99.0, 101.0] + [100.0] * 6) == (pytest.approx(2.0), 0)


def test_deviation_change_ignores_a_common_move():
    base = [99.0, 100.0, 101.0, 100.0, 100.0, 100.0, 100.0, 100.0]
    moved, _ = profile.deviation_change_pct(base, [1.05 * value for value in base])
    assert moved == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shifted, lane", [([100.5, 99.0, 100.5] + [100.0] * 5, 1),
                                           ([99.0, 100.5, 100.5] + [100.0] * 5, 0)])
def test_deviation_change_worst_lane_in_both_orders(shifted, lane):
    moved, found = profile.deviation_change_pct([100.0] * 8, shifted)
    assert found == lane
    assert moved == pytest.approx(100.0 * (1 - 99.0 / 100.0))


@pytest.mark.parametrize("base, shifted", [
    ([100.0] * 8, [100.0] * 7),
    ([100.0] * 8, [100.0] * 7 + [float("nan")]),
    ([100.0] * 7 + [0.0], [100.0] * 8),
    ([100.0], [100.0]),
    ([100.0] * 8, "garbled"),
])
def test_deviation_change_of_garbled_runs_fails(base, shifted):
    with pytest.raises((profile.ProfileError, ValueError)):
        profile.deviation_change_pct(base, shifted)


def test_cascode_bench_reads_the_lanes_before_and_after_its_alters():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "cascode_gradient.py"
    spec = importlib.util.spec_from_file_location("cascode_gradient_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    lines = module.bench_body(["alter @n.xdut.xcore.x1.nsg13_lv_nmos[delvto] = 0.011"]).splitlines()
    ops = [k for k, line in enumerate(lines) if line == "op"]
    alter = lines.index("alter @n.xdut.xcore.x1.nsg13_lv_nmos[delvto] = 0.011")
    base = [k for k, line in enumerate(lines) if line.startswith("echo \"base_lane")]
    shifted = [k for k, line in enumerate(lines) if line.startswith("echo \"lane")]
    assert len(ops) == 2 and len(base) == 8 and len(shifted) == 8
    assert ops[0] < min(base) < max(base) < alter < ops[1] < min(shifted)
