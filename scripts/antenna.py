"""The kit's antenna rules on drawn GDS files: its KLayout DRC with --antenna_only, on one thread."""
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CLEAN = "No DRC violations detected"
VIOLATED = "Violations were detected"
TIMEOUT_S = 600


class AntennaError(Exception):
    pass


def read_log(path):
    """True where the driver's log says the layout is clean, False where it says there are violations."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no log at {path}")
    text = path.read_text(errors="replace")
    clean, violated = CLEAN in text, VIOLATED in text
    if clean == violated:
        said = "both" if clean else "neither"
        raise AntennaError(f"{path} says {said} of '{CLEAN}' and '{VIOLATED}'")
    return clean


def read_report(path, top):
    """Places in a KLayout report database, counted by rule; the report must hold the antenna rules of top."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"cannot read {path}: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report database")
    cell = root.findtext("top-cell")
    if cell != top:
        raise AntennaError(f"{path} is for cell {cell}, not {top}")
    rules = {(name.text or "").strip() for name in root.findall("categories/category/name")}
    if not any(rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{path} holds no antenna rule")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path} has no items section")

    places = Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{path} has a place under {rule or 'no rule'}, which it does not list")
        try:
            places[rule] += int(item.findtext("multiplicity") or "1")
        except ValueError as error:
            raise AntennaError(f"{path}: multiplicity of a {rule} place is not a number") from error
    return places, len(rules)


def judge(run_dir, layout, top, status=0):
    """Verdict lines and pass or fail for one finished run of the deck in run_dir."""
    run_dir = Path(run_dir)
    logs = sorted(run_dir.glob("drc_run_*.log"))
    if len(logs) != 1:
        raise AntennaError(f"{len(logs)} driver logs in {run_dir}, not one")
    deck_log = run_dir / f"{layout.stem}_{top}_antenna.log"
    if not deck_log.is_file():
        raise AntennaError(f"no deck log at {deck_log}")
    clean = read_log(logs[0])
    places, rule_count = read_report(run_dir / f"{layout.stem}_{top}_antenna.lyrdb", top)

    lines = [f"  {rule}: {count} place{'' if count == 1 else 's'}" for rule, count in sorted(places.items())]
    if status != 0:
        lines.append(f"  run_drc.py exited with status {status}")
    if clean and places:
        lines.append("  the log says clean, but the report holds violations")
    if not clean and not places:
        lines.append("  the log reports violations that the report does not hold")
    passed = clean and not places and status == 0
    if passed:
        summary = f"no violation of {rule_count} rules"
    else:
        summary = f"{sum(places.values())} places" if places else "not clean"
    return passed, summary, lines


def run_deck(layout, top, run_dir):
    python = os.environ.get("PYTHON_EXE")
    pdk = os.environ.get("PDK_ROOT")
    if not python or not pdk:
        raise AntennaError("PYTHON_EXE and PDK_ROOT must both be set")
    script = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise AntennaError(f"no {script}")
    if not layout.is_file():
        raise AntennaError(f"no layout at {layout}")

    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    # The antenna deck takes its thread count from --density_thr, not --mp, and uses every core without it.
    command = [python, str(script), f"--path={layout}", f"--topcell={top}", "--antenna_only",
               f"--run_dir={run_dir}", "--mp=1", "--density_thr=1"]
    print("+ " + " ".join(command), flush=True)
    try:
        completed = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"run_drc.py did not finish in {TIMEOUT_S} s") from error
    (run_dir / "run_drc.out").write_text(completed.stdout)
    return completed.returncode


def in_project(name):
    return Path(name) if Path(name).is_absolute() else ROOT / name


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit's antenna rules on drawn GDS files.")
    parser.add_argument("layouts", nargs="+", help="GDS files, each with a top cell named like the file")
    parser.add_argument("--run-dir", default="build/antenna")
    arguments = parser.parse_args(argv)

    failed = 0
    for name in arguments.layouts:
        layout = in_project(name).resolve()
        top = layout.name.split(".")[0]
        run_dir = in_project(arguments.run_dir) / top
        try:
            status = run_deck(layout, top, run_dir)
            passed, summary, lines = judge(run_dir, layout, top, status)
        except AntennaError as error:
            passed, summary, lines = False, str(error), []
        print(f"antenna {top} = {'pass' if passed else 'fail'} ({summary})")
        for line in lines:
            print(line)
        failed += not passed
    print(f"antenna = {'fail' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
