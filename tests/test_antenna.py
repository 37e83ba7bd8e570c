import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
# the kit deck's own run folders for the gate of tests/cases/antenna_layouts.py with a 3.5 um plate
# (ratio 188) and a 3.7 um plate (ratio 211)
CLEAN = Path(__file__).parent / "fixtures" / "antenna_clean"
VIOLATION = Path(__file__).parent / "fixtures" / "antenna_violation"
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


def copy_run(source, tmp_path):
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


def driver_log(folder):
    return next(folder.glob("drc_run_*.log"))


# reports and logs from the kit's deck

def test_clean_run_passes():
    passed, summary, lines = antenna.judge(CLEAN, GATE, "gate")
    assert passed and lines == []
    assert summary == "no violation of 31 rules"


def test_violations_fail_with_their_rules():
    passed, summary, lines = antenna.judge(VIOLATION, GATE, "gate", status=1)
    assert not passed
    assert summary == "7 places"
    places, rules = antenna.read_report(VIOLATION / "gate_gate_antenna.lyrdb", "gate")
    assert dict(places) == {rule: 1 for rule in CUMULATIVE}
    assert rules == 31
    assert "  Ant.b_Metal1: 1 place" in lines


def test_logs_say_what_they_found():
    assert antenna.read_log(driver_log(CLEAN)) is True
    assert antenna.read_log(driver_log(VIOLATION)) is False


def test_missing_report_fails(tmp_path):
    run = copy_run(CLEAN, tmp_path)
    (run / "gate_gate_antenna.lyrdb").unlink()
    with pytest.raises(antenna.AntennaError, match="no report at"):
        antenna.judge(run, GATE, "gate")


def test_missing_log_fails(tmp_path):
    run = copy_run(CLEAN, tmp_path)
    driver_log(run).unlink()
    with pytest.raises(antenna.AntennaError, match="0 driver logs"):
        antenna.judge(run, GATE, "gate")


def test_missing_deck_log_fails(tmp_path):
    run = copy_run(CLEAN, tmp_path)
    (run / "gate_gate_antenna.log").unlink()
    with pytest.raises(antenna.AntennaError, match="no deck log"):
        antenna.judge(run, GATE, "gate")


def test_garbled_report_fails(tmp_path):
    run = copy_run(VIOLATION, tmp_path)
    report = run / "gate_gate_antenna.lyrdb"
    text = report.read_text()
    report.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.judge(run, GATE, "gate", status=1)


def test_report_without_items_fails(tmp_path):
    run = copy_run(CLEAN, tmp_path)
    report = run / "gate_gate_antenna.lyrdb"
    report.write_text(report.read_text().replace(" <items>\n </items>\n", ""))
    with pytest.raises(antenna.AntennaError, match="no items section"):
        antenna.judge(run, GATE, "gate")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError, match="for cell gate, not kurib_core"):
        antenna.read_report(CLEAN / "gate_gate_antenna.lyrdb", "kurib_core")


def test_log_that_says_neither_fails(tmp_path):
    run = copy_run(CLEAN, tmp_path)
    log = driver_log(run)
    log.write_text("".join(log.read_text().splitlines(True)[:4]))
    with pytest.raises(antenna.AntennaError, match="says neither"):
        antenna.judge(run, GATE, "gate")


@pytest.mark.parametrize("log_from, report_from, note", [
    (CLEAN, VIOLATION, "the log says clean, but the report holds violations"),
    (VIOLATION, CLEAN, "the log reports violations that the report does not hold"),
])
def test_log_and_report_that_disagree_fail(tmp_path, log_from, report_from, note):
    run = copy_run(report_from, tmp_path)
    driver_log(run).unlink()
    shutil.copy(driver_log(log_from), run)
    passed, _, lines = antenna.judge(run, GATE, "gate")
    assert not passed
    assert f"  {note}" in lines


def test_nonzero_exit_fails_a_clean_report():
    passed, summary, lines = antenna.judge(CLEAN, GATE, "gate", status=2)
    assert not passed and summary == "not clean"
    assert "  run_drc.py exited with status 2" in lines


# the kit's deck on either side of Ant.b_Metal1's ratio of 200

@pytest.mark.parametrize("plate_um, verdict", [(3.5, "pass"), (3.7, "fail")])
def test_kit_deck_on_a_gate(tmp_path, capsys, plate_um, verdict):
    gds = layouts.gate(tmp_path / "gate.gds", plate_um)
    status = antenna.main([str(gds), "--run-dir", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert status == (0 if verdict == "pass" else 1)
    assert f"antenna gate = {verdict}" in out
    assert ("Ant.b_Metal1: 1 place" in out) == (verdict == "fail")


def test_missing_layout_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "absent.gds"), "--run-dir", str(tmp_path / "runs")]) == 1
    assert "antenna absent = fail (no layout at" in capsys.readouterr().out
