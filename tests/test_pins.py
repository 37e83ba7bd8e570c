import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bench_files(folder, vdd=1.2):
    time = np.linspace(0, 1e-3, 1001)
    vin = vdd * time / time[-1]
    write(folder / "pins_enable.txt", {"time": time, "v(en)": vin,
                                       "v(xdut.enb)": vdd / (1 + np.exp((vin - 0.5) / 0.03))})


def run(folder, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pins.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_known_answers(tmp_path):
    bench_files(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["en_low_v"] == pytest.approx(0.5 - 0.1091, abs=2e-3)
    assert figures["en_high_v"] == pytest.approx(0.5 + 0.1091, abs=2e-3)


def test_missing_file_fails(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "pins_enable.txt").unlink()
    code, _ = run(tmp_path)
    assert code != 0


def test_enable_ramp_short_of_vdd_fails(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "pins_enable.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900]) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_ramp_to_another_supply_fails(tmp_path):
    bench_files(tmp_path, vdd=1.08)
    code, _ = run(tmp_path, vdd=1.2)
    assert code != 0
