#!/usr/bin/env python3
"""Netlist the xschem testbench of kurib, simulate its operating point at tt and check every lane."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "kurib_tb.sch"
RCFILE = ROOT / "xschem" / "xschemrc"
FOLDER = ROOT / "build" / "xschem"
CELLS = ["kurib_core", "kurib_bias", "kurib_buffer", "kurib_shift", "kurib_switch", "kurib"]
LANES = 8
LOW_UA, HIGH_UA = 99.0, 101.0


class BenchError(RuntimeError):
    pass


def models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise BenchError(f"no ngspice folder of the kit at {kit}")
    return kit


def netlist(schematic=SCHEMATIC, folder=FOLDER):
    """The testbench's SPICE netlist from xschem in batch mode."""
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    home.mkdir(exist_ok=True)
    target = folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)

    # xschem crashes with HOME unset and writes its own files there, so give it a folder of ours
    command = ["xschem", "--rcfile", str(RCFILE), "-n", "-s", "-q", "-x", "-r", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, HOME=str(home)))
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"xschem wrote no netlist (exit {done.returncode}): {done.stderr[-400:]}")
    text = target.read_text()
    check_netlist(text)
    return target


def check_netlist(text):
    """The kurib instance line; xschem exits 0 even when it finds no symbol, so read what it wrote."""
    if "IS MISSING" in text:
        raise BenchError("the netlist has a missing symbol: " +
                         next(line for line in text.splitlines() if "IS MISSING" in line))
    instances = [line for line in text.splitlines() if line[:1].lower() == "x" and line.split()[-1] == "kurib"]
    if len(instances) != 1:
        raise BenchError(f"{len(instances)} kurib instances in the netlist, not one")
    return instances[0]


def deck(netlist_text):
    """The netlist with the kit's typical models, our cells and one operating point."""
    kit = models()
    body = [line for line in netlist_text.splitlines() if line.strip().lower() != ".end"]
    lines = [
        "* kurib xschem testbench at tt, 1.2 V, 27 C",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        f".lib {kit}/models/cornerCAP.lib cap_typ",
        ".option reltol=1e-4 gmin=1e-12 method=gear",
        ".temp 27",
    ]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in CELLS]
    lines += body
    lines += [".control", "op"]
    for lane in range(LANES):
        lines += [f"let lane{lane}_ua = -1e6 * i(vlane{lane})", f'echo "lane{lane}_ua = $&lane{lane}_ua"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(folder):
    osdi = models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def lane_currents(log):
    """Lane currents in uA from the ngspice log; every lane once, and an operating point that converged."""
    if re.search(r"transient op|op simulation\(s\) aborted|no convergence", log, re.IGNORECASE):
        raise BenchError("the operating point did not converge")
    currents = {}
    for match in re.finditer(r"^lane(\d+)_ua = (\S+)\s*$", log, re.MULTILINE):
        lane = int(match.group(1))
        if lane in currents:
            raise BenchError(f"lane{lane}_ua printed twice")
        try:
            currents[lane] = float(match.group(2))
        except ValueError:
            raise BenchError(f"lane{lane}_ua is not a number: {match.group(2)}") from None
    missing = [lane for lane in range(LANES) if lane not in currents]
    if missing:
        raise BenchError("no current printed for lane " + ", ".join(str(lane) for lane in missing))
    return [currents[lane] for lane in range(LANES)]


def simulate(netlist_path):
    folder = netlist_path.parent
    spiceinit(folder)
    run = folder / "kurib_tb_op.sp"
    run.write_text(deck(netlist_path.read_text()))
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "kurib_tb_op.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}: {log[-400:]}")
    return lane_currents(log)


def outside(currents):
    """Lanes whose current is outside LOW_UA to HIGH_UA."""
    return [lane for lane, current in enumerate(currents) if not LOW_UA <= current <= HIGH_UA]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist-only", action="store_true", help="stop after netlisting")
    parser.add_argument("--out", type=Path, default=FOLDER)
    options = parser.parse_args()
    try:
        path = netlist(folder=options.out)
        print(f"netlist {path}")
        if options.netlist_only:
            return
        currents = simulate(path)
    except BenchError as error:
        sys.exit(f"xschem_tb: {error}")

    wrong = outside(currents)
    for lane, current in enumerate(currents):
        print(f"lane{lane}_ua = {current:.4f}" + (f"  outside {LOW_UA:g} to {HIGH_UA:g}" if lane in wrong else ""))
    if wrong:
        sys.exit(f"xschem_tb: {len(wrong)} lane currents outside {LOW_UA:g} to {HIGH_UA:g} uA")


if __name__ == "__main__":
    main()
