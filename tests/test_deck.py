from pathlib import Path

import pytest

from kurib import deck

ROOT = Path(__file__).resolve().parents[1]


# the mode a header selects
@pytest.mark.parametrize("name, expected", [("mode_two.spice", False), ("mode_three.spice", True)])
def test_mode_from_the_included_mode_file(tmp_path, name, expected):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.2\n.include \"{ROOT / 'benches' / name}\"\n")
    assert deck.middle_on(header) is expected


def test_mode_from_a_relative_include(tmp_path):
    (tmp_path / "modes").mkdir()
    (tmp_path / "modes" / "mode.spice").write_text(".param mid_on = 1\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.include modes/mode.spice\n")
    assert deck.middle_on(header) is True


@pytest.mark.parametrize("value, expected", [("0", False), ("1", True)])
def test_mode_set_in_the_header_itself(tmp_path, value, expected):
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.2\n.PARAM mid_on = {value}\n")
    assert deck.middle_on(header) is expected


@pytest.mark.parametrize("text, match", [
    (".param vdd=1.2\n", "0 lines"),
    (".param mid_on = 1\n.param mid_on = 0\n", "2 lines"),
    (".param mid_on = 0.5\n", "neither 0 nor 1"),
    (".param mid_on = high\n", "neither 0 nor 1"),
    (".param mid_on =\n", "0 lines"),
])
def test_mode_missing_twice_or_garbled_fails(tmp_path, text, match):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(deck.DeckError, match=match):
        deck.middle_on(header)


def test_mode_set_in_the_header_and_its_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".param mid_on = 0\n.include {ROOT / 'benches' / 'mode_three.spice'}\n")
    with pytest.raises(deck.DeckError, match="2 lines"):
        deck.middle_on(header)


def test_mode_include_that_is_missing_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'mode_three.spice'}\n")
    with pytest.raises(deck.DeckError, match="0 lines"):
        deck.middle_on(header)


def test_mode_without_a_header_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no header"):
        deck.middle_on(tmp_path / "header.spice")


# figures read from a log
def test_figure_read_once():
    assert deck.figure("x\nlane3_ua = 99.5\nlane30_ua = 1\n", "lane3_ua") == 99.5


@pytest.mark.parametrize("log, match", [("b = 1\n", "0 lines"), ("a = 1\na = 2\n", "2 lines"),
                                        ("a = nope\n", "not a number")])
def test_figure_missing_twice_or_garbled_fails(log, match):
    with pytest.raises(deck.DeckError, match=match):
        deck.figure(log, "a")
