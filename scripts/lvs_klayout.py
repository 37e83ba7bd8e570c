"""KLayout LVS of each drawn cell against its committed CDL copy."""
import argparse
import difflib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class LvsFailure(Exception):
    pass


CELLS = ["kurib_core", "kurib_buffer", "kurib_bias", "kurib_shift", "kurib_switch", "kurib"]


def check_cdl_copy(cell):
    fresh = ROOT / "build" / "cdl" / f"{cell}.cdl"
    committed = ROOT / "layout" / f"{cell}.cdl"
    generator = subprocess.run([sys.executable, str(ROOT / "layout" / "cdl.py"), "--cell", cell, "--out", str(fresh)],
                               capture_output=True, text=True)
    if generator.returncode != 0:
        raise LvsFailure(f"layout/cdl.py failed: {generator.stderr.strip()}")
    if not committed.is_file():
        raise LvsFailure(f"no layout/{cell}.cdl")
    old, new = committed.read_text(), fresh.read_text()
    if old != new:
        sys.stdout.writelines(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                                   f"layout/{cell}.cdl", f"build/cdl/{cell}.cdl"))
        raise LvsFailure(f"layout/{cell}.cdl differs from what layout/cdl.py writes now")


def describe(item):
    if item is None:
        return "(none)"
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


def differences(lvsdb_path):
    """Every pair that the cross-reference does not call a match, one line each."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference in the report"]
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    lines = []
    for circuit in xref.each_circuit_pair():
        lines.append(f"circuit {describe(circuit.first())} / {describe(circuit.second())}: {circuit.status()}")
        if circuit.status() in good:
            continue
        groups = [("pin", xref.each_pin_pair), ("net", xref.each_net_pair),
                  ("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair)]
        for kind, pairs in groups:
            for pair in pairs(circuit):
                if pair.status() not in good:
                    layout_side, schematic_side = pair.first(), pair.second()
                    extra = ""
                    if kind == "device":
                        extra = "  " + "; ".join(
                            f"{device.device_class().name} {device.name} "
                            + " ".join(f"{p.name}={device.parameter(p.id()):g}"
                                       for p in device.device_class().parameter_definitions())
                            for device in (layout_side, schematic_side) if device is not None)
                    lines.append(f"  {kind} layout {describe(layout_side)} / schematic "
                                 f"{describe(schematic_side)}: {pair.status()}{extra}")
    return lines


def run_lvs(layout, netlist, top, run_dir, run_mode):
    python = os.environ.get("PYTHON_EXE")
    pdk = os.environ.get("PDK_ROOT")
    if not python or not pdk:
        raise LvsFailure("PYTHON_EXE and PDK_ROOT must both be set")
    script = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise LvsFailure(f"no {script}")
    if not layout.is_file():
        raise LvsFailure(f"no layout at {layout}")
    if not netlist.is_file():
        raise LvsFailure(f"no netlist at {netlist}")

    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [python, str(script), f"--layout={layout}", f"--netlist={netlist}", f"--topcell={top}",
               f"--run_dir={run_dir}"]
    if run_mode:
        command.append(f"--run_mode={run_mode}")
    print("+ " + " ".join(command), flush=True)
    try:
        completed = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   timeout=900)
    except subprocess.TimeoutExpired as error:
        raise LvsFailure("run_lvs.py did not finish in 900 s") from error
    (run_dir / "run_lvs.out").write_text(completed.stdout)
    if completed.returncode != 0:
        raise LvsFailure(f"run_lvs.py exited with status {completed.returncode}, see {run_dir / 'run_lvs.out'}")

    # run_lvs.py exits with 0 on a mismatch too, so the verdict is read from KLayout's own log,
    # which it names after the layout file up to the first dot.
    stem = layout.name.split(".")[0]
    log = run_dir / f"{stem}.log"
    if not log.is_file():
        raise LvsFailure(f"no LVS log at {log}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if MATCH in line or MISMATCH in line:
            print(line.strip())
    if MISMATCH in text or MATCH not in text:
        lvsdb = run_dir / f"{stem}.lvsdb"
        try:
            print("\n".join(differences(lvsdb)))
        except Exception as error:  # noqa: BLE001
            print(f"cannot list the differences from {lvsdb}: {error}")
        raise LvsFailure(f"the log does not say that the netlists match, see {log}")


def in_project(name):
    return Path(name) if Path(name).is_absolute() else ROOT / name


def main(argv=None):
    parser = argparse.ArgumentParser(description="KLayout LVS of the drawn cells.")
    parser.add_argument("--cell", action="append", choices=CELLS, help="one cell (repeatable); every drawn cell by default")
    parser.add_argument("--layout", help="GDS of a single --cell; default build/gds/CELL.gds")
    parser.add_argument("--run-dir", default="build/lvs_klayout")
    parser.add_argument("--run-mode", choices=["flat", "deep"])
    arguments = parser.parse_args(argv)
    cells = arguments.cell or CELLS
    if arguments.layout and len(cells) != 1:
        parser.error("--layout goes with exactly one --cell")

    failed = []
    for cell in cells:
        layout = in_project(arguments.layout or f"build/gds/{cell}.gds")
        try:
            check_cdl_copy(cell)
            run_lvs(layout, ROOT / "layout" / f"{cell}.cdl", cell, in_project(arguments.run_dir) / cell,
                    arguments.run_mode)
        except LvsFailure as error:
            print(f"lvs-klayout {cell} = fail ({error})")
            failed.append(cell)
            continue
        print(f"lvs-klayout {cell} = pass (netlists match)")
    if failed:
        print(f"lvs-klayout = fail ({', '.join(failed)})")
        return 1
    print("lvs-klayout = pass (netlists match)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
