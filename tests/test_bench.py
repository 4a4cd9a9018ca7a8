import pytest

from ulholdcontour.bench import FlipFlopBench, next_state, crossing_times
import numpy as np


def test_next_state_of_plain_and_enable_functions():
    assert next_state("D", {"D": 1}) == 1
    assert next_state("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}) == 1
    assert next_state("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 1, "IQ": 1}) == 0
    assert next_state("(D&!SCE) | (SCD&SCE)", {"D": 0, "SCD": 1, "SCE": 1}) == 1


def test_garbled_function_fails():
    with pytest.raises(Exception):
        next_state("D &", {"D": 1})
    with pytest.raises(Exception):
        next_state("E", {"D": 1})


class Stub(FlipFlopBench):
    def __init__(self, function, side):
        self.function = function
        self.side_levels = side


@pytest.mark.parametrize("table, level, after, before", [
    (("setup_rising", "rise_constraint"), 1, 1, 0),
    (("setup_rising", "fall_constraint"), 0, 0, 1),
    (("hold_rising", "rise_constraint"), 0, 0, 1),
    (("hold_rising", "fall_constraint"), 1, 1, 0),
])
def test_outcomes_of_a_plain_flip_flop(table, level, after, before):
    bench = Stub("D", {})
    assert bench.pulse_level("D", table) == level
    assert bench.stored("D", table) == (after, before)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossing_times(time, values, 0.25, True) == [pytest.approx(0.25)]
    assert crossing_times(time, values, 0.25, False) == [pytest.approx(2.75)]
