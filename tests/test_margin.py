import math

import pytest

from kurib import margin


def test_worst_margin_known_answer():
    fingers = {"x1": (0.300, 0.250), "x2": (0.280, 0.300), "x3": (0.310, 0.305)}
    assert margin.worst_margin_mv(fingers) == (pytest.approx(-20.0), "x2")


def test_worst_margin_in_either_order():
    first = {"x1": (0.300, 0.290), "x2": (0.300, 0.270)}
    second = dict(reversed(list(first.items())))
    assert margin.worst_margin_mv(first) == (pytest.approx(10.0), "x1")
    assert margin.worst_margin_mv(second) == (pytest.approx(10.0), "x1")


@pytest.mark.parametrize("fingers", [{}, {"x1": (0.3,)}, {"x1": (0.3, math.nan)}, {"x1": ("0.3", 0.2)},
                                     {"x1": (0.3, 0.0)}, {"x1": (-0.1, 0.2)}])
def test_garbled_fingers_fail(fingers):
    with pytest.raises(margin.MarginError):
        margin.worst_margin_mv(fingers)
