#!/usr/bin/env python3
"""Macro bench: the whole extracted macro, every stack finger's threshold shifted by its position."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient, macro  # noqa: E402


def current_sum(stack, name):
    """Control lines that sum the drain current of a stack's cascode fingers, in uA."""
    terms = " + ".join(f"abs(@n.xdut.{finger}.nsg13_lv_nmos[ids])" for finger in sorted(stack.cascode.fingers))
    return [f"let value = 1e6 * ({terms})", f"echo \"{name} = $&value\""]


def main():
    header, cells, folder = deck.signoff_inputs()
    stacks = macro.find_stacks(macro.macro_circuit(cells))
    reference_a, reference_b = stacks[0], stacks[-1]

    reads = current_sum(reference_a, "ref_a_ua") + current_sum(reference_b, "ref_b_ua")
    for stack, name in ((reference_a, "a"), (reference_b, "b")):
        reads += [f"let value = v(xdut.{stack.drain})", f"echo \"d{name}_v = $&value\"",
                  f"let value = v(xdut.{stack.main.gate})", f"echo \"g{name}_v = $&value\""]
    body, fingers = macro.lane_deck(stacks, gradient.gradient_mv(), reads)
    # the flat macro is the top level itself
    log = deck.run(folder, "macro", deck.compose("Kurib macro gradient", header, cells, None, body))

    gradient.print_deviation(log)
    print(f"fingers_shifted = {fingers}")
    for name in ("ref_a_ua", "ref_b_ua"):
        print(f"{name} = {deck.figure(log, name):.4f}")
    for name in ("da_v", "ga_v", "db_v", "gb_v"):
        print(f"{name} = {deck.figure(log, name):.5f}")
    # GB - GA follows the applied end-to-end shift, which shows that the alter lines took hold
    spread = 1000.0 * (deck.figure(log, "gb_v") - deck.figure(log, "ga_v"))
    print(f"reference_spread_mv = {spread:.3f}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "macro.py")
