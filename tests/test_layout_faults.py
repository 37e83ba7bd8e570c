"""The planted layout fault on the buffer's input quad: both LVS runs still match, the centroid measure fails."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "input_quad_out_of_order.patch"


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)


def test_input_quad_out_of_order(tmp_path):
    assert os.environ.get("PYTHON_EXE") and os.environ.get("PDK_ROOT"), "the kit's KLayout LVS needs both"
    copy = tmp_path / "kurib"
    for folder in ("cells", "layout", "kurib", "scripts"):
        shutil.copytree(ROOT / folder, copy / folder)
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")

    patched = run(["patch", "-p1", "-i", str(PATCH)], copy)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    gds = copy / "build" / "gds" / "kurib_buffer.gds"
    built = run([sys.executable, "layout/kurib_buffer.py", "--out", str(gds)], copy)
    assert built.returncode == 0, built.stderr

    lvs = run([sys.executable, "scripts/lvs_klayout.py", "--cell", "kurib_buffer"], copy)
    assert lvs.returncode == 0, lvs.stdout[-2000:]
    assert "lvs-klayout kurib_buffer = pass (netlists match)" in lvs.stdout

    rules = run([sys.executable, "-m", "kurib.rules", str(gds), "--top", "kurib_buffer", "--rule", "centroid",
                 "--group", "input", "--group", "cascode", "--group", "load"], copy)
    assert rules.returncode == 1, rules.stdout
    # the two input halves that trade places are 12.76 um apart, so each member sits 6.38 um off
    found = re.match(r"centroid = (\d+\.\d+) um .* on member xinput_\w of group input", rules.stdout)
    assert found and abs(float(found.group(1)) - 6.38) < 0.01, rules.stdout
    assert rules.stdout.splitlines()[-1] == "rules = fail (centroid)"
