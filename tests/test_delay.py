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


# the clear bench's timing: Q settles before the clear, and the window opens at the clear's ramp start

from ulholdcontour import waveform  # noqa: E402
from ulholdcontour.delay import phase_length  # noqa: E402

THRESHOLDS = waveform.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
NS, FF = 1e-9, 1e-15


class TimedClear(Clear):
    """A clear bench that hands back its sources and events instead of running them."""

    def __init__(self):
        super().__init__("!RESET_B")
        self.inputs = ["CLK", "D", "RESET_B"]
        self.clock = "CLK"
        self.corner = type("Corner", (), {"thresholds": THRESHOLDS})()
        self.fixed_slew = 0.01 * NS
        self.loader = {"D": 1}
        self.active = 0

    def _put(self, params, pin, points):
        params[pin] = points

    def run_measured(self, params, stop, events):
        return params, stop, events


@pytest.mark.parametrize("cload", [0.5 * FF, 262.8 * FF])
def test_clear_waits_a_load_scaled_phase_after_the_loading_edge(cload):
    params, stop, events = TimedClear().transient({"CLK": 0, "D": 1}, 0.01 * NS, cload)
    clock = params["CLK"]
    assert [level for _, level in clock] == [0.0, 0.0, 1.0, 1.0, 0.0]
    loading = (clock[1][0] + clock[2][0]) / 2
    falling = (clock[3][0] + clock[4][0]) / 2
    # the state's clock level is set one clock-to-Q phase after the loading edge, however heavy the load
    assert falling - loading == pytest.approx(phase_length(THRESHOLDS, 0.01 * NS, cload))
    assert falling - loading > 40e-12 / FF * cload
    reset = params["RESET_B"]
    assert reset[0] == (0.0, 1.0) and reset[-1][1] == 0.0
    assert reset[1][0] > falling


@pytest.mark.parametrize("slew", [0.01 * NS, 5 * NS])
def test_clear_window_opens_where_the_clear_ramp_starts(slew):
    params, stop, events = TimedClear().transient({"CLK": 1, "D": 1}, slew, 2 * FF)
    (rising, start, end, delay, transition, opening), = events
    ramp_start = params["RESET_B"][1][0]
    assert not rising and (delay, transition) == ("cell_fall", "fall_transition")
    assert opening == pytest.approx(ramp_start)
    # the delay is measured from the ramp's 50% point, half a ramp after its start
    assert start - opening == pytest.approx(THRESHOLDS.ramp(slew, True) / 2)
    assert end == stop
