"""The gates' timing groups from the function, the slowest state at an entry, and a kit without a gate."""

import copy

import numpy as np
import pytest

from ulholdcontour import gates, kit, states
from ulholdcontour.bench import BenchError
from ulholdcontour.config import corner_view
from ulholdcontour.delay import CapacitanceBench, GateDelayBench
from ulholdcontour.gates import GateError, Group, timing_groups

PS = 1e-12
FF = 1e-15


def test_derived_groups_of_the_nine_gates_match_the_kit():
    """Related pin and sense of every timing group, against the kit's (structure only)."""
    view, _ = corner_view("tt_025C_1v80")
    for cell in gates.gate_cells():
        inputs, output, function = gates.gate_pins(view.cell(cell))
        derived = sorted((group.pin, group.sense) for group in timing_groups(function, inputs))
        assert derived == sorted(kit.timing_senses(view.kit_path, cell, output)), cell


def test_groups_and_states_of_the_plan():
    groups = {(g.pin, g.sense): g.labels for g in timing_groups("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"])}
    assert groups == {("A1", "negative_unate"): ["A2=1 B1=0"], ("A2", "negative_unate"): ["A1=1 B1=0"],
                      ("B1", "negative_unate"): ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]}
    groups = {(g.pin, g.sense): g.labels for g in timing_groups("(A0&!S) | (A1&S)", ["A0", "A1", "S"])}
    assert groups[("S", "positive_unate")] == ["A0=0 A1=1"]
    assert groups[("S", "negative_unate")] == ["A0=1 A1=0"]
    assert groups[("A0", "positive_unate")] == ["A1=0 S=0", "A1=1 S=0"]


def test_made_up_input_with_both_senses():
    # P follows X in one state of Y and inverts it in the other, and Y does the same for X
    groups = timing_groups("X&!Y | !X&Y&Z", ["X", "Y", "Z"])
    senses = {(g.pin, g.sense): g.labels for g in groups}
    assert senses[("X", "positive_unate")] == ["Y=0 Z=0", "Y=0 Z=1"]
    assert senses[("X", "negative_unate")] == ["Y=1 Z=1"]
    assert ("Z", "negative_unate") not in senses and senses[("Z", "positive_unate")] == ["X=0 Y=1"]


def test_made_up_input_with_three_states_in_one_group():
    groups = timing_groups("P & (Q | R)", ["P", "Q", "R"])
    assert [(g.pin, g.sense, g.labels) for g in groups if g.pin == "P"] == [
        ("P", "positive_unate", ["Q=0 R=1", "Q=1 R=0", "Q=1 R=1"])]


@pytest.mark.parametrize("function", ["A &| B", "(A & B", "A ; B", ""])
def test_function_that_does_not_parse_fails(function):
    with pytest.raises((GateError, states.StateError)):
        timing_groups(function, ["A", "B"])


def test_input_that_the_output_never_depends_on_fails():
    with pytest.raises(GateError, match="never depends on B"):
        timing_groups("A | (B & !B)", ["A", "B"])


def test_function_reading_a_pin_that_is_no_input_fails():
    with pytest.raises(GateError, match="not an input"):
        timing_groups("A & C", ["A", "B"])


class Recorded(GateDelayBench):
    """The gate bench with given records for each state, in place of ngspice."""

    def __init__(self, records):
        self.records = records
        self.inputs = ["A", "B"]
        self.cell = "made_up"
        self.use(Group("A", "negative_unate", tuple({"B": k} for k in range(len(records)))))

    def transient(self, state, slew, cload):
        record = self.records[state["B"]]
        if "error" in record:
            raise BenchError(record["error"])
        return record


FAST = {"cell_rise": 100 * PS, "rise_transition": 60 * PS, "cell_fall": 80 * PS, "fall_transition": 50 * PS}
SLOW = {"cell_rise": 130 * PS, "rise_transition": 40 * PS, "cell_fall": 70 * PS, "fall_transition": 55 * PS}


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_slowest_state_sets_the_entry_and_its_slew_in_both_orders(order):
    bench = Recorded(list(order))
    point = bench.point(0.1e-9, 2 * FF)
    slow_rise = order.index(SLOW)
    slow_fall = order.index(FAST)
    assert point == {"cell_rise": 130 * PS, "rise_transition": 40 * PS,
                     "cell_fall": 80 * PS, "fall_transition": 50 * PS}
    setters = bench.setters([0.1e-9], [2 * FF])
    assert setters["cell_rise"] == [[slow_rise]] and setters["rise_transition"] == [[slow_rise]]
    assert setters["cell_fall"] == [[slow_fall]] and setters["fall_transition"] == [[slow_fall]]
    labels = [f"B={k}" for k in range(2)]
    spread = bench.per_state([0.1e-9], [2 * FF], labels)
    assert spread[labels[order.index(SLOW)]]["cell_rise"] == [[130 * PS]]


def test_state_with_no_clean_edge_fails_the_entry_with_no_value():
    bench = Recorded([FAST, {"error": "cell_fall: output did not make one clean edge"}])
    with pytest.raises(BenchError, match="clean edge"):
        bench.point(0.1e-9, 2 * FF)
    assert (0.1e-9, 2 * FF) not in bench.seen


class Edges(GateDelayBench):
    """The gate bench's edge measurement on a made-up output waveform."""

    def __init__(self):
        from ulholdcontour.config import corner_view as view_of
        _, self.corner = view_of("tt_025C_1v80")
        self.output = "Y"


def test_output_with_two_crossings_gives_no_value():
    bench = Edges()
    time = np.linspace(0, 2e-9, 2001)
    vdd = bench.corner.vdd
    # a glitch: the output falls, comes back and falls again
    y = np.where(time < 0.5e-9, vdd, np.where(time < 0.8e-9, 0.0, np.where(time < 1.0e-9, vdd, 0.0)))
    record = bench.measure_edges({"time": time, "y": y}, [(False, 0.3e-9, 2e-9, "cell_fall", "fall_transition")])
    assert "error" in record and "cell_fall" not in record


def test_capacitance_side_is_the_first_state_of_the_first_group():
    groups = timing_groups("(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    assert gates.capacitance_side(groups, "S") == {"A0": 0, "A1": 1}
    assert gates.capacitance_side(groups, "A0") == {"A1": 0, "S": 0}
    with pytest.raises(GateError):
        gates.capacitance_side(groups, "B")


class Charges(CapacitanceBench):
    def __init__(self, vdd):
        self.corner = type("C", (), {"vdd": vdd})()


@pytest.mark.parametrize("idles_high", [False, True])
def test_charge_over_swing_against_a_hand_calculation(idles_high):
    """A made-up input current whose rise and fall charges differ: 3 fC and 5 fC over a 1.8 V swing."""
    time = np.linspace(0, 4e-9, 4001)
    current = np.zeros_like(time)
    first = (time >= 0.5e-9) & (time < 0.6e-9)
    second = (time >= 2.5e-9) & (time < 2.6e-9)
    # the source's branch current: the pin takes charge on its first edge and gives it back on its second
    current[first] = -3e-15 / 0.1e-9
    current[second] = 5e-15 / 0.1e-9
    found = Charges(1.8)._charges({"time": time, "va#branch": current}, {"A": (0.0, 2e-9, 4e-9, idles_high)})
    first_fF, second_fF = 3 / 1.8, 5 / 1.8
    rise, fall = (second_fF, first_fF) if idles_high else (first_fF, second_fF)
    assert found["A"][0] / FF == pytest.approx(rise, rel=2e-3)
    assert found["A"][1] / FF == pytest.approx(fall, rel=2e-3)


def small_corner(tmp_path, monkeypatch, drop):
    """A kit corner whose Liberty lacks one gate; the project's corner file points at it."""
    source = kit.kit_root() / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = source.read_text()
    start = text.index(f'cell ("{drop}")')
    end = kit.group_end(text, text.index("{", start))
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for name in ("tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"):
        path = folder / f"sky130_fd_sc_hd__{name}.lib"
        if name == "tt_025C_1v80":
            path.write_text(text[:start] + text[end:])
        else:
            path.symlink_to(kit.kit_root() / path.name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_kit_corner_without_a_gate_fails_before_any_run(tmp_path, monkeypatch):
    import ulholdcontour.gates as module

    small_corner(tmp_path, monkeypatch, "sky130_fd_sc_hd__o21ai_1")
    ran = []
    monkeypatch.setattr("ulholdcontour.delay.GateDelayBench.transient", lambda *args: ran.append(args))
    with pytest.raises(GateError, match="o21ai_1"):
        module.gate_job("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", tmp_path / "out.json", lambda *a: None)
    assert not ran and not (tmp_path / "out.json").exists()


class Settling(GateDelayBench):
    """A state whose edge settles only once its phases are long enough."""

    def __init__(self, needs):
        self.needs = needs
        self.runs = []

    def stretched(self, state, slew, cload, stretch):
        self.runs.append(stretch)
        if stretch < self.needs:
            raise BenchError("cell_rise: output did not make one clean edge")
        return {"cell_rise": 1.0}


def test_edge_that_settles_in_the_last_window_passes():
    bench = Settling(needs=4)
    assert bench.transient({}, 0.1e-9, 2 * FF) == {"cell_rise": 1.0}
    assert bench.runs == [1, 2, 4]


def test_edge_that_never_settles_fails_after_the_last_window():
    bench = Settling(needs=8)
    with pytest.raises(BenchError, match="clean edge"):
        bench.transient({}, 0.1e-9, 2 * FF)
    assert bench.runs == [1, 2, 4]


def test_edge_that_starts_before_the_input_crosses_half_is_measured_from_the_ramp_start():
    """A slow input ramp into a light load: the output passes 80% before the input's 50% point."""
    bench = Edges()
    vdd = bench.corner.vdd
    time = np.linspace(0, 20e-9, 20001)
    # the output falls linearly from 4 to 6 ns; the input ramp starts at 2 ns and crosses half at 6 ns
    y = vdd * np.clip((6e-9 - time) / 2e-9, 0, 1)
    events = [(False, 6e-9, 20e-9, "cell_fall", "fall_transition", 2e-9)]
    record = bench.measure_edges({"time": time, "y": y}, events)
    assert record["cell_fall"] == pytest.approx(-1e-9, abs=2e-12)
    assert record["fall_transition"] == pytest.approx(1.2e-9, abs=4e-12)
    # looked for only from 0.2 ns before the input's half point, the edge is cut and gives no value
    assert "error" in bench.measure_edges({"time": time, "y": y}, [events[0][:5]])


@pytest.mark.parametrize("listing", [{}, {"cells": []}, {"cells": "sky130_fd_sc_hd__inv_1"}, {"cells": [1]}])
def test_missing_or_garbled_gate_list_fails(monkeypatch, listing):
    from ulholdcontour.config import ConfigError

    monkeypatch.setattr(gates, "config", lambda name: listing)
    with pytest.raises(ConfigError, match="lists no gates"):
        gates.gate_cells()


def test_a_flip_flop_is_no_gate():
    view, _ = corner_view("tt_025C_1v80")
    with pytest.raises(GateError, match="stores a state"):
        gates.gate_pins(view.cell("sky130_fd_sc_hd__dfxtp_1"))


class Unloaded(GateDelayBench):
    def __init__(self):
        self.inputs = ["A", "B"]
        self.cell = "made_up"


def test_group_on_a_pin_that_is_no_input_fails():
    with pytest.raises(BenchError, match="not an input"):
        Unloaded().use(Group("C", "negative_unate", ({"A": 1},)))


def test_state_without_a_level_for_every_other_input_fails():
    bench = Edges()
    bench.inputs, bench.cell, bench.points = ["A", "B", "C"], "made_up", {pin: 6 for pin in "ABC"}
    bench.use(Group("A", "negative_unate", ({"B": 1},)))
    with pytest.raises(BenchError, match="gives C no level"):
        bench.stretched({"B": 1}, 0.1e-9, 2 * FF, 1)


def test_bench_sharing_a_session_with_another_deck_fails():
    class Loaded:
        loaded, deck = True, "* another deck"

    bench = Unloaded()
    bench.session, bench.session_checked = Loaded(), False
    bench.render = lambda params: "* this deck"
    bench.default_params = lambda: {}
    with pytest.raises(BenchError, match="another deck"):
        bench._session()


# spread over the states

def spread_group(tables):
    """A results group with one state a (cell_rise, cell_fall) pair of tables."""
    labels = [f"A1={k // 2} A2={k % 2}" for k in range(len(tables))]
    per_state = {label: {"cell_rise": rise, "cell_fall": fall} for label, (rise, fall) in zip(labels, tables)}
    return {"item": "B1 negative_unate", "states": labels, "per_state": copy.deepcopy(per_state)}


QUICK = ([[100 * PS, 110 * PS], [120 * PS, 130 * PS]], [[80 * PS, 80 * PS], [80 * PS, 80 * PS]])
SLUGGISH = ([[105 * PS, 150 * PS], [121 * PS, 131 * PS]], [[79 * PS, 80 * PS], [86 * PS, 81 * PS]])


@pytest.mark.parametrize("order", [(QUICK, SLUGGISH), (SLUGGISH, QUICK)])
def test_spread_of_two_states_is_the_same_in_both_orders(order):
    spread = gates.state_spread(spread_group(list(order)))
    # by hand: rise 150 - 110 at (0, 1), fall 86 - 80 at (1, 0), both off the diagonal
    assert spread == pytest.approx({"cell_rise": 40 * PS, "cell_fall": 6 * PS}, abs=1e-18)
    assert spread["cell_rise"] > 0 and spread["cell_fall"] > 0


def test_spread_of_three_states_is_the_slowest_less_the_fastest():
    middle = ([[102 * PS, 160 * PS], [120 * PS, 130 * PS]], [[80 * PS, 70 * PS], [80 * PS, 80 * PS]])
    spread = gates.state_spread(spread_group([QUICK, middle, SLUGGISH]))
    assert spread == pytest.approx({"cell_rise": 50 * PS, "cell_fall": 10 * PS}, abs=1e-18)


def test_group_of_one_state_has_no_spread():
    group = spread_group([QUICK])
    assert gates.state_spread(group) is None
    del group["per_state"]
    assert gates.state_spread(group) is None


@pytest.mark.parametrize("damage", ["shape", "row", "cell_fall", "per_state", "state", "none", "nan"])
def test_garbled_per_state_fails(damage):
    group = spread_group([QUICK, SLUGGISH])
    second = group["per_state"][group["states"][1]]
    if damage == "shape":
        second["cell_rise"] = [[105 * PS, 150 * PS, 160 * PS], [121 * PS, 131 * PS, 140 * PS]]
    elif damage == "row":
        second["cell_rise"] = [[105 * PS, 150 * PS], [121 * PS]]
    elif damage == "cell_fall":
        del second["cell_fall"]
    elif damage == "per_state":
        del group["per_state"]
    elif damage == "state":
        del group["per_state"][group["states"][1]]
    elif damage == "none":
        second["cell_fall"][0][0] = None
    else:
        second["cell_fall"][0][0] = float("nan")
    with pytest.raises(GateError):
        gates.state_spread(group)
