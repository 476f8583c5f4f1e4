import math

import pytest

from measure import MeasureError
from measure.worst import lowest


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_in_both_orders(order):
    figures = dict(list({"tt": 5.71, "fast_cold": 5.32, "slow_hot": 6.08}.items())[::order])
    assert lowest(figures) == ("fast_cold", 5.32)


def test_lowest_takes_negative_values():
    assert lowest({"tt": 1.2, "fast_cold": -0.65}) == ("fast_cold", -0.65)


def test_tuple_names():
    figures = {("tt", "0.8"): 5.71, ("fast_cold", "0.8"): 5.32, ("fast_cold", "1.2"): 11.4}
    assert lowest(figures) == (("fast_cold", "0.8"), 5.32)


def test_single_figure():
    assert lowest({"tt": 3.0}) == ("tt", 3.0)


def test_shared_lowest_raises():
    with pytest.raises(MeasureError):
        lowest({"tt": 5.0, "fast_cold": 5.0, "slow_hot": 6.0})


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": None}, {"tt": "x", "slow_hot": 2.0}])
def test_missing_or_garbled_raises(figures):
    with pytest.raises(MeasureError):
        lowest(figures)
