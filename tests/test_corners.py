import math

import pytest

from lemur_quad import corners
from lemur_quad.corners import CornerError


@pytest.mark.parametrize("values", [{"tt": -4.5, "ss_cold_low": -5.2}, {"ss_cold_low": -5.2, "tt": -4.5}])
def test_floor_takes_the_least_in_either_order(values):
    assert corners.worst(values, "floor") == (-5.2, "ss_cold_low"), "floor reduction did not take the least figure"


@pytest.mark.parametrize("values", [{"tt": 2.6, "ff_cold_high": 3.1}, {"ff_cold_high": 3.1, "tt": 2.6}])
def test_ceiling_takes_the_greatest_in_either_order(values):
    assert corners.worst(values, "ceiling") == (3.1, "ff_cold_high"), "ceiling reduction did not take the greatest figure"


def test_floor_just_past_its_limit_fails():
    assert corners.meets({"tt": -6.9, "ss_hot_low": -7.0}, "floor", -7) == (True, -7.0, "ss_hot_low")
    assert corners.meets({"tt": -6.9, "ss_hot_low": -7.001}, "floor", -7) == (False, -7.001, "ss_hot_low")


def test_ceiling_just_past_its_limit_fails():
    assert corners.meets({"tt": 5.9, "ff_cold_high": 6.0}, "ceiling", 6) == (True, 6.0, "ff_cold_high")
    assert corners.meets({"tt": 5.9, "ff_cold_high": 6.001}, "ceiling", 6) == (False, 6.001, "ff_cold_high")


def test_missing_corner_fails():
    with pytest.raises(CornerError, match="no figure at ss_cold_low, ff_cold_high"):
        corners.worst({"tt": 1.0, "ss_hot_low": 2.0}, "floor", corners.SIGNOFF)


def test_empty_corner_list_fails():
    with pytest.raises(CornerError, match="no corner"):
        corners.worst({}, "ceiling")


@pytest.mark.parametrize("value", [math.nan, None, "1.0", True])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(CornerError, match="at ss_hot_low is not a number"):
        corners.worst({"tt": 1.0, "ss_hot_low": value}, "floor")


def test_unknown_sense_fails():
    with pytest.raises(CornerError, match="sense"):
        corners.worst({"tt": 1.0}, "least")


def test_minus_infinity_is_a_figure():
    assert corners.worst({"tt": -4.5, "ss_hot_low": -math.inf}, "floor") == (-math.inf, "ss_hot_low")


def test_signoff_corners_are_the_locked_four():
    assert [(c.name, c.process, c.vdd, c.temperature) for c in corners.SIGNOFF] == [
        ("tt", "tt", 1.2, 27), ("ss_hot_low", "ss", 1.08, 125), ("ss_cold_low", "ss", 1.08, -40),
        ("ff_cold_high", "ff", 1.32, -40)]


def test_grid_holds_27_points_once_each():
    points = {(c.process, c.temperature, c.vdd) for c in corners.GRID}
    assert len(corners.GRID) == len(points) == 27
    assert len({c.name for c in corners.GRID}) == 27
    assert corners.grid_name("ss", -40, 1.08) == "ss_m40c_1p08v"
