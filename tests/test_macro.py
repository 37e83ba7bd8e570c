"""Macro stack finder and bench deck lines. Running this file as a script rewrites tests/cases/macro_*.spice."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import gradient, macro, netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "kurib.spice"
PORTS = "VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7"
FINGERS = {"cascode": 3, "main": 2}
CASCODE = "w=20u l=2u ad=3.8p pd=20.38u as=3.8p ps=20.38u"
MAIN = "w=8u l=4u ad=1.52p pd=8.38u as=1.52p ps=8.38u"
VARIANTS = {
    "macro_flat": "",
    "macro_missing_lane": "lane 5's stack is left out",
    "macro_narrow_main": "one finger of lane 3's main is 6 um wide",
    "macro_narrow_cascode": "reference A's cascode lacks its last finger",
    "macro_lane_second_gate": "a clamp on enb drains OUT2",
    "macro_split_cascode_gate": "lane 6's cascode is gated by a net of its own",
    "macro_reference_off_gate": "reference B's cascode is gated by a net of its own",
    "macro_middle_stray": "a buffer device has its gate on lane 1's middle node",
    "macro_two_mains": "a second NMOS device joins lane 4's middle node to VSS",
    "macro_drain_renamed": "the reference A drain net came out under the bias's name",
    "macro_garbled_continuation": "a continuation line comes first",
    "macro_garbled_unit": "a main finger's width has an unknown unit",
}


# case writer

def stack_nets(stack):
    """Drain, main gate and middle net of stack 0 (reference A) to 9 (reference B)."""
    drain = "da" if stack == 0 else "db" if stack == 9 else f"OUT{stack - 1}"
    gate = "ga" if stack == 0 else "gb" if stack == 9 else f"xcore_tap{stack - 1}"
    return drain, gate, f"xcore_n{(7 * stack + 3) % 10}"


def stack_lines(variant):
    """Every stack finger as (stack, role, line without its name)."""
    rows = []
    for stack in range(10):
        if variant == "macro_missing_lane" and stack == 6:
            continue
        drain, gate, middle = stack_nets(stack)
        cascode_gate = "vcas"
        if (variant, stack) in (("macro_split_cascode_gate", 7), ("macro_reference_off_gate", 9)):
            cascode_gate = f"xcore_vcas_{stack}"
        for role, (a, g, b), size in (("cascode", (drain, cascode_gate, middle), CASCODE),
                                      ("main", (middle, gate, "VSS"), MAIN)):
            for finger in range(FINGERS[role]):
                if variant == "macro_narrow_cascode" and stack == 0 and role == "cascode" and finger == 2:
                    continue
                line_size = size
                if variant == "macro_narrow_main" and stack == 4 and role == "main" and finger == 1:
                    line_size = size.replace("w=8u", "w=6u")
                if variant == "macro_garbled_unit" and stack == 2 and role == "main" and finger == 0:
                    line_size = size.replace("w=8u", "w=8q")
                # alternate fingers come out with drain and source swapped
                nets = (b, g, a) if finger % 2 else (a, g, b)
                rows.append((stack, role, f"{' '.join(nets)} VSS sg13_lv_nmos {line_size}"))
    return rows


def other_lines(variant):
    """Bias, buffer, shift and string devices, none of them part of a stack."""
    nmos = "VSS sg13_lv_nmos"
    lines = [
        # bias: NMOS cascode bias gated by vcas, clamps on vcas and on both reference drains
        f"vcas vcas xbias_drain_nc {nmos} w=2u l=2u",
        f"xbias_drain_nc vcas VSS {nmos} w=3.7u l=4u",
        f"VSS vcas VSS {nmos} w=10u l=10u",
        f"vcas enb VSS {nmos} w=1u l=0.5u",
        f"da enb xbias_clamp_ra {nmos} w=0.3u l=0.13u",
        f"xbias_clamp_ra enb VSS {nmos} w=0.3u l=0.13u",
        f"xbias_clamp_db enb db {nmos} w=0.3u l=0.13u",
        f"VSS enb xbias_clamp_db {nmos} w=0.3u l=0.13u",
        "da xbias_vcp xbias_drain_ra VDD sg13_lv_pmos w=12u l=0.5u",
        "xbias_drain_ra xbias_pg VDD VDD sg13_lv_pmos w=10u l=2u",
        "xbias_drain_rb xbias_vcp db VDD sg13_lv_pmos w=12u l=0.5u",
        "vcas xbias_vcp xbias_drain_nf VDD sg13_lv_pmos w=12u l=0.5u",
    ]
    for side, gate, end, bias in (("a", "ga", "va", "iba"), ("b", "gb", "vb", "ibb")):
        lines += [
            # buffer: input pair, tail, output sink and drive
            f"xbuffer_{side}_comp {gate} xbuffer_{side}_tail {nmos} w=6.5u l=6u",
            f"xbuffer_{side}_tail {end} xbuffer_{side}_drain_n {nmos} w=6.5u l=6u",
            f"xbuffer_{side}_tail {bias} VSS {nmos} w=2.75u l=4u",
            f"{end} {bias} VSS {nmos} w=2.75u l=4u",
            f"{end} xbuffer_{side}_stage1 VDD VDD sg13_lv_pmos w=9.28u l=2.25u",
            # shift: sink mirror at the gate, clamp and rppd from drain to gate
            f"{gate} is{side} VSS {nmos} w=4u l=8u",
            f"is{side} is{side} VSS {nmos} w=4u l=8u",
            f"{gate} enb xshift_{side}_clamp_mid {nmos} w=0.3u l=0.13u",
            f"d{side} xshift_{side}_shift_1 VSS rppd w=1u l=20u b=0",
            f"xshift_{side}_shift_1 {gate} VSS rppd w=1u l=20u b=0",
        ]
    nodes = ["va"]
    for lane in range(8):
        nodes += [f"xcore_s{lane}", f"xcore_tap{lane}"]
    nodes += ["xcore_s8", "vb"]
    lines += [f"{nodes[k]} {nodes[k + 1]} VSS rhigh l=33.7u w=1u b=0" for k in range(18)]
    lines += [f"xcore_tap{lane} VSS cap_cmim l=66.8u w=66.8u" for lane in range(8)]

    if variant == "macro_lane_second_gate":
        lines += [f"OUT2 enb xbias_clamp_x {nmos} w=0.3u l=0.13u", f"xbias_clamp_x enb VSS {nmos} w=0.3u l=0.13u"]
    if variant == "macro_middle_stray":
        lines.append(f"xbuffer_a_tail {stack_nets(2)[2]} VSS {nmos} w=1u l=1u")
    if variant == "macro_two_mains":
        lines.append(f"{stack_nets(5)[2]} xcore_tap3 VSS {nmos} w=8u l=4u")
    return lines


def numbered(variant):
    """Every device line with its scrambled name, and the stack fingers as {(stack, role): [names]}."""
    stacks = stack_lines(variant)
    others = other_lines(variant)
    total = len(stacks) + len(others)
    # 37 k + 11 mod total is a permutation only while 37 does not divide the total
    assert math.gcd(37, total) == 1
    names = [f"X{(37 * k + 11) % total}" for k in range(total)]
    owners = {}
    lines = []
    for name, (stack, role, body) in zip(names, stacks):
        owners.setdefault((stack, role), []).append(name.lower())
        lines.append((int(name[1:]), f"{name} {body}"))
    for name, body in zip(names[len(stacks):], others):
        lines.append((int(name[1:]), f"{name} {body}"))
    return [line for _, line in sorted(lines)], owners


def text(variant):
    note = VARIANTS[variant]
    lines, _ = numbered(variant)
    lines += ["C0 xcore_n3 VSS 1.92f", "C1 da VSS 12.1f", "C2 vcas VSS 31.4f"]
    if variant == "macro_drain_renamed":
        lines = [" ".join("xbias_ira" if word == "da" else word for word in line.split()) for line in lines]
    head = [f"* test input: flat macro-style kurib{', ' + note if note else ''}",
            "* generated by tests/test_macro.py"]
    if variant == "macro_garbled_continuation":
        head.append("+ w=8u l=4u")
    body = [f".subckt kurib {PORTS}"] + lines + [".ends kurib"]
    return "\n".join(head + body) + "\n"


def write_cases():
    for variant in VARIANTS:
        (CASES / f"{variant}.spice").write_text(text(variant))


# helpers

def flat(variant):
    return macro.macro_circuit(CASES / f"{variant}.spice")


def test_cases_are_what_this_file_writes():
    for variant in VARIANTS:
        assert (CASES / f"{variant}.spice").read_text() == text(variant), variant


# the good case

def test_ten_stacks_at_their_drains():
    stacks = macro.find_stacks(flat("macro_flat"))
    assert [s.drain for s in stacks] == ["da"] + [f"out{k}" for k in range(8)] + ["db"]
    assert [s.x_um for s in stacks] == [100.0 * k for k in range(10)]
    assert [s.main.gate for s in stacks] == ["ga"] + [f"xcore_tap{k}" for k in range(8)] + ["gb"]
    assert all(s.cascode.gate == "vcas" for s in stacks)
    assert all(s.main.width == pytest.approx(16e-6) and s.cascode.width == pytest.approx(60e-6) for s in stacks)


def test_finger_sets_are_exact():
    stacks = macro.find_stacks(flat("macro_flat"))
    _, owners = numbered("macro_flat")
    for k, stack in enumerate(stacks):
        assert sorted(stack.cascode.fingers) == sorted(owners[(k, "cascode")])
        assert sorted(stack.main.fingers) == sorted(owners[(k, "main")])
    # 37 k + 11 mod 108: reference A's first cascode finger is X11, lane 0's first main finger X91
    assert "x11" in stacks[0].cascode.fingers
    assert "x91" in stacks[1].main.fingers


def test_bias_devices_on_the_cascode_gate_are_left_alone():
    circuit = flat("macro_flat")
    stacks = macro.find_stacks(circuit)
    taken = {f for s in stacks for f in s.main.fingers + s.cascode.fingers}
    drains = {"da", "db"} | {f"out{k}" for k in range(8)}
    on_vcas = [i for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "vcas"]
    bias = {i.name for i in on_vcas if not {i.nodes[0], i.nodes[2]} & drains}
    assert len(on_vcas) == 33
    assert len(bias) == 3 and not bias & taken
    assert len(taken) == 50
    assert set(netlist.gradient_shifts(stacks, 22.0)) == taken


def test_reference_clamps_are_left_alone():
    stacks = macro.find_stacks(flat("macro_flat"))
    circuit = flat("macro_flat")
    clamps = {i.name for i in circuit.instances if i.model == netlist.NMOS and i.nodes[1] == "enb"
              and {"da", "db"} & set(i.nodes[::2])}
    assert len(clamps) == 2
    assert not clamps & set(stacks[0].cascode.fingers + stacks[-1].cascode.fingers)


# the drawn macro, from signoff extract

def test_drawn_macro_has_ten_stacks_of_twelve_fingers():
    assert EXTRACTED.is_file(), f"no extracted macro at {EXTRACTED}: run signoff extract signoff/kurib_macro.toml"
    circuit = macro.macro_circuit(EXTRACTED)
    stacks = macro.find_stacks(circuit)
    assert [s.drain for s in stacks] == ["da"] + [f"out{k}" for k in range(8)] + ["db"]
    assert all(len(s.main.fingers) == 4 and len(s.cascode.fingers) == 8 for s in stacks)
    assert all(s.main.width == pytest.approx(32e-6) and s.cascode.width == pytest.approx(160e-6) for s in stacks)
    assert len(netlist.gradient_shifts(stacks, 22.0)) == 120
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
    reference_b = stacks[9].cascode.fingers[0]
    assert up[lane0] == pytest.approx(-8.556e-3, abs=1e-6)
    assert down[lane0] == pytest.approx(8.556e-3, abs=1e-6)
    assert up[reference_b] == pytest.approx(0.011, abs=1e-12)
    assert down[reference_b] == pytest.approx(-0.011, abs=1e-12)
    assert len(up) == 50


def test_alter_line_names_the_finger_in_the_flat_macro():
    stacks = macro.find_stacks(flat("macro_flat"))
    lines = macro.alter_lines(stacks, 22.0)
    assert len(lines) == 50
    assert "alter @n.xdut.x91.nsg13_lv_nmos[delvto] = -0.00855555556" in lines
    assert "alter @n.xdut.x11.nsg13_lv_nmos[delvto] = -0.011" in lines


def test_lane_deck_alters_before_the_operating_point():
    stacks = macro.find_stacks(flat("macro_flat"))
    body, count = macro.lane_deck(stacks, -22.0, ["echo \"extra\""])
    lines = body.splitlines()
    assert count == 50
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


if __name__ == "__main__":
    write_cases()
    sys.exit(0)
