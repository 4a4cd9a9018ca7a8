import json

import numpy as np
import pytest

from ulholdcontour import kit, reference

NAMES = kit.DELAY_TABLES


# our table, no plane, with four different corners in every cell
VALUES = [[100.0, 110.0, 130.0], [120.0, 135.0, 160.0], [150.0, 170.0, 220.0]]
OURS = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
        "index_1": [1.0, 2.0, 4.0], "index_2": [10.0, 20.0, 40.0], **{name: VALUES for name in NAMES}}

# The kit's points are one on our grid, two on its lines and (3, 30), off the grid in both
# axes and in our last interval of each, where ours is the mean of 135, 160, 170 and 220.
# Each kit value is ours / (1 + error).
OURS_AT = {(1.0, 10.0): 100.0, (1.0, 30.0): 120.0, (3.0, 10.0): 135.0, (3.0, 30.0): 171.25}
KIT_ERRORS = {(1.0, 10.0): 0.10, (1.0, 30.0): 0.20, (3.0, 10.0): 0.05, (3.0, 30.0): 0.40}


def kit_tables(names=NAMES):
    index_1, index_2 = np.array([1.0, 3.0]), np.array([10.0, 30.0])
    values = np.array([[OURS_AT[(x, y)] / (1 + KIT_ERRORS[(x, y)]) for y in index_2] for x in index_1])
    return [kit.DelayTable("CLK", "rising_edge", name, index_1, index_2, values) for name in names]


def test_errors_at_the_kit_points_divide_by_the_kit_value():
    found = reference.errors(OURS, kit_tables())
    for name in NAMES:
        assert found[name] == pytest.approx([10.0, 20.0, 5.0, 40.0])


def test_median_over_every_table():
    found = reference.median_error(OURS, kit_tables())
    assert found["entries"] == 16
    assert found["median_pct"] == pytest.approx(15.0)
    assert found["tables"]["fall_transition"] == pytest.approx(15.0)


def test_off_grid_point_in_the_last_interval():
    tables = kit_tables()
    tables[0].values[1, 1] = 171.25 * 0.9
    error = reference.errors(OURS, tables)[tables[0].name][3]
    assert error == pytest.approx(0.1 * 171.25 / (171.25 * 0.9) * 100)


def test_missing_kit_table_fails():
    with pytest.raises(reference.KitReferenceError, match="rise_transition"):
        reference.errors(OURS, kit_tables([name for name in NAMES if name != "rise_transition"]))


def test_kit_point_outside_our_table_fails():
    tables = [table._replace(index_2=np.array([10.0, 41.0])) for table in kit_tables()]
    with pytest.raises(reference.KitReferenceError, match="outside"):
        reference.errors(OURS, tables)


def report(text="16.935 % (at most 10), the median of 256 entries; x is furthest, at 16.9%", value=16.93):
    figures = {} if value is None else {"kit_median_error_ff_n40C_1v95_extracted_pct": {"value": value}}
    return {"version": "1.6c", "verdict": "FAIL", "inputs": {},
            "checks": {"reference": {"status": "fail", "figures": figures,
                                     "items": [{"name": "ff_n40C_1v95/extracted", "status": "fail",
                                                "text": text}]}}}


RUN = {"date": "2026-12-22", "revision": "99d9b9b"}


def test_record_of_a_report(tmp_path):
    found = reference.record(report(), RUN, "ff_n40C_1v95")
    assert (found["median_pct"], found["bound_pct"], found["entries"]) == (16.93, 10.0, 256)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(found))
    assert reference.read_record(path, "ff_n40C_1v95")["revision"] == "99d9b9b"
    assert reference.printed(found["median_pct"]) == "16.9%"


@pytest.mark.parametrize("made", [report(value=None), report(text="16.935 %"), {"checks": {}},
                                  report(value="16.9")])
def test_record_without_its_figure_fails(made):
    with pytest.raises(reference.KitReferenceError):
        reference.record(made, RUN, "ff_n40C_1v95")


def test_record_of_another_corner_or_without_a_stamp_fails():
    with pytest.raises(reference.KitReferenceError):
        reference.record(report(), RUN, "nokit")
    with pytest.raises(reference.KitReferenceError):
        reference.record(report(), {"date": "2026-12-22"}, "ff_n40C_1v95")
