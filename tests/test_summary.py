import json

import pytest

from ulholdcontour import summary
from ulholdcontour.gates import GateError

PS = 1e-12


def knee(pair, angle, bound=False):
    return {"angle": angle, "pair": list(pair), "sum": pair[0] + pair[1], "bound": bound}


def contour_file(tmp_path, least_knee=knee((80e-12, 10e-12), 82.5, True), worst_at=(1.5e-9, 0.01e-9)):
    folder = tmp_path / "tables" / "c" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1"
    folder.mkdir(parents=True)
    entry = {"grid": True, "collapsed": False, "plotted": True}
    least = {**entry, "data_slew": 0.01e-9, "clock_slew": 0.01e-9, "pair": [105.5e-12, -1.4e-12],
             "knee": least_knee}
    worst = {**entry, "data_slew": 1.5e-9, "clock_slew": 0.01e-9, "pair": [200e-12, -30e-12],
             "knee": knee((210e-12, -36e-12), 30.0)}
    greatest = {**entry, "data_slew": 1.5e-9, "clock_slew": 1.5e-9, "pair": [300e-12, 20e-12],
                "knee": knee((290e-12, 25e-12), 41.25)}
    other = {**entry, "data_slew": 0.1e-9, "clock_slew": 0.1e-9, "pair": [1, 1], "plotted": False}
    data = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "pin": "D",
            "setup": {"edge": "rise_constraint"}, "hold": {"edge": "fall_constraint"},
            "worst_pair": {"data_slew": worst_at[0], "clock_slew": worst_at[1]},
            "contours": [other, greatest, worst, least]}
    (folder / "D.contour.rise.json").write_text(json.dumps(data))
    return tmp_path


def test_knee_rows_give_the_pair_and_the_knee_at_each_plotted_entry(tmp_path):
    rows = summary.knee_rows(contour_file(tmp_path))
    assert rows == [
        "| dfxtp_1 | tt_025C_1v80 | D rise setup, fall hold | least slews | (0.01, 0.01) "
        "| (105.5, -1.4) | (80.0, 10.0) | bound at 82.50 | 14.1 |",
        "| dfxtp_1 | tt_025C_1v80 | D rise setup, fall hold | greatest slews | (1.5, 1.5) "
        "| (300.0, 20.0) | (290.0, 25.0) | 41.25 | 5.0 |",
        "| dfxtp_1 | tt_025C_1v80 | D rise setup, fall hold | worst pair | (1.5, 0.01) "
        "| (200.0, -30.0) | (210.0, -36.0) | 30.00 | -4.0 |"]


def test_one_row_where_the_worst_pair_is_at_the_least_slews(tmp_path):
    rows = summary.knee_rows(contour_file(tmp_path, worst_at=(0.01e-9, 0.01e-9)))
    assert len(rows) == 2 and "least slews and worst pair" in rows[0]


def test_a_plotted_entry_without_its_knee_fails(tmp_path):
    with pytest.raises(ValueError):
        summary.knee_rows(contour_file(tmp_path, least_knee=None))


def test_an_entry_that_was_not_traced_whole_fails(tmp_path):
    build = contour_file(tmp_path)
    path = next(build.glob("tables/c/*/*/*.json"))
    data = json.loads(path.read_text())
    data["contours"][3]["plotted"] = False
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        summary.knee_rows(build)


def test_a_failed_knee_ray_is_a_row_that_says_so(tmp_path):
    build = contour_file(tmp_path)
    path = next(build.glob("tables/c/*/*/*.json"))
    data = json.loads(path.read_text())
    data["contours"][3]["knee"] = None
    data["contours"][3]["knee_failed"] = "ray at 82.5 degrees: no bracket"
    path.write_text(json.dumps(data))
    rows = summary.knee_rows(build)
    assert "knee not found: ray at 82.5 degrees: no bracket" in rows[0]


@pytest.mark.parametrize("rounds, shown", [(1, "1"), (None, "")])
def test_a_method_c_figure_over_side_states_has_no_single_setter(tmp_path, rounds, shown):
    # a figure made before the round was recorded shows none
    folder = tmp_path / "results" / "c" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    figure = {"item": "SCE setup_rising rise_constraint", "grid": [12, 33], "states": [{}, {}, {}, {}],
              "unseen_worst_ps": 4.39, "runs_per_entry": 72.5, "kit_median_pct": None}
    if rounds is not None:
        figure["rounds"] = rounds
    results = {"cell": "sky130_fd_sc_hd__sdfxtp_2", "corner": "tt_025C_1v80", "method": "c",
               "figures": [figure], "left_out": []}
    (folder / "sky130_fd_sc_hd__sdfxtp_2.json").write_text(json.dumps(results))
    contours = tmp_path / "tables" / "c" / "tt_025C_1v80" / "sky130_fd_sc_hd__sdfxtp_2"
    contours.mkdir(parents=True)
    (contours / "SCE.contour.rise.json").write_text(json.dumps({"simulations": 10, "cache_hits": 2}))
    rows, simulations, hits = summary.table_rows(tmp_path)
    # method c's runs are per entry over all four states: 72.5 a written entry, 18.1 a state
    assert rows == [f"| sdfxtp_2 | tt_025C_1v80 | c | SCE setup_rising rise | 12x33 | {shown} | 4 |  | +4.39 | 18.1 "
                    "| 72.5 |  | written |"]
    assert (simulations, hits) == (10, 2)


@pytest.mark.parametrize("method, recorded, states, expected", [
    ("a", 6.0, 2, (6.0, 12.0)),
    ("b", 4.5, 1, (4.5, 4.5)),
    ("c", 72.5, 4, (18.125, 72.5)),
    ("c", 12.0, 1, (12.0, 12.0)),
])
def test_runs_per_entry_per_state_and_over_all_states(method, recorded, states, expected):
    assert summary.runs_per_entry(method, recorded, states) == expected


def test_runs_per_entry_over_no_state_fails():
    with pytest.raises(ValueError):
        summary.runs_per_entry("a", 6.0, 0)


def test_a_replay_that_failed_is_a_row_that_says_why(tmp_path):
    folder = tmp_path / "replay" / "b" / "ss_n40C_1v60"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"failed": ["no constraint value to replay"]}))
    assert summary.replay_rows(tmp_path) == ["| | ss_n40C_1v60 | b | failed: no constraint value to replay "
                                             "| | | | | | |"]
    (folder / "report.json").write_text("{}")
    assert "failed: no tables in the report" in summary.replay_rows(tmp_path)[0]


def test_a_replay_row_counts_states_and_decks_apart(tmp_path):
    folder = tmp_path / "replay" / "a" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    table = {"cell": "sky130_fd_sc_hd__sdfxtp_2", "table": "SCE setup_rising rise_constraint",
             "states": ["D=0 SCD=1", "D=1 SCD=0"], "decks": 3, "points": 12, "passed": 12, "missed": 0,
             "runs": 80}
    (folder / "report.json").write_text(json.dumps({"corner": "tt_025C_1v80", "method": "a", "tables": [table]}))
    assert summary.replay_rows(tmp_path) == [
        "| sdfxtp_2 | tt_025C_1v80 | a | SCE setup_rising rise_constraint | 2 | 3 | 12 | 12 | 0 | 80 |"]
    del table["decks"]
    (folder / "report.json").write_text(json.dumps({"corner": "tt_025C_1v80", "method": "a", "tables": [table]}))
    with pytest.raises(KeyError):
        summary.replay_rows(tmp_path)


def gate_results(tmp_path, per_state, corner="tt_025C_1v80"):
    """A made-up gate results file with one group of two states on a 2 by 2 grid."""
    labels = list(per_state)
    set_by = {name: [[max(labels, key=lambda label: per_state[label][name][i][j]) for j in range(2)]
                     for i in range(2)] for name in ("cell_rise", "cell_fall")}
    group = {"item": "B1 negative_unate", "related_pin": "B1", "sense": "negative_unate", "states": labels,
             "grid": [2, 2], "split_worst": {"ratio": 0.5, "at": None}, "set_by": set_by, "per_state": per_state}
    path = tmp_path / "results" / "gates" / corner / "sky130_fd_sc_hd__a21oi_1.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__a21oi_1", "corner": corner, "method": "gates",
                                "groups": [group], "left_out": [], "figures": [], "simulations": 10,
                                "cache_hits": 2, "seconds": 30.0,
                                "capacitance": {"B1": {"rise": 2.5e-15, "fall": 2.4e-15}}}))
    return tmp_path


PS_ = 1e-12


@pytest.mark.parametrize("widest", [(0, 0), (1, 1)])
def test_gate_spread_and_setters_against_a_hand_count(tmp_path, widest):
    """Spread: greatest slowest-less-fastest at one entry, wherever it lies; setters: entries a state set."""
    fast = [[100 * PS_, 110 * PS_], [120 * PS_, 130 * PS_]]
    slow = [[150 * PS_, 115 * PS_], [125 * PS_, 135 * PS_]]
    if widest == (1, 1):
        fast, slow = [row[::-1] for row in fast[::-1]], [row[::-1] for row in slow[::-1]]
    fall = [[80 * PS_, 80 * PS_], [80 * PS_, 80 * PS_]]
    later = [[81 * PS_, 79 * PS_], [79 * PS_, 79 * PS_]]
    per_state = {"A1=0 A2=0": {"cell_rise": fast, "cell_fall": later},
                 "A1=1 A2=0": {"cell_rise": slow, "cell_fall": fall}}
    rows, costs = summary.gate_rows(gate_results(tmp_path, per_state))
    row = rows[0]
    # by hand: rise 150 - 100 = 50 ps at the widest entry, fall 81 - 80 = 1 ps
    assert "rise 50.0, fall 1.0" in row
    assert "rise: A1=1 A2=0 4" in row
    assert "fall: A1=0 A2=0 1, A1=1 A2=0 3" in row
    assert costs == ["| tt_025C_1v80 | 1 | 10 | 2 | 0.5 |"]
    assert "B1 2.500/2.400" in rows[1]


def lose_groups(found):
    del found["groups"]


def lose_a_fall_table(found):
    del found["groups"][0]["per_state"]["A1=1 A2=0"]["cell_fall"]


@pytest.mark.parametrize("damage, error", [(lose_groups, KeyError), (lose_a_fall_table, GateError)])
def test_gate_results_without_their_groups_or_tables_fail(tmp_path, damage, error):
    path = gate_results(tmp_path, {"A1=0 A2=0": {"cell_rise": [[1, 1], [1, 1]], "cell_fall": [[1, 1], [1, 1]]},
                                   "A1=1 A2=0": {"cell_rise": [[2, 2], [2, 2]], "cell_fall": [[2, 2], [2, 2]]}})
    results = path / "results" / "gates" / "tt_025C_1v80" / "sky130_fd_sc_hd__a21oi_1.json"
    found = json.loads(results.read_text())
    damage(found)
    results.write_text(json.dumps(found))
    with pytest.raises(error):
        summary.gate_rows(path)


def test_a_replay_table_whose_decks_failed_is_a_row_that_says_why(tmp_path):
    folder = tmp_path / "replay" / "a" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    table = {"cell": "sky130_fd_sc_hd__dfxtp_1", "table": "D rise setup, fall hold", "states": ["none"],
             "decks": 1, "points": 4, "runs": 8, "failed": ["ngspice exited with 1"]}
    (folder / "report.json").write_text(json.dumps({"corner": "tt_025C_1v80", "method": "a", "tables": [table]}))
    assert summary.replay_rows(tmp_path) == ["| dfxtp_1 | tt_025C_1v80 | a | D rise setup, fall hold | 1 | 1 | 4 "
                                             "| failed: ngspice exited with 1 |  | 8 |"]
