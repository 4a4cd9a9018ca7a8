"""Score our constraint table against the kit's shipped table at the kit's own index points."""

from dataclasses import dataclass

import numpy as np

from ulholdcontour.lookup import Table, as_number

RELATIVE_ABOVE = 20e-12
ABSOLUTE_SCALE = 10e-12


@dataclass(frozen=True)
class KitPoint:
    data_transition: float
    clock_transition: float
    ours: float
    kit: float
    score: float
    kind: str


@dataclass(frozen=True)
class MedianVerdict:
    passed: bool
    median: float
    count: int


def _bound(bound_pct):
    bound_pct = as_number(bound_pct, "bound_pct")
    if bound_pct <= 0:
        raise ValueError(f"bound_pct must be positive, got {bound_pct!r}")
    return bound_pct


def score_point(ours, kit, bound_pct=10.0):
    ours = as_number(ours, "ours")
    kit = as_number(kit, "kit")
    bound_pct = _bound(bound_pct)

    # A percentage of a kit value of 20 ps or less is mostly noise. We score the
    # absolute error there instead and scale it so that 10 ps lands on the bound.
    if abs(kit) > RELATIVE_ABOVE:
        return abs(ours - kit) / abs(kit) * 100.0, "relative"
    return abs(ours - kit) / ABSOLUTE_SCALE * bound_pct, "absolute"


def compare(our_table, kit_index_1, kit_index_2, kit_values, bound_pct=10.0):
    kit = Table(kit_index_1, kit_index_2, kit_values)
    bound_pct = _bound(bound_pct)

    # Note that the kit template vio_3_3_1 has the clock on index_1 and the data
    # on index_2. Our tables are the other way round.
    records = []
    for row, clock in enumerate(kit.index_1):
        for column, data in enumerate(kit.index_2):
            if not our_table.inside(data, clock):
                raise ValueError(
                    f"kit point (data {data!r}, clock {clock!r}) lies outside our table"
                )
            ours = our_table.lookup(data, clock)
            expected = float(kit.values[row, column])
            score, kind = score_point(ours, expected, bound_pct)
            records.append(KitPoint(float(data), float(clock), ours, expected, score, kind))
    return records


def median_judge(records, bound_pct=10.0):
    bound_pct = _bound(bound_pct)
    if not records:
        raise ValueError("no kit points to judge")

    scores = [as_number(record.score, "score") for record in records]
    median = float(np.median(scores))
    return MedianVerdict(median <= bound_pct, median, len(scores))
