from pathlib import Path

import pytest

from kurib import lanecsv

CASES = Path(__file__).parent / "cases"


def test_reads_both_gradients_in_lane_order():
    table = lanecsv.read_lane_csv(CASES / "model_lanes.csv")
    assert sorted(table) == [-22.0, 22.0]
    plus = lanecsv.series_at(table, 22)
    minus = lanecsv.series_at(table, -22.0)
    assert plus[0] == pytest.approx(99.65) and plus[7] == pytest.approx(100.35)
    assert minus[0] == pytest.approx(100.35) and minus[7] == pytest.approx(99.65)
    with pytest.raises(lanecsv.LaneCsvError, match="no lane currents at 11"):
        lanecsv.series_at(table, 11)


@pytest.mark.parametrize("case, message", [
    ("model_lanes_missing_lane.csv", "no lane 3"),
    ("model_lanes_garbled.csv", "could not convert"),
    ("model_lanes_wrong_column.csv", "columns"),
    ("absent.csv", "no lane CSV"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(lanecsv.LaneCsvError, match=message):
        lanecsv.read_lane_csv(CASES / case)


def test_duplicate_lane_and_bad_lane_fail(tmp_path):
    text = (CASES / "model_lanes.csv").read_text()
    twice = tmp_path / "twice.csv"
    twice.write_text(text + "22,4,100.0\n")
    with pytest.raises(lanecsv.LaneCsvError, match="given twice"):
        lanecsv.read_lane_csv(twice)
    nine = tmp_path / "nine.csv"
    nine.write_text(text + "22,8,100.0\n")
    with pytest.raises(lanecsv.LaneCsvError, match="not one of"):
        lanecsv.read_lane_csv(nine)
