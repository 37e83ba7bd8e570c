#!/usr/bin/env python3
"""Writes the flat macro-style test netlists (macro_*.spice) beside this script."""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = "VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 MID"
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
    "macro_middle_missing": "reference M's stack is left out",
}
# reference M is written last, as stack 10
MIDDLE = 10
STACKS = 11


def stack_nets(stack):
    """Drain, main gate and middle net of stack 0 (reference A) to 9 (reference B), and 10 (reference M)."""
    if stack == MIDDLE:
        return "dm", "gm", "xcore_mid_rm"
    drain = "da" if stack == 0 else "db" if stack == 9 else f"OUT{stack - 1}"
    gate = "ga" if stack == 0 else "gb" if stack == 9 else f"xcore_tap{stack - 1}"
    return drain, gate, f"xcore_n{(7 * stack + 3) % 10}"


def stack_lines(variant):
    """Every stack finger as (stack, role, line without its name)."""
    rows = []
    for stack in range(STACKS):
        if (variant, stack) in (("macro_missing_lane", 6), ("macro_middle_missing", MIDDLE)):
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
        # bias: the middle copies' clamps on reference M's drain (IRM and IDM join DM)
        f"dm midenb xbias_clamp_rm {nmos} w=0.3u l=0.13u",
        f"xbias_clamp_rm midenb VSS {nmos} w=0.3u l=0.13u",
        f"xbias_clamp_dm midenb dm {nmos} w=0.3u l=0.13u",
        f"VSS midenb xbias_clamp_dm {nmos} w=0.3u l=0.13u",
        "dm xbias_vcpm xbias_drain_rm VDD sg13_lv_pmos w=12u l=0.5u",
        # middle generator: buffer M senses GM and VM and drives VM through the switch
        f"xbuffer_m_comp gm xbuffer_m_tail {nmos} w=6.5u l=6u",
        f"xbuffer_m_tail vm xbuffer_m_drain_n {nmos} w=6.5u l=6u",
        f"xbuffer_m_tail ibm xbuffer_m_cut {nmos} w=2.75u l=4u",
        f"xbuffer_m_out ibm xbuffer_m_cut {nmos} w=2.75u l=4u",
        f"xbuffer_m_cut midenb VSS {nmos} w=1u l=0.13u",
        "xbuffer_m_out xbuffer_m_stage1 VDD VDD sg13_lv_pmos w=9.28u l=2.25u",
        f"xbuffer_m_out miden xswitch_m_mid {nmos} w=1u l=0.13u",
        f"xswitch_m_mid miden vm {nmos} w=1u l=0.13u",
        # middle shift: sink mirror at GM, clamp and rppd from DM to GM
        f"gm ism VSS {nmos} w=4u l=8u",
        f"ism ism VSS {nmos} w=4u l=8u",
        f"gm enb_m xshift_m_clamp_mid {nmos} w=0.3u l=0.13u",
        f"dm xshift_m_shift_1 VSS rppd w=1u l=20u b=0",
        f"xshift_m_shift_1 gm VSS rppd w=1u l=20u b=0",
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
        nodes += ["vm" if lane == 4 else f"xcore_s{lane}", f"xcore_tap{lane}"]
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
            "* generated by tests/cases/write_macro.py"]
    if variant == "macro_garbled_continuation":
        head.append("+ w=8u l=4u")
    body = [f".subckt kurib {PORTS}"] + lines + [".ends kurib"]
    return "\n".join(head + body) + "\n"


def main():
    for variant in VARIANTS:
        (HERE / f"{variant}.spice").write_text(text(variant))
    return 0


if __name__ == "__main__":
    sys.exit(main())
