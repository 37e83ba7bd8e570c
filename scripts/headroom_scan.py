#!/usr/bin/env python3
"""Headroom of one reference stack, GA - vdss(main) - vdss(cascode), over a few core sizes at tt and ff."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DECK = """* reference stack headroom
.lib cornerMOSlv.lib {section}
.temp {temp}
vdd vdd 0 1.2
idrain vdd gate 100u
vcas vcas 0 0.7
xcascode gate vcas mid 0 sg13_lv_nmos w={wc}u l=0.5u ng=4
xmain mid gate 0 0 sg13_lv_nmos w={wm}u l={lm}u ng=4
.control
op
let headroom = v(gate) - @n.xmain.nsg13_lv_nmos[vdss] - @n.xcascode.nsg13_lv_nmos[vdss]
print v(gate) headroom
.endc
.end
"""
SIZES = [(32, 4, 40), (24, 4, 40), (32, 8, 40), (16, 4, 40), (32, 4, 80), (24, 6, 80), (20, 5, 80)]
CORNERS = [("tt", "mos_tt", 27), ("ff_1v32_105", "mos_ff", 105)]


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    print("corner main_w_um main_l_um cascode_w_um ga_v headroom_mv (needs 80)")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
        for corner, section, temp in CORNERS:
            for wm, lm, wc in SIZES:
                Path(folder, "stack.sp").write_text(DECK.format(section=section, temp=temp, wm=wm, lm=lm, wc=wc))
                run = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder, capture_output=True, text=True,
                                     env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
                values = dict(re.findall(r"^(v\(gate\)|headroom) = (\S+)", run.stdout, re.M))
                if run.returncode or len(values) != 2:
                    raise SystemExit(f"ngspice failed at {corner} {wm}/{lm}/{wc}:\n{run.stdout[-1500:]}")
                print(f"{corner} {wm} {lm} {wc} {float(values['v(gate)']):.3f} {1000 * float(values['headroom']):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
