import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LANES = 8
GATE_CURRENT = 2e-9
STRING_OHM = 900e3
SINK_GM_ID = 7.0
REFERENCE_GATE = 0.46


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "kurib.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "kurib.va"), "-o", str(target)], capture_output=True,
                          text=True)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def run_lanes(osdi, folder, cases):
    """Lane currents (uA) of one model instance a case; each case is (MID high, instance parameters)."""
    lines = ["Kurib model known answers",
             f".model kf kurib gate_current={GATE_CURRENT} string_ohm={STRING_OHM} sink_gm_id={SINK_GM_ID}"
             f" sink_curvature=0 ref_gate={REFERENCE_GATE} sink_gate={REFERENCE_GATE}",
             "vsupply vdd 0 1.2", "ven en 0 1.2", "vhigh high 0 1.2"]
    control = []
    for index, (high, settings) in enumerate(cases):
        outputs = " ".join(f"o{index}_{k}" for k in range(LANES))
        lines += [f"iref{index} iref{index} 0 100u",
                  f"n{index} vdd 0 en iref{index} {outputs} {'high' if high else '0'} kf {settings}"]
        for k in range(LANES):
            lines.append(f"vl{index}_{k} o{index}_{k} 0 0.6")
            control.append(f"let x = -1e6 * i(vl{index}_{k})\necho \"lane {index} {k} $&x\"")
    text = "\n".join(lines + [".control", f"pre_osdi {osdi}", "op", *control, ".endc", ".end", ""])
    deck = Path(folder) / "known.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {(int(i), int(k)): float(v) for i, k, v in re.findall(r"^lane (\d+) (\d+) (\S+)", done.stdout, re.M)}
    assert len(found) == LANES * len(cases), done.stdout + done.stderr
    return np.array([[found[(i, k)] for k in range(LANES)] for i in range(len(cases))])


def string_taps(held):
    """Tap voltages of an 18-unit string, a lane sink on every second node, the given nodes held.

    A plain nodal solution, apart from the model's Green's functions: held maps node index to voltage.
    """
    nodes = 19
    unit = STRING_OHM / 18
    conductance = np.zeros((nodes, nodes))
    for n in range(18):
        for a, b in ((n, n + 1), (n + 1, n)):
            conductance[a, a] += 1 / unit
            conductance[a, b] -= 1 / unit
    injected = np.zeros(nodes)
    taps = [2 * (k + 1) for k in range(LANES)]
    injected[taps] = -GATE_CURRENT
    free = [n for n in range(nodes) if n not in held]
    fixed = list(held)
    voltage = np.zeros(nodes)
    voltage[fixed] = [held[n] for n in fixed]
    rhs = injected[free] - conductance[np.ix_(free, fixed)] @ voltage[fixed]
    voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], rhs)
    return voltage[taps]


def expected_lanes(taps, profile):
    return 100.0 * np.exp(SINK_GM_ID * (taps - profile - REFERENCE_GATE)) * np.tanh(0.6 / 0.05)


FRACTIONS = np.arange(1, LANES + 1) / 9


def bow_profile(bow):
    return bow * 4 * FRACTIONS * (1 - FRACTIONS)


@pytest.fixture(scope="module")
def lanes(osdi, tmp_path_factory):
    cases = [(False, ""), (True, ""), (False, "bow=0.005"), (True, "bow=0.005"), (True, "shift_m=0.002"),
             (False, "shift_m=0.002")]
    return run_lanes(osdi, tmp_path_factory.mktemp("run"), cases)


def test_two_point_string_sag(lanes):
    taps = string_taps({0: REFERENCE_GATE, 18: REFERENCE_GATE})
    assert lanes[0] == pytest.approx(expected_lanes(taps, 0.0), rel=2e-5)


def test_three_point_string_sag_with_vm_held(lanes):
    taps = string_taps({0: REFERENCE_GATE, 9: REFERENCE_GATE, 18: REFERENCE_GATE})
    assert lanes[1] == pytest.approx(expected_lanes(taps, 0.0), rel=2e-5)
    # with VM held the middle lanes sag less than in the two-point string
    assert lanes[1][3] > lanes[0][3] and lanes[1][4] > lanes[0][4]


def test_bow_left_in_two_points_and_cut_to_a_quarter_in_three(lanes):
    two = string_taps({0: REFERENCE_GATE, 18: REFERENCE_GATE})
    three = string_taps({0: REFERENCE_GATE, 9: REFERENCE_GATE + 0.005, 18: REFERENCE_GATE})
    assert lanes[2] == pytest.approx(expected_lanes(two, bow_profile(0.005)), rel=2e-5)
    assert lanes[3] == pytest.approx(expected_lanes(three, bow_profile(0.005)), rel=2e-5)

    def spread(row):
        return np.log(row / np.exp(np.log(row).mean())) / SINK_GM_ID

    worst_two = np.abs(spread(lanes[2] / lanes[0])).max()
    worst_three = np.abs(spread(lanes[3] / lanes[1])).max()
    # worst gate deviation from the lane mean: 28/81 of the bow with two points, 7/81 with three
    assert worst_two == pytest.approx(0.005 * 28 / 81, rel=1e-3)
    assert worst_three == pytest.approx(0.005 * 7 / 81, rel=1e-3)


def test_reference_m_moves_only_the_three_point_lanes(lanes):
    assert lanes[5] == pytest.approx(lanes[0], rel=1e-9)
    three = string_taps({0: REFERENCE_GATE, 9: REFERENCE_GATE + 0.002, 18: REFERENCE_GATE})
    assert lanes[4] == pytest.approx(expected_lanes(three, 0.0), rel=2e-5)
    assert lanes[4][3] > lanes[4][0]
