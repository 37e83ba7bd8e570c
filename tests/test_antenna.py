import contextlib
import importlib.util
import io
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
# the gate of tests/cases/antenna_layouts.py with a 3.5 um plate (ratio 188) and a 3.7 um plate (ratio 211)
PLATES_UM = {"clean": 3.5, "violation": 3.7}
GATE = Path("gate.gds")
CUMULATIVE = ["Ant.b_Metal1", "Ant.b_Metal2", "Ant.b_Metal3", "Ant.b_Metal4", "Ant.b_Metal5",
              "Ant.b_TopMetal1", "Ant.b_TopMetal2"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


antenna = load("antenna", ROOT / "scripts" / "antenna.py")
layouts = load("antenna_layouts", CASES / "antenna_layouts.py")


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """The kit deck's own run folder, exit status and printout for each plate."""
    runs = {}
    for name, plate_um in PLATES_UM.items():
        folder = tmp_path_factory.mktemp(name)
        gds = layouts.gate(folder / GATE, plate_um)
        printout = io.StringIO()
        with contextlib.redirect_stdout(printout):
            status = antenna.main([str(gds), "--run-dir", str(folder / "runs")])
        runs[name] = (folder / "runs" / "gate", status, printout.getvalue())
    return runs


@pytest.fixture(scope="module")
def clean(deck):
    return deck["clean"][0]


@pytest.fixture(scope="module")
def violation(deck):
    return deck["violation"][0]


def copy_run(source, tmp_path):
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


def driver_log(folder):
    return next(folder.glob("drc_run_*.log"))


# reports and logs from the kit's deck

def test_clean_run_passes(clean):
    passed, summary, lines = antenna.judge(clean, GATE, "gate")
    assert passed and lines == []
    assert summary == "no violation of 31 rules"


def test_violations_fail_with_their_rules(violation):
    passed, summary, lines = antenna.judge(violation, GATE, "gate", status=1)
    assert not passed
    assert summary == "7 places"
    places, rules = antenna.read_report(violation / "gate_gate_antenna.lyrdb", "gate")
    assert dict(places) == {rule: 1 for rule in CUMULATIVE}
    assert rules == 31
    assert "  Ant.b_Metal1: 1 place" in lines


def test_logs_say_what_they_found(clean, violation):
    assert antenna.read_log(driver_log(clean)) is True
    assert antenna.read_log(driver_log(violation)) is False


def test_missing_report_fails(tmp_path, clean):
    run = copy_run(clean, tmp_path)
    (run / "gate_gate_antenna.lyrdb").unlink()
    with pytest.raises(antenna.AntennaError, match="no report at"):
        antenna.judge(run, GATE, "gate")


def test_missing_log_fails(tmp_path, clean):
    run = copy_run(clean, tmp_path)
    driver_log(run).unlink()
    with pytest.raises(antenna.AntennaError, match="0 driver logs"):
        antenna.judge(run, GATE, "gate")


def test_missing_deck_log_fails(tmp_path, clean):
    run = copy_run(clean, tmp_path)
    (run / "gate_gate_antenna.log").unlink()
    with pytest.raises(antenna.AntennaError, match="no deck log"):
        antenna.judge(run, GATE, "gate")


def test_garbled_report_fails(tmp_path, violation):
    run = copy_run(violation, tmp_path)
    report = run / "gate_gate_antenna.lyrdb"
    text = report.read_text()
    report.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.judge(run, GATE, "gate", status=1)


def test_report_without_items_fails(tmp_path, clean):
    run = copy_run(clean, tmp_path)
    report = run / "gate_gate_antenna.lyrdb"
    report.write_text(report.read_text().replace(" <items>\n </items>\n", ""))
    with pytest.raises(antenna.AntennaError, match="no items section"):
        antenna.judge(run, GATE, "gate")


def test_report_of_another_cell_fails(clean):
    with pytest.raises(antenna.AntennaError, match="for cell gate, not kurib_core"):
        antenna.read_report(clean / "gate_gate_antenna.lyrdb", "kurib_core")


def test_log_that_says_neither_fails(tmp_path, clean):
    run = copy_run(clean, tmp_path)
    log = driver_log(run)
    log.write_text("".join(log.read_text().splitlines(True)[:4]))
    with pytest.raises(antenna.AntennaError, match="says neither"):
        antenna.judge(run, GATE, "gate")


@pytest.mark.parametrize("log_from, report_from, note", [
    ("clean", "violation", "the log says clean, but the report holds violations"),
    ("violation", "clean", "the log reports violations that the report does not hold"),
])
def test_log_and_report_that_disagree_fail(tmp_path, deck, log_from, report_from, note):
    run = copy_run(deck[report_from][0], tmp_path)
    driver_log(run).unlink()
    shutil.copy(driver_log(deck[log_from][0]), run)
    passed, _, lines = antenna.judge(run, GATE, "gate")
    assert not passed
    assert f"  {note}" in lines


def test_nonzero_exit_fails_a_clean_report(clean):
    passed, summary, lines = antenna.judge(clean, GATE, "gate", status=2)
    assert not passed and summary == "not clean"
    assert "  run_drc.py exited with status 2" in lines


# the kit's deck on either side of Ant.b_Metal1's ratio of 200

@pytest.mark.parametrize("name, verdict", [("clean", "pass"), ("violation", "fail")])
def test_kit_deck_on_a_gate(deck, name, verdict):
    _, status, out = deck[name]
    assert status == (0 if verdict == "pass" else 1)
    assert f"antenna gate = {verdict}" in out
    assert ("Ant.b_Metal1: 1 place" in out) == (verdict == "fail")


def test_missing_layout_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "absent.gds"), "--run-dir", str(tmp_path / "runs")]) == 1
    assert "antenna absent = fail (no layout at" in capsys.readouterr().out
