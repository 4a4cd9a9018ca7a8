import pytest

from ulholdcontour import kit, states
from ulholdcontour.states import Storage, StateError

HD = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def typical():
    return kit.load_corner("tt_025C_1v80")


def cell(typical, name):
    kit_cell = typical.cell(HD + name)
    inputs = [pin.name for pin in kit_cell.pins.values() if pin.direction == "input"]
    return Storage.from_kit(kit_cell.storage), inputs


# the side states of the cells and arcs table, with Q for the stored value
EXPECTED = {
    ("dfxtp_1", "D"): ["none"],
    ("dfrtp_4", "D"): ["RESET_B=1"],
    ("sdfxtp_2", "D"): ["SCD=0 SCE=0", "SCD=1 SCE=0"],
    ("sdfxtp_2", "SCD"): ["D=0 SCE=1", "D=1 SCE=1"],
    ("sdfxtp_2", "SCE"): ["D=0 SCD=1 Q=0", "D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0", "D=1 SCD=0 Q=1"],
    ("edfxtp_1", "D"): ["DE=1"],
    ("edfxtp_1", "DE"): ["D=0 Q=1", "D=1 Q=0"],
    ("dlxtp_1", "D"): ["none"],
}


@pytest.mark.parametrize("name, pin", list(EXPECTED))
def test_side_states_follow_the_kit_function(typical, name, pin):
    storage, inputs = cell(typical, name)
    assert [states.label(state) for state in states.side_states(storage, pin, inputs)] == EXPECTED[(name, pin)]


def test_latch_measures_to_the_closing_edge(typical):
    storage, _ = cell(typical, "dlxtp_1")
    assert storage.latch and storage.clock == "GATE"
    assert storage.timing_type("setup") == "setup_falling"
    assert cell(typical, "dfrtp_4")[0].timing_type("hold") == "hold_rising"


# outcome of each table, worked by hand from the function: (stored, prior)
OUTCOMES = [
    ("edfxtp_1", "DE", "setup_rising", "rise_constraint", {"D": 1, "IQ": 0}, (1, 0)),
    ("edfxtp_1", "DE", "setup_rising", "fall_constraint", {"D": 0, "IQ": 1}, (1, 1)),
    ("edfxtp_1", "DE", "hold_rising", "rise_constraint", {"D": 1, "IQ": 0}, (0, 0)),
    ("edfxtp_1", "DE", "hold_rising", "fall_constraint", {"D": 0, "IQ": 1}, (0, 1)),
    ("sdfxtp_2", "SCE", "setup_rising", "rise_constraint", {"D": 0, "SCD": 1, "IQ": 1}, (1, 1)),
    ("sdfxtp_2", "SCE", "setup_rising", "rise_constraint", {"D": 1, "SCD": 0, "IQ": 1}, (0, 1)),
    ("sdfxtp_2", "SCE", "hold_rising", "fall_constraint", {"D": 1, "SCD": 0, "IQ": 0}, (0, 0)),
    ("dfxtp_1", "D", "setup_rising", "fall_constraint", {}, (0, 1)),
    ("dfxtp_1", "D", "hold_rising", "rise_constraint", {}, (0, 1)),
    ("dlxtp_1", "D", "setup_falling", "rise_constraint", {}, (1, 0)),
    ("dlxtp_1", "D", "hold_falling", "rise_constraint", {}, (0, 0)),
    ("dlxtp_1", "D", "hold_falling", "fall_constraint", {}, (1, 1)),
]


@pytest.mark.parametrize("name, pin, timing_type, which, state, expected", OUTCOMES)
def test_outcome_comes_from_the_function(typical, name, pin, timing_type, which, state, expected):
    storage, inputs = cell(typical, name)
    test = states.plan(storage, pin, timing_type, which, state, inputs)
    assert (test.stored, test.prior) == expected
    assert test.edge == (expected[0] != expected[1])


def test_latch_setup_is_timed_from_the_data_edge(typical):
    storage, inputs = cell(typical, "dlxtp_1")
    assert states.plan(storage, "D", "setup_falling", "fall_constraint", {}, inputs).reference == "data"
    assert states.plan(storage, "D", "hold_falling", "fall_constraint", {}, inputs).reference == "clock"


def test_prior_vector_loads_q_before_the_side_pins_move(typical):
    storage, inputs = cell(typical, "edfxtp_1")
    test = states.plan(storage, "DE", "setup_rising", "fall_constraint", {"D": 0, "IQ": 1}, inputs)
    assert test.loader == {"D": 1, "DE": 1}
    assert test.preamble == ["D"]
    plain = states.plan(storage, "D", "setup_rising", "rise_constraint", {"DE": 1}, inputs)
    assert plain.preamble == []


def test_clear_is_held_inactive(typical):
    storage, inputs = cell(typical, "dfrtp_4")
    test = states.plan(storage, "D", "setup_rising", "rise_constraint", {"RESET_B": 1}, inputs)
    assert test.loader["RESET_B"] == 1
    assert states.delay_states(storage, inputs) == [("D", {"RESET_B": 1}, False)]


def test_delay_states_include_the_inverting_select(typical):
    storage, inputs = cell(typical, "sdfxtp_2")
    found = states.delay_states(storage, inputs)
    assert ("SCE", {"D": 1, "SCD": 0}, True) in found
    assert len(found) == 6


def test_wrong_edge_for_the_cell_fails(typical):
    storage, inputs = cell(typical, "dlxtp_1")
    with pytest.raises(StateError):
        states.plan(storage, "D", "setup_rising", "rise_constraint", {}, inputs)


def test_evaluate_plain_and_enable_functions():
    assert states.evaluate("D", {"D": 1}) == 1
    assert states.evaluate("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}) == 1
    assert states.evaluate("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 1, "IQ": 1}) == 0
    assert states.evaluate("(D&!SCE) | (SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 1}) == 1


@pytest.mark.parametrize("expression, levels, value", [
    ("A B", {"A": 1, "B": 1}, 1), ("A B", {"A": 1, "B": 0}, 0), ("A'", {"A": 1}, 0), ("!A'", {"A": 1}, 1),
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0), ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A + B * C", {"A": 0, "B": 1, "C": 1}, 1), ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A & 1", {"A": 1}, 1), ("A | 0", {"A": 0}, 0), ("!(A ^ B)", {"A": 1, "B": 1}, 1)])
def test_evaluate_follows_liberty_precedence(expression, levels, value):
    assert states.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression, levels", [
    ("D &", {"D": 1}), ("E", {"D": 1}), ("D; import os", {"D": 1}), ("", {}), (None, {}),
    ("(D", {"D": 1}), ("D)", {"D": 1}), ("& D", {"D": 1}), ("D !", {"D": 1}), ("D $ D", {"D": 1})])
def test_garbled_or_unlevelled_function_fails(expression, levels):
    with pytest.raises(StateError):
        states.evaluate(expression, levels)


def test_storage_without_function_fails():
    with pytest.raises(StateError):
        Storage.from_kit(kit.Storage("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK"}))
    with pytest.raises(StateError):
        Storage.from_kit(kit.Storage("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK&EN", "next_state": "D"}))
    with pytest.raises(StateError):
        Storage.from_kit(None)


def test_pin_that_never_decides_fails():
    storage = Storage("ff", "CLK", True, "D", clear="!RESET_B")
    with pytest.raises(StateError):
        states.side_states(storage, "RESET_B", ["CLK", "D", "RESET_B"])


@pytest.mark.parametrize("values, expected", [
    ([3.0, 5.0], (1, 5.0)), ([5.0, 3.0], (0, 5.0)), ([-4.0, -2.0, -3.0], (1, -2.0)),
    ([-2.0, -4.0], (0, -2.0)), ([2.0, 2.0], (0, 2.0))])
def test_worst_is_the_greatest_in_either_order(values, expected):
    assert states.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan"), 1.0]])
def test_worst_of_nothing_or_a_non_number_fails(values):
    with pytest.raises(ValueError):
        states.worst(values)
