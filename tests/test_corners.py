import math

import pytest

from model.corners import CORNERS, CornerError, worst_corner


def reversed_dict(figures):
    return dict(reversed(list(figures.items())))


@pytest.mark.parametrize("build", [dict, reversed_dict])
def test_highest_wins_for_higher_whichever_is_listed_first(build):
    figures = build({"tt": 2.606, "ss_hot": 3.351, "ff_cold": 2.102, "ss_cold": 2.950})
    assert worst_corner(figures, "higher") == "ss_hot"


@pytest.mark.parametrize("build", [dict, reversed_dict])
def test_lowest_wins_for_lower_whichever_is_listed_first(build):
    figures = build({"tt": 14.31, "ss_hot": 12.80, "ff_cold": 15.90, "ss_cold": 13.40})
    assert worst_corner(figures, "lower") == "ss_hot"


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_two_corners_in_both_orders(first, second):
    order = ("a", "b")
    figures = {"a": first, "b": second}
    assert worst_corner(figures, "higher", order) == ("a" if first > second else "b")
    assert worst_corner(figures, "lower", order) == ("a" if first < second else "b")
    # the same figures with the order swapped give the same corner: the values decide, not the order
    assert worst_corner(figures, "higher", order[::-1]) == worst_corner(figures, "higher", order)
    assert worst_corner(figures, "lower", order[::-1]) == worst_corner(figures, "lower", order)


def test_a_small_difference_decides():
    figures = {"tt": 1.2842, "ss_hot": 1.2841, "ff_cold": 1.2843, "ss_cold": 1.2842}
    assert worst_corner(figures, "lower") == "ss_hot"
    assert worst_corner(figures, "higher") == "ff_cold"


def test_negative_figures():
    figures = {"tt": -14.3, "ss_hot": -12.1, "ff_cold": -13.0, "ss_cold": -11.2}
    assert worst_corner(figures, "higher") == "ss_cold"
    assert worst_corner(figures, "lower") == "tt"


@pytest.mark.parametrize("worse", ["higher", "lower"])
def test_ties_go_to_the_first_corner_of_the_order(worse):
    figures = {"ss_cold": 3.0, "ff_cold": 3.0, "ss_hot": 3.0, "tt": 3.0}
    assert worst_corner(figures, worse) == "tt"
    assert worst_corner(figures, worse, ("ss_cold", "ff_cold", "ss_hot", "tt")) == "ss_cold"


def test_a_tie_at_the_extreme_only():
    figures = {"tt": 1.0, "ss_hot": 5.0, "ff_cold": 0.0, "ss_cold": 5.0}
    assert worst_corner(figures, "higher") == "ss_hot"
    assert worst_corner(figures, "higher", ("tt", "ss_cold", "ff_cold", "ss_hot")) == "ss_cold"
    assert worst_corner(figures, "lower") == "ff_cold"


def test_default_order_is_the_locked_corners():
    assert CORNERS == ("tt", "ss_hot", "ff_cold", "ss_cold")


@pytest.mark.parametrize("bad", [math.nan, None, "high", math.inf, -math.inf, True])
@pytest.mark.parametrize("worse", ["higher", "lower"])
def test_a_nan_or_non_number_fails(bad, worse):
    figures = {"tt": 1.0, "ss_hot": bad, "ff_cold": 2.0, "ss_cold": 3.0}
    with pytest.raises(CornerError):
        worst_corner(figures, worse)


@pytest.mark.parametrize("worse", ["higher", "lower"])
def test_a_missing_corner_fails(worse):
    with pytest.raises(CornerError, match="ss_cold"):
        worst_corner({"tt": 1.0, "ss_hot": 2.0, "ff_cold": 3.0}, worse)


def test_a_corner_outside_the_order_fails():
    with pytest.raises(CornerError, match="x_ff_hot_lv"):
        worst_corner({"tt": 1.0, "ss_hot": 2.0, "ff_cold": 3.0, "ss_cold": 4.0, "x_ff_hot_lv": 9.0}, "higher")


@pytest.mark.parametrize("worse", ["worse", "max", "", None])
def test_an_unknown_direction_fails(worse):
    with pytest.raises(CornerError):
        worst_corner({"tt": 1.0, "ss_hot": 2.0, "ff_cold": 3.0, "ss_cold": 4.0}, worse)


def test_no_corners_fails():
    with pytest.raises(CornerError):
        worst_corner({}, "higher", ())
