from pathlib import Path

import pytest

from kurib import gradient, netlist

CASES = Path(__file__).parent / "cases"


# the stack count from the configuration's command line
def test_stack_count_from_the_command_line():
    assert gradient.stack_arguments(argv=["--stacks", "11"]).stacks == 11


@pytest.mark.parametrize("argv", [[], ["--stacks"], ["--stacks", "eleven"], ["--stacks", "0"], ["--stacks", "-11"]])
def test_missing_or_garbled_stack_count_fails(argv):
    with pytest.raises(SystemExit) as stop:
        gradient.stack_arguments(argv=argv)
    assert stop.value.code == 2


def test_core_stacks_take_the_count_given():
    stacks = gradient.core_stacks(CASES / "core_extracted_eleven.spice", 11)
    assert [s.drain for s in stacks][4:7] == ["out3", "dm", "out4"]
    with pytest.raises(netlist.NetlistError, match="11 stacks, not 10"):
        gradient.core_stacks(CASES / "core_extracted_eleven.spice", 10)
    with pytest.raises(netlist.NetlistError, match="holds no kurib_core"):
        gradient.core_stacks(CASES / "top_direct_feedback.spice", 11)


def test_core_path_in_the_top_level():
    assert gradient.core_path(CASES / "top_with_middle.spice") == "xdut.xcore"


def test_lane_body_alters_before_its_operating_point():
    lines = gradient.lane_body(["alter @n.xdut.xcore.x1.nsg13_lv_nmos[delvto] = 0.011"], ["echo done"]).splitlines()
    assert lines.index("alter @n.xdut.xcore.x1.nsg13_lv_nmos[delvto] = 0.011") < lines.index("op")
    reads = [k for k, line in enumerate(lines) if line.startswith("echo \"lane")]
    assert len(reads) == 8 and lines.index("op") < reads[0] and reads[-1] < lines.index("echo done")
    assert lines[-1] == ".endc"
