import json

import pytest

from ulholdcontour import summary

PS = 1e-12


def contour_file(tmp_path, least_knee=(80e-12, 10e-12), worst_at=(1.5e-9, 0.01e-9)):
    folder = tmp_path / "tables" / "c" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1"
    folder.mkdir(parents=True)
    entry = {"grid": True, "collapsed": False}
    least = {**entry, "data_slew": 0.01e-9, "clock_slew": 0.01e-9, "pair": [73.3e-12, -3.0e-12],
             "pair_angle": 45.0, "knee": None if least_knee is None else list(least_knee), "knee_angle": 82.5}
    worst = {**entry, "data_slew": 1.5e-9, "clock_slew": 0.01e-9, "pair": [200e-12, -30e-12],
             "pair_angle": 38.2, "knee": [210e-12, -36e-12], "knee_angle": 30.0}
    other = {**entry, "data_slew": 1.5e-9, "clock_slew": 1.5e-9, "pair": [1, 1], "pair_angle": 45.0,
             "knee": None, "knee_angle": 45.0}
    data = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "pin": "D",
            "setup": {"edge": "rise_constraint"}, "hold": {"edge": "fall_constraint"},
            "worst_pair": {"data_slew": worst_at[0], "clock_slew": worst_at[1]},
            "contours": [other, worst, least]}
    (folder / "D.contour.rise.json").write_text(json.dumps(data))
    return tmp_path


def test_stated_rows_give_the_pair_and_the_knee_at_the_least_slews_and_the_worst_pair(tmp_path):
    rows = summary.stated_rows(contour_file(tmp_path))
    assert rows == [
        "| dfxtp_1 | tt_025C_1v80 | D rise setup, fall hold | least slews | (0.01, 0.01) "
        "| (73.3, -3.0) | 45.0 | (80.0, 10.0) | 82.5 |",
        "| dfxtp_1 | tt_025C_1v80 | D rise setup, fall hold | worst pair | (1.5, 0.01) "
        "| (200.0, -30.0) | 38.2 | (210.0, -36.0) | 30.0 |"]


def test_one_row_where_the_worst_pair_is_at_the_least_slews(tmp_path):
    rows = summary.stated_rows(contour_file(tmp_path, worst_at=(0.01e-9, 0.01e-9)))
    assert len(rows) == 1 and "least slews and worst pair" in rows[0]


def test_a_plotted_entry_without_its_knee_fails(tmp_path):
    with pytest.raises(ValueError):
        summary.stated_rows(contour_file(tmp_path, least_knee=None))


def test_a_failed_knee_ray_is_a_row_that_says_so(tmp_path):
    build = contour_file(tmp_path)
    path = next(build.glob("tables/c/*/*/*.json"))
    data = json.loads(path.read_text())
    data["contours"][2]["knee"] = None
    data["contours"][2]["knee_failed"] = "ray at 82.5 degrees: no bracket"
    path.write_text(json.dumps(data))
    rows = summary.stated_rows(build)
    assert "knee ray failed: ray at 82.5 degrees: no bracket" in rows[0]
