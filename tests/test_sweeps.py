import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kurib import deck, lanes, sweeps

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# parameter names and the fit log

def test_model_parameters_of_the_product_model():
    card, instance = sweeps.model_parameters((ROOT / "model" / "kurib.va").read_text())
    assert {"sink_gm_id", "ref_slope", "pin_gm_id", "fraction7", "sink_knee"} <= set(card)
    assert {"gradient", "bow", "shift7", "mirror_shift_b", "offset_shift_a", "interpolation"} <= set(instance)
    assert not set(card) & set(instance)


def test_model_parameters_of_text_without_any_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.model_parameters("module kurib(a); endmodule")


def test_read_fit_of_the_model_bench_log():
    card, _ = sweeps.model_parameters((ROOT / "model" / "kurib.va").read_text())
    found = sweeps.read_fit((CASES / "model_fit_tt.log").read_text(), card)
    assert found["sink_gm_id"] == pytest.approx(6.994881)
    assert found["gate_current"] == pytest.approx(1.7159613e-10)
    assert found["offset_a"] == pytest.approx(3.25536e-06)
    assert found["mirror_m"] == pytest.approx(0.99849) and found["fraction_m"] == pytest.approx(0.5)
    assert "vcas" not in found and "lane0_model_ua" not in found and "mid_on" not in found
    assert not set(sweeps.UNFITTED) & set(found)


def test_bench_lanes_of_the_model_bench_log():
    values = sweeps.bench_lanes((CASES / "model_fit_tt.log").read_text())
    assert values[0] == pytest.approx(99.7367) and values[3] == pytest.approx(99.6649)


NAMES = ["ref_gate", "sink_gm_id", "en_width"]


def test_read_fit_known_answer_leaves_unfitted_and_other_lines():
    found = sweeps.read_fit("ref_gate = 0.46\nlane0_ua = 100.2\n  sink_gm_id=7.5\n", NAMES)
    assert found == {"ref_gate": 0.46, "sink_gm_id": 7.5}


@pytest.mark.parametrize("log", ["ref_gate = 0.46\n",
                                 "ref_gate = 0.46\nsink_gm_id = 7.0x\n",
                                 "ref_gate = 0.46\nsink_gm_id =\n",
                                 "ref_gate = 0.46\nsink_gm_id = 7 1/V\n",
                                 "ref_gate = nan\nsink_gm_id = 7\n",
                                 "ref_gate = 0.46\nsink_gm_id = 7\nref_gate = 0.47\n",
                                 ""])
def test_read_fit_missing_or_garbled_fails(log):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_fit(log, NAMES)


# decks and their lane currents

def test_model_deck_has_one_instance_a_point():
    points = [sweeps.Point(1.2, {"gradient": 0.022}), sweeps.Point(1.08, {"interpolation": 0}, mid=True)]
    text = sweeps.model_deck("title", {"sink_gm_id": 7.0}, points, "/x/kurib.osdi")
    outputs = " ".join(f"out{k}_0" for k in range(8))
    assert f"n0 vdd0 0 en0 iref0 {outputs} mid0 kurib_fit gradient=0.022" in text
    assert "mid1 kurib_fit interpolation=0" in text
    assert "vmid0 mid0 0 0\n" in text and "vmid1 mid1 0 1.08\n" in text
    assert "vsupply1 vdd_source1 0 1.08" in text and "vlane7_1 out7_1 0 0.6" in text
    assert "pre_osdi /x/kurib.osdi" in text and "set num_threads=1" in text
    with pytest.raises(sweeps.SweepError):
        sweeps.model_deck("title", {"sink_gm_id": 7.0}, [], "/x/kurib.osdi")


def branch_log(values):
    lines = ["Doing analysis", "vdd0 = 1.2"]
    for index, row in enumerate(values):
        lines += [f"vlane{k}_{index}#branch = {-value * 1e-6:.9e}" for k, value in enumerate(row)]
    return "\n".join(lines) + "\n"


def test_read_lanes_known_answer():
    rows = [[100.0 + k for k in range(8)], [99.0] * 8]
    found = sweeps.read_lanes(branch_log(rows), 2)
    assert found[0] == pytest.approx(rows[0]) and found[1] == pytest.approx(rows[1])


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "extra", "sign"])
def test_read_lanes_damaged_log_fails(damage):
    log = branch_log([[100.0] * 8, [100.0] * 8])
    if damage == "missing":
        log = log.replace("vlane3_1#branch", "vlane3_1#other")
    elif damage == "twice":
        log += "vlane2_0#branch = -1e-4\n"
    elif damage == "garbled":
        log = log.replace("vlane5_0#branch = -1.000000000e-04", "vlane5_0#branch = -1.0e-04x")
    elif damage == "extra":
        log += "vlane0_2#branch = -1e-4\n"
    else:
        log = log.replace("vlane5_0#branch = -", "vlane5_0#branch = ")
    with pytest.raises((sweeps.SweepError, lanes.LaneError)):
        sweeps.read_lanes(log, 2)


# worst lanes over many rows

@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_in_both_orders(order):
    rows = np.array([[100.0] * 6 + [99.0, 101.5], [100.5] + [100.0] * 6 + [98.8]])[:, ::order]
    worst, lane = sweeps.worst_rows(rows)
    assert worst[0] == pytest.approx(100 * (101.5 / rows[0].mean() - 1))
    assert worst[1] == pytest.approx(100 * (1 - 98.8 / rows[1].mean()))
    assert rows[0][lane[0]] == 101.5 and rows[1][lane[1]] == 98.8


@pytest.mark.parametrize("rows", [np.full(8, 100.0), np.full((0, 8), 100.0), [[100.0] * 7 + [float("nan")]]])
def test_worst_rows_bad_input_fails(rows):
    with pytest.raises((sweeps.SweepError, lanes.LaneError)):
        sweeps.worst_rows(rows)


# sigma over mean

def test_sigma_over_mean_known_answer():
    samples = np.array([[99.0, 98.0], [101.0, 102.0]])
    assert sweeps.sigma_over_mean(samples) == pytest.approx([math.sqrt(2) / 100, 2 * math.sqrt(2) / 100])


@pytest.mark.parametrize("samples", [[[100.0, 100.0]], [[100.0], [float("nan")]], [[-1.0], [-2.0]], [1.0, 2.0]])
def test_sigma_over_mean_bad_input_fails(samples):
    with pytest.raises(sweeps.SweepError):
        sweeps.sigma_over_mean(samples)


def test_set_sigma_range_known_answer():
    # four sets of two, each set (100 - d, 100 + d) with d = 1 to 4
    column = np.array([[100 - d, 100 + d] for d in (3, 1, 4, 2)]).reshape(-1, 1)
    low, high = sweeps.set_sigma_range(column, 2, low=0, high=100)
    assert low[0] == pytest.approx(math.sqrt(2) / 100)
    assert high[0] == pytest.approx(4 * math.sqrt(2) / 100)


def test_set_sigma_range_too_few_samples_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.set_sigma_range(np.full((3, 8), 100.0), 2)


# crossing of the 1% level

def test_level_crossing_known_answer_each_side():
    x = np.arange(-10, 11)
    y = np.where(x < 0, -0.2 * x, 0.25 * x)
    assert sweeps.level_crossing(x, y, 1.0) == (pytest.approx(-5.0), pytest.approx(4.0))


def test_level_crossing_unsorted_points():
    x = np.array([3, -1, 0, -3, 1])
    y = np.abs(x) * 0.5
    assert sweeps.level_crossing(x, y, 1.0) == (pytest.approx(-2.0), pytest.approx(2.0))


def test_level_crossing_not_reached_and_already_above():
    x = np.arange(-2, 3)
    assert sweeps.level_crossing(x, 0.1 * np.abs(x), 1.0) == (None, None)
    assert sweeps.level_crossing(x, 2.0 + np.abs(x), 1.0) == (0.0, 0.0)


@pytest.mark.parametrize("x, y", [([0, 1, 2], [0, 1]), ([-1, 0, 0, 1], [1, 0, 0, 1]), ([1, 2, 3], [0, 1, 2]),
                                  ([-1, 0, 1], [1, float("nan"), 1])])
def test_level_crossing_bad_sweep_fails(x, y):
    with pytest.raises(sweeps.SweepError):
        sweeps.level_crossing(x, y, 1.0)


# transistor mismatch rows

def test_transistor_sigmas_by_lane():
    values = sweeps.transistor_sigmas((CASES / "mismatch_values.csv").read_text())
    assert values[0] == pytest.approx(0.0084) and values[3] == pytest.approx(0.0062)
    assert values[7] == pytest.approx(0.0081)


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "negative"])
def test_transistor_sigmas_damaged_fails(damage):
    text = (CASES / "mismatch_values.csv").read_text()
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("mismatch_lane5"))
    elif damage == "garbled":
        text = text.replace("0.0073", "0.0073%")
    elif damage == "twice":
        text += 'mismatch_lane2,"tt",0.0071,,schematic\n'
    else:
        text = text.replace("0.0076", "-0.0076")
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_sigmas(text)


# result files

def test_failed_sweep_is_written_as_failed_and_others_still_written(tmp_path):
    plot = tmp_path / "bad.png"
    plot.write_bytes(b"old")

    def broken():
        raise deck.DeckError("ngspice failed on bad.sp: timestep too small")

    plan = [sweeps.Sweep(tmp_path / "bad.txt", [plot], "generated by a test", broken),
            sweeps.Sweep(tmp_path / "good.txt", [], "generated by a test", lambda: "good 1\n")]
    assert sweeps.write_results(plan) == ["bad.txt"]
    assert (tmp_path / "bad.txt").read_text() == (
        "# generated by a test\n# FAILED: DeckError: ngspice failed on bad.sp: timestep too small\n")
    assert not plot.exists()
    assert (tmp_path / "good.txt").read_text() == "# generated by a test\ngood 1\n"


def load_script():
    spec = importlib.util.spec_from_file_location("sweeps_script", ROOT / "scripts" / "sweeps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_script_exits_non_zero_when_a_sweep_fails(monkeypatch, capsys):
    script = load_script()
    monkeypatch.setattr(script.sweeps, "write_results", lambda plan: [plan[1].path.name])
    assert script.main([]) == 1
    assert "bow.txt" in capsys.readouterr().err
    monkeypatch.setattr(script.sweeps, "write_results", lambda plan: [])
    assert script.main([]) == 0


def test_script_help_runs_no_sweep(monkeypatch, capsys):
    script = load_script()

    def refuse(plan):
        raise AssertionError("a sweep ran for --help")
    monkeypatch.setattr(script.sweeps, "write_results", refuse)
    with pytest.raises(SystemExit) as stop:
        script.main(["--help"])
    assert stop.value.code == 0
    assert "usage: " in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        script.main(["--corner", "tt"])
    assert stop.value.code == 2
