import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.worst import nearest_edge, worst


@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([1.5, 2.5], "max", (2.5, 1)),
        ([2.5, 1.5], "max", (2.5, 0)),
        ([1.5, 2.5], "min", (1.5, 0)),
        ([2.5, 1.5], "min", (1.5, 1)),
        ([-3.0, 7.0, 5.0], "max", (7.0, 1)),
        ([-3.0, 7.0, 5.0], "min", (-3.0, 0)),
        (np.array([42.0]), "min", (42.0, 0)),
    ],
)
def test_worst(values, sense, expected):
    assert worst(values, sense) == expected


def test_worst_returns_plain_numbers():
    value, index = worst(np.array([1.0, 4.0]), "max")
    assert type(value) is float and type(index) is int


@pytest.mark.parametrize(
    "values, sense",
    [([], "max"), ([1.0, np.nan, 3.0], "max"), ([1.0, np.nan], "min"), ([1.0, np.inf], "max"), ([1.0, 2.0], "worst"), (["a"], "max")],
    ids=["empty", "nan max", "nan min", "inf", "sense", "text"],
)
def test_worst_bad_input(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)


@pytest.mark.parametrize(
    "values, expected",
    [
        ([242.1, 390.0], (390.0, 1)),
        ([390.0, 242.1], (390.0, 0)),
        ([160.0, 242.1], (160.0, 0)),
        ([242.1, 160.0], (160.0, 1)),
        ([100.0, 300.0], (100.0, 0)),
    ],
)
def test_nearest_edge_picks_the_least_margin(values, expected):
    assert nearest_edge(values, 150.0, 400.0) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan]], ids=["empty", "nan"])
def test_nearest_edge_bad_input(values):
    with pytest.raises(MeasureError):
        nearest_edge(values, 150.0, 400.0)


def test_nearest_edge_limits_in_order():
    with pytest.raises(MeasureError):
        nearest_edge([200.0], 400.0, 150.0)
