#!/usr/bin/env python3
"""Core bench: kurib_core alone, reference currents from the supply through level shifts, string ends on the reference gates."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kurib import deck, gradient  # noqa: E402

# VCAS that kurib_bias gives at each corner, read as vcas_v at the whole circuit's operating point
# (headroom bench on the schematic). A corner missing here stops the bench rather than guess.
VCAS_V = {"tt": 0.5724, "ss_1v08_m40": 0.5948, "ff_1v32_105": 0.5578}

FIXTURE = """\
vsupply vdd 0 {{vdd}}

* reference currents into DA and DB from the supply, each with a host sink's 100 MOhm and 0.5 pF
ira vdd ra 100u
rra vdd ra 100meg
cra vdd ra 0.5p
vsense_a ra da 0
irb vdd rb 100u
rrb vdd rb 100meg
crb vdd rb 0.5p
vsense_b rb db 0

* level shifts from each drain to its gate, fed as kurib_bias feeds them
ida vdd da 5u
rda vdd da 100meg
cda vdd da 0.5p
isa vdd sink_a 5u
rsa vdd sink_a 100meg
csa vdd sink_a 0.5p
xshift_a 0 0 da ga sink_a kurib_shift
idb vdd db 5u
rdb vdd db 100meg
cdb vdd db 0.5p
isb vdd sink_b 5u
rsb vdd sink_b 100meg
csb vdd sink_b 0.5p
xshift_b 0 0 db gb sink_b kurib_shift

vcas_source vcas_in 0 {vcas}
rvcas vcas_in vcas 1k

* reference M idle, as the whole circuit holds it with MID low: the bias's clamp on IRM puts DM on
* VSS, the middle shift's clamp puts GM on VSS, and VM is left to the string
vsense_m dm 0 0
vgm gm 0 0

xcore out0 out1 out2 out3 out4 out5 out6 out7 da ga db gb ga gb vcas 0 dm gm vm kurib_core
.include {lanes}
"""


def main():
    count = gradient.stack_arguments(__doc__).stacks
    header, cells, folder = deck.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in VCAS_V:
        raise deck.DeckError(f"no VCAS for corner {corner!r}")
    shift_mv = gradient.gradient_mv()
    stacks = gradient.core_stacks(cells, count)
    alters = gradient.alter_lines(stacks, "xcore", shift_mv)

    body = FIXTURE.format(vcas=VCAS_V[corner], lanes=deck.ROOT / "benches" / "lanes.spice").splitlines()
    body += [".control"] + alters + ["op"]
    body += gradient.lane_reads()
    body += ["let value = 1e6 * i(vsense_a)", "echo \"ref_a_ua = $&value\"",
             "let value = 1e6 * i(vsense_b)", "echo \"ref_b_ua = $&value\"",
             "let value = 1e9 * i(vsense_m)", "echo \"ref_m_na = $&value\"",
             "let value = v(ga)", "echo \"ga_v = $&value\"", "let value = v(gb)", "echo \"gb_v = $&value\"",
             "let value = v(vm)", "echo \"vm_v = $&value\"", ".endc"]
    shift = deck.ROOT / "cells" / "kurib_shift.spice"
    text = "\n".join(["Kurib core alone", f".include {header}", f".include {cells}", f".include {shift}"]
                     + body) + "\n.end\n"
    log = deck.run(folder, "core", text)

    gradient.print_deviation(log)
    for name in ("ga_v", "gb_v", "vm_v"):
        print(f"{name} = {deck.figure(log, name):.5f}")
    for name in ("ref_a_ua", "ref_b_ua"):
        print(f"{name} = {deck.figure(log, name):.4f}")
    print(f"ref_m_na = {deck.figure(log, 'ref_m_na'):.4f}")
    print(f"fingers_shifted = {len(alters)}")
    return 0


if __name__ == "__main__":
    deck.entry(main, "core.py")
