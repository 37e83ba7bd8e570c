from pathlib import Path

import pytest

from kurib import views

CASES = Path(__file__).parent / "cases"


def rows():
    return {row.name: row for row in views.read_rows(CASES / "rows.toml")}


def test_read_rows():
    found = rows()
    assert found["function"].bench == "function" and found["function"].figure == "lane_error_pct"
    assert found["function"].upper and found["function"].limit == 5.0
    assert not found["stability"].upper and found["stability"].limit == 60.0


@pytest.mark.parametrize("name", ["values_mixed.csv", "values_reversed.csv"])
def test_worst_picks_largest_against_max_and_smallest_against_min(name):
    values = views.read_values(CASES / name)
    found = rows()
    assert views.worst(found["function"], values) == (pytest.approx(0.27), "ff_1v32_105")
    assert views.worst(found["stability"], values) == (pytest.approx(66.9), "ff_1v32_105")


def test_row_with_no_value_is_absent():
    values = views.read_values(CASES / "values_mixed.csv")
    assert "model" not in values


def test_met():
    found = rows()
    assert views.met(found["function"], 4.9) and not views.met(found["function"], 5.1)
    assert views.met(found["stability"], 61) and not views.met(found["stability"], 59)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_header.csv", "values_absent.csv"])
def test_bad_value_table_fails(name):
    with pytest.raises(views.ViewError):
        views.read_values(CASES / name)


@pytest.mark.parametrize("name", ["rows_both_bounds.toml", "values_mixed.csv", "rows_absent.toml"])
def test_bad_rows_fail(name):
    with pytest.raises(views.ViewError):
        views.read_rows(CASES / name)


def test_model_sigmas_reads_the_lane_table():
    sigmas = views.model_sigmas(CASES / "mismatch_lanes.txt")
    assert sorted(sigmas) == list(range(8))
    assert sigmas[0] == pytest.approx(0.007342)
    assert sigmas[7] == pytest.approx(0.007454)


@pytest.mark.parametrize("name", ["mismatch_lanes_short.txt", "mismatch_lanes_garbled.txt", "values_mixed.csv",
                                  "mismatch_lanes_absent.txt"])
def test_model_sigmas_bad_table_fails(name):
    with pytest.raises(views.ViewError):
        views.model_sigmas(CASES / name)
