import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def run(folder, vdd=1.2, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "output.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_known_answers(tmp_path):
    shutil.copy(CASES / "output_sweep_fine.txt", tmp_path / "output.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rout_mohm"] == pytest.approx(1.5, rel=1e-3)
    assert figures["rout_lane"] == 3
    # lane 3 leaves the 1% band first: 0.45 V less (1 uA - 0.1 uA of output slope) over 20.67 uA/V
    assert figures["compliance_floor_v"] == pytest.approx(0.45 - 0.9e-6 / (20e-6 + 1e-6 / 1.5), abs=2e-3)
    assert figures["compliance_floor_lane"] == 3
    assert figures["change_to_vdd_pct"] == pytest.approx(100 * 0.6 / 1.5e6 / 100e-6, rel=1e-2)
    assert figures["compliance_ceiling_v"] == pytest.approx(1.2)
    assert figures["floor_budget_v"] == pytest.approx(0.45)
    assert figures["floor_margin_mv"] == pytest.approx(1000 * (0.45 - figures["compliance_floor_v"]), abs=0.1)


def test_cold_run_takes_the_lower_budget(tmp_path):
    shutil.copy(CASES / "output_sweep_fine.txt", tmp_path / "output.txt")
    code, figures = run(tmp_path, temp="-40")
    assert code == 0
    assert figures["floor_budget_v"] == pytest.approx(0.35)
    # the case's floor sits near 0.41 V, above the cold budget, so the margin is negative
    assert figures["floor_margin_mv"] == pytest.approx(1000 * (0.35 - figures["compliance_floor_v"]), abs=0.1)
    assert figures["floor_margin_mv"] < 0


def test_missing_temperature_fails(tmp_path):
    shutil.copy(CASES / "output_sweep_fine.txt", tmp_path / "output.txt")
    assert run(tmp_path, temp=None)[0] != 0


def test_sweep_short_of_vdd_fails(tmp_path):
    shutil.copy(CASES / "output_sweep_fine.txt", tmp_path / "output.txt")
    code, _ = run(tmp_path, vdd=1.32)
    assert code != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path)[0] != 0
    shutil.copy(CASES / "wave_garbled.txt", tmp_path / "output.txt")
    assert run(tmp_path)[0] != 0
