"""Two-dimensional NLDM table lookup, as in "Timing abstraction of custom macros", section 2.3."""

from dataclasses import dataclass
import math

import numpy as np


def as_index(points, name="index"):
    try:
        index = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error

    if index.ndim != 1 or index.size < 2:
        raise ValueError(f"{name} needs at least 2 points in one axis")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} contains a non-finite value")
    if not np.all(np.diff(index) > 0):
        raise ValueError(f"{name} is not strictly increasing")
    return index


def as_number(value, name="value"):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error

    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _bracket(index, point):
    low = int(np.searchsorted(index, point, side="right")) - 1
    low = min(max(low, 0), len(index) - 2)
    return low, low + 1


@dataclass(frozen=True, eq=False)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        index_1 = as_index(self.index_1, "index_1")
        index_2 = as_index(self.index_2, "index_2")
        try:
            values = np.asarray(self.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError("values are not a rectangular table of numbers") from error

        if values.shape != (len(index_1), len(index_2)):
            raise ValueError(
                f"values have shape {values.shape}, expected {(len(index_1), len(index_2))}"
            )
        if not np.all(np.isfinite(values)):
            raise ValueError("values contain a non-finite entry")

        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", values)

    def inside(self, x, y):
        x = as_number(x, "x")
        y = as_number(y, "y")
        return bool(
            self.index_1[0] <= x <= self.index_1[-1]
            and self.index_2[0] <= y <= self.index_2[-1]
        )

    def lookup(self, x, y):
        x0 = as_number(x, "x")
        y0 = as_number(y, "y")

        # Points outside the table keep the end interval, so the same formula extrapolates
        i1, i2 = _bracket(self.index_1, x0)
        j1, j2 = _bracket(self.index_2, y0)
        x1, x2 = self.index_1[i1], self.index_1[i2]
        y1, y2 = self.index_2[j1], self.index_2[j2]

        x20 = (x2 - x0) / (x2 - x1)
        x01 = (x0 - x1) / (x2 - x1)
        y20 = (y2 - y0) / (y2 - y1)
        y01 = (y0 - y1) / (y2 - y1)

        table = self.values
        return float(
            x20 * y20 * table[i1, j1]
            + x20 * y01 * table[i1, j2]
            + x01 * y20 * table[i2, j1]
            + x01 * y01 * table[i2, j2]
        )
