import math

import pytest

from ulholdcontour.lookup import Table

INDEX_1 = [0.01, 0.05, 0.2, 0.5]
INDEX_2 = [0.02, 0.1, 0.3, 0.9]
VALUES = [
    [1.0, 2.0, 4.0, 7.0],
    [1.5, 3.0, 5.5, 9.0],
    [2.5, 4.5, 8.0, 13.0],
    [4.0, 6.5, 11.0, 17.0],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


@pytest.fixture
def thesis_table():
    return Table([0.1, 0.3], [0.35, 1.43], [[0.1937, 0.7280], [0.2327, 0.7676]])


def test_thesis_interpolation_example(thesis_table):
    assert round(thesis_table.lookup(0.15, 1.16), 4) == 0.6043


def test_thesis_extrapolation_example(thesis_table):
    assert round(thesis_table.lookup(0.05, 1.7), 4) == 0.8516


def test_grid_points_return_table_entries(table):
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert table.lookup(x, y) == pytest.approx(VALUES[row][column], abs=1e-12)


def test_point_in_first_interval_of_both_axes(table):
    expected = 0.75 * 0.75 * 1.0 + 0.75 * 0.25 * 2.0 + 0.25 * 0.75 * 1.5 + 0.25 * 0.25 * 3.0
    assert table.lookup(0.02, 0.04) == pytest.approx(expected)
    assert expected == pytest.approx(1.40625)


def test_point_in_last_interval_of_both_axes(table):
    expected = 0.25 * 0.25 * 8.0 + 0.25 * 0.75 * 13.0 + 0.75 * 0.25 * 11.0 + 0.75 * 0.75 * 17.0
    assert table.lookup(0.425, 0.75) == pytest.approx(expected)
    assert expected == pytest.approx(14.5625)


def test_below_index_1_extrapolates_from_first_interval(table):
    assert table.lookup(0.0, 0.1) == pytest.approx(1.25 * 2.0 - 0.25 * 3.0)


def test_above_index_1_extrapolates_from_last_interval(table):
    assert table.lookup(0.8, 0.1) == pytest.approx(-1.0 * 4.5 + 2.0 * 6.5)


def test_below_index_2_extrapolates_from_first_interval(table):
    assert table.lookup(0.05, 0.0) == pytest.approx(1.25 * 1.5 - 0.25 * 3.0)


def test_above_index_2_extrapolates_from_last_interval(table):
    assert table.lookup(0.05, 1.2) == pytest.approx(-0.5 * 5.5 + 1.5 * 9.0)


def test_beyond_both_axes_extrapolates_from_last_cell(table):
    expected = 0.25 * 8.0 - 0.75 * 13.0 - 0.75 * 11.0 + 2.25 * 17.0
    assert table.lookup(0.65, 1.2) == pytest.approx(expected)
    assert expected == pytest.approx(22.25)


def test_inside_includes_edges_and_excludes_outside(table):
    assert table.inside(0.01, 0.02)
    assert table.inside(0.5, 0.9)
    assert table.inside(0.3, 0.5)
    assert not table.inside(0.009, 0.5)
    assert not table.inside(0.51, 0.5)
    assert not table.inside(0.3, 0.019)
    assert not table.inside(0.3, 0.91)


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        ([0.01, 0.01, 0.2, 0.5], INDEX_2, VALUES),
        ([0.5, 0.2, 0.05, 0.01], INDEX_2, VALUES),
        (INDEX_1, [0.02, 0.1, 0.09, 0.9], VALUES),
        ([0.01], [0.02], [[1.0]]),
        ([0.01, 0.05], [0.02], [[1.0], [2.0]]),
        (INDEX_1, INDEX_2, VALUES[:3]),
        (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
        (INDEX_1, INDEX_2, VALUES[:3] + [[4.0, 6.5, 11.0]]),
        (INDEX_1, INDEX_2, VALUES[:3] + [[4.0, 6.5, math.nan, 17.0]]),
        ([0.01, math.nan, 0.2, 0.5], INDEX_2, VALUES),
        (INDEX_1, INDEX_2, VALUES[:3] + [[4.0, 6.5, "x", 17.0]]),
        ([[0.01, 0.05], [0.2, 0.5]], INDEX_2, VALUES),
    ],
)
def test_garbled_table_is_rejected(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


@pytest.mark.parametrize("x, y", [(math.nan, 0.1), (0.1, math.nan), (None, 0.1), ("a", 0.1)])
def test_garbled_lookup_point_is_rejected(table, x, y):
    with pytest.raises(ValueError):
        table.lookup(x, y)
