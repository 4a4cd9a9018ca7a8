import math

import pytest

from ulholdcontour.kitcompare import KitPoint, compare, median_judge, score_point
from ulholdcontour.lookup import Table

DATA = [10e-12, 100e-12, 500e-12]
CLOCK = [10e-12, 200e-12, 1000e-12]
OURS = [
    [-30e-12, -10e-12, 40e-12],
    [-25e-12, -5e-12, 55e-12],
    [-15e-12, 20e-12, 90e-12],
]


@pytest.fixture
def ours():
    return Table(DATA, CLOCK, OURS)


def transposed(values):
    return [list(column) for column in zip(*values)]


def point(score):
    return KitPoint(100e-12, 200e-12, 0.0, 0.0, score, "relative")


def test_negative_kit_value_above_20ps_is_relative():
    score, kind = score_point(-30e-12, -25e-12)
    assert kind == "relative"
    assert score == pytest.approx(5e-12 / 25e-12 * 100.0)


def test_negative_kit_value_below_20ps_is_absolute():
    score, kind = score_point(-12e-12, -15e-12)
    assert kind == "absolute"
    assert score == pytest.approx(3e-12 / 10e-12 * 10.0)


def test_kit_value_of_exactly_20ps_is_absolute():
    assert score_point(25e-12, 20e-12)[1] == "absolute"
    assert score_point(-25e-12, -20e-12)[1] == "absolute"


def test_absolute_error_of_10ps_scores_the_bound():
    assert score_point(14e-12, 4e-12)[0] == pytest.approx(10.0)
    assert score_point(14e-12, 4e-12, bound_pct=5.0)[0] == pytest.approx(5.0)


def test_hand_calculated_relative_score():
    score, _ = score_point(43.7e-12, 38e-12)
    assert score == pytest.approx(15.0)


def test_default_bound_is_ten_percent():
    assert score_point(-10e-12, -13e-12)[0] == pytest.approx(3.0)


def test_median_just_under_bound_passes():
    verdict = median_judge([point(2.0), point(9.99), point(40.0)], 10.0)
    assert verdict.passed
    assert verdict.median == pytest.approx(9.99)
    assert verdict.count == 3


def test_median_just_past_bound_fails():
    verdict = median_judge([point(2.0), point(10.01), point(40.0)], 10.0)
    assert not verdict.passed
    assert verdict.median == pytest.approx(10.01)


def test_kit_table_equal_to_ours_scores_zero(ours):
    records = compare(ours, CLOCK, DATA, transposed(OURS))
    assert len(records) == 9
    assert all(record.score == pytest.approx(0.0, abs=1e-9) for record in records)
    assert median_judge(records, 10.0).passed


def test_kit_axes_are_swapped_before_lookup(ours):
    kit_index_1 = [200e-12, 1000e-12]
    kit_index_2 = [100e-12, 500e-12]
    kit_values = [[-5e-12, 20e-12], [55e-12, 90e-12]]
    records = compare(ours, kit_index_1, kit_index_2, kit_values)

    by_point = {(record.data_transition, record.clock_transition): record for record in records}
    assert by_point[(500e-12, 200e-12)].ours == pytest.approx(20e-12)
    assert by_point[(500e-12, 200e-12)].kit == pytest.approx(20e-12)
    assert by_point[(100e-12, 1000e-12)].ours == pytest.approx(55e-12)
    assert by_point[(100e-12, 1000e-12)].kit == pytest.approx(55e-12)
    assert all(record.score == pytest.approx(0.0, abs=1e-9) for record in records)


def test_kit_table_in_our_orientation_fails_on_a_square_grid():
    points = [10e-12, 100e-12, 500e-12]
    square = Table(points, points, OURS)
    right = median_judge(compare(square, points, points, transposed(OURS)))
    wrong = median_judge(compare(square, points, points, OURS))
    assert right.median == pytest.approx(0.0, abs=1e-9)
    assert not wrong.passed


def test_kit_point_outside_our_table_fails(ours):
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 1500e-12], [10e-12, 100e-12], [[0.0, 0.0], [0.0, 0.0]])
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 200e-12], [5e-12, 100e-12], [[0.0, 0.0], [0.0, 0.0]])


def test_kit_clock_range_is_checked_against_our_clock_axis(ours):
    compare(ours, [10e-12, 1000e-12], [10e-12, 500e-12], [[0.0, 0.0], [0.0, 0.0]])
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 500e-12], [10e-12, 1000e-12], [[0.0, 0.0], [0.0, 0.0]])


@pytest.mark.parametrize(
    "ours_value, kit_value, bound",
    [
        (None, 10e-12, 10.0),
        (10e-12, None, 10.0),
        (math.nan, 10e-12, 10.0),
        (10e-12, math.nan, 10.0),
        (10e-12, 10e-12, math.nan),
        (10e-12, 10e-12, 0.0),
    ],
)
def test_missing_or_nan_score_input_raises(ours_value, kit_value, bound):
    with pytest.raises(ValueError):
        score_point(ours_value, kit_value, bound)


def test_nan_or_misshapen_kit_table_raises(ours):
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 200e-12], [10e-12, 100e-12], [[0.0, math.nan], [0.0, 0.0]])
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 200e-12], [10e-12, 100e-12], [[0.0, 0.0]])
    with pytest.raises(ValueError):
        compare(ours, [10e-12, 200e-12], [10e-12, None], [[0.0, 0.0], [0.0, 0.0]])


def test_empty_or_nan_scores_raise():
    with pytest.raises(ValueError):
        median_judge([], 10.0)
    with pytest.raises(ValueError):
        median_judge([point(1.0), point(math.nan)], 10.0)
