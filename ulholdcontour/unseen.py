"""Unseen-point gate: the table must predict its own grid-cell centres within a limit."""

from dataclasses import dataclass

import numpy as np

from ulholdcontour.lookup import as_index, as_number


@dataclass(frozen=True)
class Record:
    x: float
    y: float
    lookup: float
    measured: float
    error: float


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst: Record
    limit: float
    # the refinement round that gave this verdict, 0 for the first grid
    rounds: int = 0


def _midpoints(index):
    return (index[:-1] + index[1:]) / 2


def _limit(limit):
    limit = as_number(limit, "limit")
    if limit <= 0:
        raise ValueError(f"limit must be positive, got {limit!r}")
    return limit


def centres(index_1, index_2):
    xs = _midpoints(as_index(index_1, "index_1"))
    ys = _midpoints(as_index(index_2, "index_2"))
    return [(float(x), float(y)) for x in xs for y in ys]


def errors(table, measured):
    if not measured:
        raise ValueError("no measured points")

    records = []
    for x, y, value in measured:
        value = as_number(value, f"measured value at ({x!r}, {y!r})")
        if not table.inside(x, y):
            raise ValueError(f"measured point ({x!r}, {y!r}) lies outside the table")
        predicted = table.lookup(x, y)
        records.append(Record(float(x), float(y), predicted, value, predicted - value))
    return records


def worst(records):
    if not records:
        raise ValueError("no records")
    for record in records:
        as_number(record.error, f"error at ({record.x!r}, {record.y!r})")
    return max(records, key=lambda record: abs(record.error))


def judge(records, limit, rounds=0):
    limit = _limit(limit)
    largest = worst(records)
    return Verdict(abs(largest.error) <= limit, largest, limit, rounds)


def curvature(table, i, j, axis):
    """Linear-interpolation error expected at the middle of interval i (or j).

    A parabola through three neighbouring grid values gives it as the second
    divided difference times h^2 / 4; we take the larger of the two triples
    that hold the interval, on both edges of the grid cell.
    """
    index = table.index_1 if axis == 0 else table.index_2
    values = np.asarray(table.values) if axis == 0 else np.asarray(table.values).T
    other = j if axis == 0 else i
    at = i if axis == 0 else j
    step = index[at + 1] - index[at]
    estimates = [0.0]
    for start in (at - 1, at):
        if start < 0 or start + 2 >= len(index):
            continue
        x = index[start:start + 3]
        for line in (other, other + 1):
            f = values[start:start + 3, line]
            divided = ((f[2] - f[1]) / (x[2] - x[1]) - (f[1] - f[0]) / (x[1] - x[0])) / (x[2] - x[0])
            estimates.append(abs(divided) * step * step / 4)
    return max(estimates)


def refine_grid(table, records, limit, setters=None):
    """New indices with the failing cells split along the axis that bends.

    An axis is split where its own curvature estimate is at least half of the
    larger one, so a cell that bends in one direction only grows in that one.
    A table over side states is the greatest of the states' values and creases
    where the state that sets it changes, a line which splits along one axis
    do not follow; so where setters (the state that set each grid value, indexed
    as the table's values) are given, a failing cell whose four corners were
    set by more than one state has both of its intervals split.
    """
    limit = _limit(limit)
    index_1, index_2 = list(table.index_1), list(table.index_2)
    if setters is not None:
        if len(setters) != len(index_1) or any(len(row) != len(index_2) for row in setters):
            raise ValueError("setters do not match the table's grid")
        if any(state is None for row in setters for state in row):
            raise ValueError("a grid value has no setting state")
    new_1, new_2 = set(), set()
    for record in records:
        if abs(as_number(record.error, "error")) <= limit:
            continue
        i = int(np.searchsorted(table.index_1, record.x)) - 1
        j = int(np.searchsorted(table.index_2, record.y)) - 1
        if not (0 <= i < len(index_1) - 1 and 0 <= j < len(index_2) - 1):
            raise ValueError(f"failing point ({record.x!r}, {record.y!r}) is outside the table")
        mixed = setters is not None and len({setters[a][b] for a in (i, i + 1) for b in (j, j + 1)}) > 1
        bend_1 = curvature(table, i, j, 0)
        bend_2 = curvature(table, i, j, 1)
        larger = max(bend_1, bend_2)
        if mixed or larger == 0 or bend_1 >= larger / 2:
            new_1.add(float((index_1[i] + index_1[i + 1]) / 2))
        if mixed or larger == 0 or bend_2 >= larger / 2:
            new_2.add(float((index_2[j] + index_2[j + 1]) / 2))
    return sorted(set(index_1) | new_1), sorted(set(index_2) | new_2)
