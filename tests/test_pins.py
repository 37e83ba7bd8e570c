import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LANES = [f"i(vlane{k})" for k in range(8)]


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

    # lanes flat at 100 uA above 0.45 V with 2 MOhm of output resistance, 20%/V drop below
    volts = np.arange(0.2, vdd + 1e-9, 0.005)
    lane = 100e-6 * (1 - 0.2 * np.clip(0.45 - volts, 0, None)) + (volts - 0.6) / 2e6
    columns = {"v-sweep": volts, "v(en)": np.full(volts.size, vdd)}
    columns.update({name: -lane for name in LANES})
    write(folder / "pins_output.txt", columns)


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
    assert figures["rout_mohm"] == pytest.approx(2.0, rel=1e-3)
    # 1% below the 0.6 V current: 0.45 V less (1 uA - 75 nA of output slope) over 20 uA/V
    assert figures["compliance_floor_v"] == pytest.approx(0.45 - 0.925e-6 / 20.5e-6, abs=2e-3)
    assert figures["change_to_vdd_pct"] == pytest.approx(100 * 0.3e-6 / 100e-6, rel=1e-2)
    assert figures["compliance_ceiling_v"] == pytest.approx(1.2)
    assert "compliance_ceiling_lane" not in figures


def test_missing_file_fails(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "pins_output.txt").unlink()
    code, _ = run(tmp_path)
    assert code != 0


def test_enable_off_vdd_in_the_output_sweep_fails(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "pins_output.txt"
    lines = path.read_text().splitlines()
    fields = lines[80].split()
    fields[1] = "2.4"
    lines[80] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_enable_ramp_short_of_vdd_fails(tmp_path):
    bench_files(tmp_path)
    path = tmp_path / "pins_enable.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900]) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_sweep_short_of_vdd_fails(tmp_path):
    bench_files(tmp_path, vdd=1.08)
    code, _ = run(tmp_path, vdd=1.2)
    assert code != 0
