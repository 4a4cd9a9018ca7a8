import pytest

from ulholdcontour import states
from ulholdcontour.bench import BenchError
from ulholdcontour.delay import ClearBench, DelayBench, EdgeBench, LatchDelayBench

PS = 1e-12


class Recorded(EdgeBench):
    """Edge bench whose transients return given records, one per side state."""

    groups = DelayBench.groups

    def __init__(self, records):
        self.records = records
        self.delay_states = list(range(len(records)))

    def transient(self, state, slew, cload):
        return self.records[state]


SLOW_RISE = {"cell_rise": 300 * PS, "rise_transition": 40 * PS, "cell_fall": 200 * PS, "fall_transition": 30 * PS}
SLOW_FALL = {"cell_rise": 290 * PS, "rise_transition": 45 * PS, "cell_fall": 210 * PS, "fall_transition": 25 * PS}


@pytest.mark.parametrize("records", [[SLOW_RISE, SLOW_FALL], [SLOW_FALL, SLOW_RISE]])
def test_slowest_state_sets_each_edge_with_its_own_slew(records):
    point = Recorded(records).point(1e-11, 1e-15)
    assert point == {"cell_rise": 300 * PS, "rise_transition": 40 * PS,
                     "cell_fall": 210 * PS, "fall_transition": 25 * PS}


def test_latch_bench_keeps_gate_and_data_arcs_apart():
    names = [name for group in LatchDelayBench.groups for name in group]
    assert len(names) == len(set(names)) == 8
    assert "data.cell_rise" in names and "cell_rise" in names


class Clear(ClearBench):
    def __init__(self, clear, pin="RESET_B"):
        self.storage = states.Storage("ff", "CLK", True, "D", clear=clear)
        self.inputs = ["CLK", "D", "RESET_B", "SET_B"]
        self.clear_pin = pin


@pytest.mark.parametrize("clear, level, sense", [("!RESET_B", 0, "positive_unate"),
                                                 ("RESET_B", 1, "negative_unate")])
def test_clear_level_and_sense_follow_the_function(clear, level, sense):
    bench = Clear(clear)
    bench.active = bench.active_level()
    assert bench.active == level
    assert bench.timing_sense() == sense


def test_clear_that_needs_another_pin_fails():
    with pytest.raises(BenchError):
        Clear("!RESET_B&D").active_level()


def test_clear_states_split_by_clock_level():
    bench = Clear("!RESET_B")
    bench.clock = "CLK"
    bench.delay_states = [{"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]
    assert bench.by_clock_level() == [("CLK", [{"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]),
                                      ("!CLK", [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}])]


def test_clear_split_without_a_clock_level_fails():
    bench = Clear("!RESET_B")
    bench.clock = "CLK"
    bench.delay_states = [{"CLK": 1, "D": 0}]
    with pytest.raises(BenchError):
        bench.by_clock_level()
