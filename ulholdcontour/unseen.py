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


def judge(records, limit):
    limit = _limit(limit)
    largest = worst(records)
    return Verdict(abs(largest.error) <= limit, largest, limit)


def refine(index, records, limit, axis):
    index = as_index(index)
    limit = _limit(limit)
    if axis not in (0, 1):
        raise ValueError(f"axis must be 0 or 1, got {axis!r}")

    inserted = set()
    for record in records:
        if abs(as_number(record.error, "error")) <= limit:
            continue
        point = record.x if axis == 0 else record.y
        high = int(np.searchsorted(index, point, side="right"))
        if not 0 < high < len(index) or index[high - 1] == point:
            raise ValueError(f"failing point {point!r} is not inside an interval of the index")
        inserted.add(float((index[high - 1] + index[high]) / 2))

    return sorted(set(index.tolist()) | inserted)
