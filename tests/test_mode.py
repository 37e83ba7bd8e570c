import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kurib import mode, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# settling after MID rises and falls
RISE, FALL, STOP = 100e-6, 900e-6, 1700e-6


def record(tau_rise, tau_fall, step=0.04, points=17001):
    """Lanes at 100 uA that step up by `step` after MID rises and back after it falls, one pole each way."""
    time = np.linspace(0, STOP, points)
    mid = np.interp(time, [0, RISE, RISE + 1e-9, FALL, FALL + 1e-9, STOP], [0, 0, 1.2, 1.2, 0, 0])
    high = 100 * (1 + step)
    after_rise = np.where(time > RISE, high - (high - 100) * np.exp(-(time - RISE) / tau_rise), 100.0)
    at_fall = np.interp(FALL, time, after_rise)
    lane = np.where(time > FALL, 100 + (at_fall - 100) * np.exp(-(time - FALL) / tau_fall), after_rise)
    return time, np.vstack([lane] * 8), mid


def test_known_settle_after_each_edge():
    time, lanes, mid = record(20e-6, 30e-6)
    found = mode.mode_change(time, lanes, mid, 1.2)
    # within 1% of 104 after the rise: 4 exp(-t / tau) = 1.04; of 100 after the fall: 4 exp(-t / tau) = 1
    assert found.rise_us == pytest.approx(20 * np.log(4 / 1.04), abs=0.15)
    assert found.fall_us == pytest.approx(30 * np.log(4), abs=0.15)
    assert found.lane_max_ua == pytest.approx(104, abs=1e-3) and found.lane_min_ua == pytest.approx(100)


@pytest.mark.parametrize("tau_rise, tau_fall, worse", [(60e-6, 10e-6, "rise"), (10e-6, 60e-6, "fall")])
def test_worse_edge_sets_the_figure_in_both_orders(tau_rise, tau_fall, worse):
    time, lanes, mid = record(tau_rise, tau_fall)
    found = mode.mode_change(time, lanes, mid, 1.2)
    expected = {"rise": 60 * np.log(4 / 1.04), "fall": 60 * np.log(4)}[worse]
    assert found.settle_us == pytest.approx(expected, abs=0.2)
    assert (found.rise_us > found.fall_us) == (worse == "rise")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_lane_and_a_glitch_count_in_both_orders(order):
    time, lanes, mid = record(10e-6, 10e-6)
    slow = record(50e-6, 10e-6)[1][0]
    lanes = np.vstack([lanes[:7], slow])[::order].copy()
    dip = (time > 100.3e-6) & (time < 100.5e-6)
    lanes[3 if order == 1 else 4, dip] = 47.0
    lanes[0, (time > 901e-6) & (time < 901.2e-6)] = 111.0
    found = mode.mode_change(time, lanes, mid, 1.2)
    assert found.rise_us == pytest.approx(50 * np.log(4 / 1.04), abs=0.2)
    assert found.lane_min_ua == 47.0 and found.lane_max_ua == 111.0


def test_lanes_not_settled_before_the_rise_fail():
    time, lanes, mid = record(10e-6, 10e-6)
    lanes[2, time < 50e-6] = 90.0
    with pytest.raises(mode.ModeError, match="not settled before"):
        mode.mode_change(time, lanes, mid, 1.2)


def test_lane_still_moving_at_the_end_of_a_window_fails():
    time, lanes, mid = record(10e-6, 10e-6)
    window = (time > RISE) & (time < FALL)
    lanes[6, window] = 100 + 10 * (time[window] - RISE) / (FALL - RISE)
    with pytest.raises(mode.ModeError, match="end"):
        mode.mode_change(time, lanes, mid, 1.2)


@pytest.mark.parametrize("damage", ["never falls", "never rises", "starts high", "nan", "short lane", "no supply"])
def test_damaged_records_fail(damage):
    time, lanes, mid = record(10e-6, 10e-6)
    vdd = 1.2
    if damage == "never falls":
        mid = np.where(time > RISE, 1.2, mid)
    elif damage == "never rises":
        mid = np.zeros_like(mid)
    elif damage == "starts high":
        mid = np.where(time < RISE, 1.2, mid)
    elif damage == "nan":
        lanes[5, 400] = np.nan
    elif damage == "short lane":
        lanes = lanes[:, :-1]
    else:
        vdd = 0.0
    with pytest.raises(mode.ModeError):
        mode.mode_change(time, lanes, mid, vdd)


# the bench's own host lines and its data file
def bench():
    spec = importlib.util.spec_from_file_location("mode_change_bench", ROOT / "benches" / "mode_change.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_host_lines_drive_mid_with_two_edges_whatever_the_mode():
    lines = bench().host_lines()
    sources = [line for line in lines if line.lower().startswith("vmid")]
    assert len(sources) == 1 and "pwl(" in sources[0] and "mid_on" not in sources[0]
    assert "rmid mid_source mid 1k" in lines
    assert any(line.startswith("xdut ") and line.split()[-2:] == ["mid", "kurib"] for line in lines)


@pytest.mark.parametrize("host", ["xdut vdd 0 en iref mid kurib\n",
                                  "vmid mid 0 0\nvmid2 mid 0 {mid_on*vdd}\nvmid mid 0 1\n"])
def test_host_lines_without_exactly_one_mid_source_fail(tmp_path, monkeypatch, host):
    module = bench()
    monkeypatch.setattr(module, "HOST", tmp_path / "host.spice")
    (tmp_path / "host.spice").write_text(host)
    with pytest.raises(module.deck.DeckError, match="MID sources"):
        module.host_lines()


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "mode_change.txt"
    path.write_text("time v(mid) i(vlane0)\n0 0 -1e-4\n1e-6 0.0 x\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, expect=["time", "v(mid)"])
    with pytest.raises(waves.WaveError, match="no data file"):
        waves.read_wrdata(tmp_path / "missing.txt")
