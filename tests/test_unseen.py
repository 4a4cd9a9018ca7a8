import math

import pytest

from ulholdcontour.lookup import Table
from ulholdcontour.unseen import Record, centres, errors, judge, refine_grid, worst

LIMIT = 5e-12
INDEX_1 = [10e-12, 50e-12, 250e-12]
INDEX_2 = [20e-12, 100e-12, 500e-12]
VALUES = [
    [30e-12, 45e-12, 90e-12],
    [35e-12, 52e-12, 110e-12],
    [60e-12, 80e-12, 150e-12],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def record(error, x=30e-12, y=60e-12):
    return Record(x, y, 50e-12 + error, 50e-12, error)


def test_centres_are_midpoints_of_every_cell_including_the_last():
    points = centres(INDEX_1, INDEX_2)
    assert [x for x, _ in points] == pytest.approx([30e-12, 30e-12, 150e-12, 150e-12])
    assert [y for _, y in points] == pytest.approx([60e-12, 300e-12, 60e-12, 300e-12])


def test_centres_lie_off_the_grid_in_both_axes():
    for x, y in centres(INDEX_1, INDEX_2):
        assert x not in INDEX_1
        assert y not in INDEX_2


def test_errors_are_lookup_minus_measured(table):
    x, y = 150e-12, 300e-12
    predicted = (52e-12 + 110e-12 + 80e-12 + 150e-12) / 4
    records = errors(table, [(x, y, 90e-12)])
    assert records[0].lookup == pytest.approx(predicted)
    assert records[0].measured == 90e-12
    assert records[0].error == pytest.approx(predicted - 90e-12)


def test_error_just_past_limit_fails(table):
    x, y = 150e-12, 300e-12
    measured = table.lookup(x, y) - 5.01e-12
    verdict = judge(errors(table, [(x, y, measured)]), LIMIT)
    assert not verdict.passed
    assert verdict.limit == LIMIT


def test_error_just_under_limit_passes(table):
    x, y = 150e-12, 300e-12
    measured = table.lookup(x, y) - 4.99e-12
    verdict = judge(errors(table, [(x, y, measured)]), LIMIT)
    assert verdict.passed
    assert verdict.worst.error == pytest.approx(4.99e-12)


def test_limit_comes_from_the_caller():
    records = [record(4e-12)]
    assert judge(records, 5e-12).passed
    assert not judge(records, 3e-12).passed


def test_worst_ignores_record_order():
    small, large = record(2e-12), record(4e-12, x=150e-12)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_negative_error_larger_in_magnitude_wins():
    positive, negative = record(3e-12), record(-4e-12, x=150e-12)
    assert worst([positive, negative]) is negative
    assert not judge([positive, negative], 3.5e-12).passed


def test_tie_goes_to_first_record():
    first, second = record(3e-12), record(-3e-12, x=150e-12)
    assert worst([first, second]) is first


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "fast"])
def test_missing_or_garbled_measurement_raises(table, value):
    with pytest.raises(ValueError):
        errors(table, [(30e-12, 60e-12, 40e-12), (150e-12, 300e-12, value)])


def test_empty_measurement_list_raises(table):
    with pytest.raises(ValueError):
        errors(table, [])
    with pytest.raises(ValueError):
        judge([], LIMIT)


def test_measurement_outside_table_raises(table):
    with pytest.raises(ValueError):
        errors(table, [(300e-12, 60e-12, 40e-12)])


def test_nan_error_in_record_raises():
    with pytest.raises(ValueError):
        judge([record(1e-12), record(math.nan)], LIMIT)


@pytest.mark.parametrize("limit", [None, math.nan, 0.0, -5e-12])
def test_bad_limit_raises(limit):
    with pytest.raises(ValueError):
        judge([record(1e-12)], limit)


def test_garbled_index_for_centres_raises():
    with pytest.raises(ValueError):
        centres([10e-12, 10e-12], INDEX_2)
    with pytest.raises(ValueError):
        centres(INDEX_1, [20e-12])


def test_refine_grid_splits_only_the_bending_axis():
    xs = [0.0, 1.0, 2.0, 3.0]
    ys = [0.0, 1.0, 2.0]
    table = Table(xs, ys, [[x * x * 8e-12 + y * 1e-12 for y in ys] for x in xs])
    measured = [(x, y, x * x * 8e-12 + y * 1e-12) for x, y in centres(xs, ys)]
    records = errors(table, measured)
    new_x, new_y = refine_grid(table, records, 1e-12)
    assert new_x == [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    assert new_y == ys


def test_refine_grid_splits_both_axes_where_both_bend():
    xs = [0.0, 1.0, 2.0]
    ys = [0.0, 1.0, 2.0]
    function = lambda x, y: (x * x + y * y) * 8e-12
    table = Table(xs, ys, [[function(x, y) for y in ys] for x in xs])
    records = errors(table, [(x, y, function(x, y)) for x, y in centres(xs, ys)])
    new_x, new_y = refine_grid(table, records, 1e-12)
    assert new_x == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert new_y == [0.0, 0.5, 1.0, 1.5, 2.0]


def test_refine_grid_rejects_a_point_outside_the_table():
    table = Table([0.0, 1.0], [0.0, 1.0], [[0.0, 1e-12], [2e-12, 4e-12]])
    with pytest.raises(ValueError):
        refine_grid(table, [Record(2.0, 0.5, 0.0, 1e-11, -1e-11)], 1e-12)


def crease_table():
    # values set by state 0 in the first row and by state 1 in the second
    return Table([0.0, 1.0], [0.0, 1.0], [[0.0, 0.0], [0.0, 10e-12]])


def failing_centre():
    return [Record(0.5, 0.5, 2.5e-12, -5e-12, 7.5e-12)]


def test_refine_grid_splits_both_axes_of_a_cell_set_by_two_states():
    table = crease_table()
    assert refine_grid(table, failing_centre(), 5e-12, [[0, 0], [1, 1]]) == ([0.0, 0.5, 1.0], [0.0, 0.5, 1.0])


def test_refine_grid_with_one_setting_state_splits_as_without():
    table = Table([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [40e-12, 40e-12, 40e-12]])
    records = [Record(1.5, 0.5, 0.0, -6e-12, 6e-12)]
    same = [[0, 0, 0]] * 3
    assert refine_grid(table, records, 5e-12, same) == refine_grid(table, records, 5e-12)
    assert refine_grid(table, records, 5e-12, same) == ([0.0, 1.0, 1.5, 2.0], [0.0, 1.0, 2.0])
    # a state change at corners of a cell that passes splits nothing
    passing = [Record(1.5, 0.5, 0.0, -4.9e-12, 4.9e-12)]
    assert refine_grid(table, passing, 5e-12, [[0, 1, 0]] * 3) == ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])


@pytest.mark.parametrize("setters", [[[0, 0]], [[0, 0], [0]], [[0, None], [1, 1]]])
def test_refine_grid_refuses_setters_that_do_not_fit(setters):
    with pytest.raises(ValueError):
        refine_grid(crease_table(), failing_centre(), 5e-12, setters)
