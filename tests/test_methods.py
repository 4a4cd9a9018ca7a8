import contextlib
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ulholdcontour import config, methods
from ulholdcontour.slots import Slots
from ulholdcontour.bench import BenchError, Outcome

PS = 1e-12
REFERENCE = 272 * PS


class StubBench:
    def __init__(self, after=1, before=0):
        self.stored_pair = (after, before)

    def plan(self, pin, timing_type, which, state):
        after, before = self.stored_pair
        return SimpleNamespace(stored=after, prior=before, edge=after != before)


def job(method, after=1, before=0, state=None):
    return methods.TableJob(StubBench(after, before), method, "D",
                            ("setup_rising", "rise_constraint"), state or {}, 0.5e-15,
                            methods.Settings())


def outcome(final=1.0, delay=None, excursion=0.0, ok=True):
    return Outcome(final, delay, excursion, ok, [])


def test_pushout_limit_just_past_and_just_under():
    b = job("b")
    limit = 1.10 * REFERENCE
    assert b.judge(outcome(delay=limit - 0.01 * PS), REFERENCE)[0]
    assert not b.judge(outcome(delay=limit + 0.01 * PS), REFERENCE)[0]
    passes, distance = b.judge(outcome(delay=limit + 1 * PS), REFERENCE)
    assert distance == pytest.approx(1 * PS)


def test_method_a_ignores_pushout():
    a = job("a")
    assert a.judge(outcome(delay=2 * REFERENCE), REFERENCE) == (True, None)


def test_settling_limit_just_past_and_just_under():
    for method in ("a", "b"):
        j = job(method)
        assert j.judge(outcome(final=0.901, delay=REFERENCE), REFERENCE)[0]
        assert not j.judge(outcome(final=0.899, delay=REFERENCE), REFERENCE)[0]


def test_falling_outcome_settles_to_zero():
    j = job("a", after=0, before=1)
    assert j.judge(outcome(final=0.099), REFERENCE)[0]
    assert not j.judge(outcome(final=0.101), REFERENCE)[0]


def test_stay_outcome_judged_by_excursion():
    j = job("b", after=1, before=1)
    assert j.judge(outcome(final=1.0, excursion=0.099), REFERENCE)[0]
    assert not j.judge(outcome(final=1.0, excursion=0.101), REFERENCE)[0]


def test_failed_run_is_never_a_pass():
    with pytest.raises(methods.EntryFailed):
        job("b").judge(outcome(final=math.nan, ok=False), REFERENCE)


def test_unknown_method_fails():
    with pytest.raises(ValueError):
        job("x")


def test_prediction_from_neighbours():
    values = [[10 * PS, 20 * PS, 40 * PS]]
    row = [15 * PS]
    guess, kind = methods.TableJob.predict(values, row, 1)
    assert guess == pytest.approx(25 * PS) and kind == "plane"
    assert methods.TableJob.predict([], [], 0) == (None, None)
    assert methods.TableJob.predict(values, [], 2)[0] == 40 * PS


class FixedJob:
    """A side state whose entries are a given function of the slews."""

    def __init__(self, value, fail_at=None):
        self.method, self.pin, self.table = "b", "D", ("setup_rising", "rise_constraint")
        self.value, self.fail_at = value, fail_at
        self.calls = []
        self.bench = SimpleNamespace(charged=lambda purpose: contextlib.nullcontext())

    def entry(self, x, y, guess=None, kind="near"):
        self.calls.append((x, y, guess))
        if (x, y) == self.fail_at:
            raise methods.EntryFailed("run did not converge")
        return methods.Entry(x, y, self.value(x, y), 300 * PS, 7)

    def grid(self, xs, ys, known=None):
        known = dict(known or {})
        values = []
        for x in xs:
            for y in ys:
                known.setdefault((x, y), self.entry(x, y))
            values.append([known[(x, y)].value for y in ys])
        return values, known


XS, YS = [1.0, 2.0], [10.0, 20.0]


def crossing(x, y):
    return 100 * PS if x == 1.0 else 50 * PS


def level(x, y):
    return 80 * PS


@pytest.mark.parametrize("order", [(crossing, level), (level, crossing)])
def test_worst_over_states_in_either_order(order):
    wrapper = methods.WorstOverStates([FixedJob(value) for value in order])
    values, known = wrapper.grid(XS, YS)
    assert values == [[100 * PS, 100 * PS], [80 * PS, 80 * PS]]
    crossing_index = order.index(crossing)
    assert known[(1.0, 10.0)].state == crossing_index
    assert known[(2.0, 20.0)].state == 1 - crossing_index
    assert known[(1.0, 10.0)].runs == 14


def test_unseen_entry_starts_from_each_states_own_table():
    jobs = [FixedJob(crossing), FixedJob(level)]
    wrapper = methods.WorstOverStates(jobs)
    wrapper.grid(XS, YS)
    entry = wrapper.entry(1.5, 15.0, guess=999 * PS)
    assert entry.value == 80 * PS and entry.state == 1
    assert jobs[0].calls[-1][2] == pytest.approx(75 * PS)
    assert jobs[1].calls[-1][2] == pytest.approx(80 * PS)


@pytest.mark.parametrize("failing", [0, 1])
def test_a_failing_state_fails_the_table(failing):
    jobs = [FixedJob(crossing), FixedJob(level)]
    jobs[failing].fail_at = (2.0, 20.0)
    with pytest.raises(methods.EntryFailed):
        methods.characterise(methods.WorstOverStates(jobs), XS, YS, 5 * PS, 0)


def test_states_of_different_tables_are_refused():
    other = FixedJob(level)
    other.table = ("hold_rising", "rise_constraint")
    with pytest.raises(ValueError):
        methods.WorstOverStates([FixedJob(crossing), other])
    with pytest.raises(ValueError):
        methods.WorstOverStates([])


class FarBench(StubBench):
    """Reports one far-run outcome for a stay test."""

    def __init__(self, excursion):
        super().__init__(1, 1)
        self.excursion = excursion

    def run(self, test, data_slew, clock_slew, setup, hold, cload, layout):
        return outcome(final=1.0, excursion=self.excursion)


@pytest.mark.parametrize("excursion, passes", [(0.099, True), (0.101, False)])
def test_stay_outcome_must_hold_at_the_far_values(excursion, passes):
    stay = methods.TableJob(FarBench(excursion), "b", "DE", ("setup_rising", "fall_constraint"),
                            {"D": 0, "IQ": 1}, 0.5e-15, methods.Settings())
    if passes:
        assert stay._far_delay(1e-11, 1e-11, 1e-9, None) == 0.0
    else:
        with pytest.raises(methods.EntryFailed):
            stay._far_delay(1e-11, 1e-11, 1e-9, None)


class RefusingBench(StubBench):
    def run(self, test, data_slew, clock_slew, setup, hold, cload, layout):
        raise BenchError("setup -200.0 ps would close the gate before it opened")


def test_a_run_the_bench_refuses_fails_the_entry():
    job = methods.TableJob(RefusingBench(), "b", "D", ("setup_falling", "fall_constraint"), {},
                           0.5e-15, methods.Settings())
    with pytest.raises(methods.EntryFailed):
        job._far_delay(1e-11, 1e-11, 1e-9, None)


def test_first_step_before_any_miss_is_the_default_of_its_kind():
    j = job("a")
    assert j.first_step("plane") == methods.FIRST_STEPS["plane"]
    j.misses["plane"].append(0.2 * PS)
    assert j.first_step("plane") == methods.FIRST_STEPS["plane"]


@pytest.mark.parametrize("miss, step", [
    (0.32 * PS, 0.4 * PS),      # 1.25 x 0.32 = 0.40 ps, exactly the resolution times 4
    (0.33 * PS, 0.8 * PS),      # just past it, the next power of two
    (0.05 * PS, 0.2 * PS),      # never under twice the resolution
    (40 * PS, 1.6 * PS)])       # never over the kind's default
def test_first_step_is_a_power_of_two_of_the_resolution_over_the_worst_recent_miss(miss, step):
    j = job("b")
    j.misses["plane"] += [0.01 * PS, miss]
    assert j.first_step("plane") == pytest.approx(step)
    j.misses["plane"] = [miss, 0.01 * PS]
    assert j.first_step("plane") == pytest.approx(step)


def test_first_step_reads_only_the_last_six_misses():
    j = job("a")
    j.misses["lookup"] = [3.0 * PS] + [0.1 * PS] * 6
    assert j.first_step("lookup") == pytest.approx(0.2 * PS)
    j.forget()
    assert j.misses["lookup"] == [] and j.slope is None


def test_line_along_the_first_row_and_column_in_log_slew():
    slews = [0.01e-9, 0.1e-9, 1.0e-9]
    # equal steps in log slew carry the line on by one step; the row and the column agree
    assert methods.TableJob.predict([], [10 * PS, 20 * PS], 2, slews[:1], slews)[0] == pytest.approx(30 * PS)
    assert methods.TableJob.predict([[10 * PS], [20 * PS]], [], 0, slews, slews[:1]) == (pytest.approx(30 * PS), "line")
    # a step twice as long in log slew carries it twice as far
    uneven = [0.01e-9, 0.1e-9, 10e-9]
    assert methods.TableJob.predict([], [10 * PS, 20 * PS], 2, uneven[:1], uneven)[0] == pytest.approx(40 * PS)
    # without the slews a lone neighbour is all there is
    assert methods.TableJob.predict([], [10 * PS, 20 * PS], 2) == (20 * PS, "near")


# the greatest of two smooth tables creases along a diagonal, where the state that sets it changes

CREASE_SLEWS = [0.01e-9 * (150 ** (k / 4)) for k in range(5)]


def bowl(x, y):
    return (100 + 80 * (y * 1e9) ** 2) * PS


def slope(x, y):
    return (100 + 80 * (x * 1e9) + 20 * (y * 1e9)) * PS


@pytest.mark.parametrize("order", [(bowl, slope), (slope, bowl)])
def test_a_crease_between_side_states_passes_within_three_rounds(order):
    wrapper = methods.WorstOverStates([FixedJob(value) for value in order])
    table, records, verdict, known = methods.characterise(wrapper, CREASE_SLEWS, CREASE_SLEWS, 5 * PS, 3)
    assert verdict.passed
    assert {entry.state for entry in known.values()} == {0, 1}


def test_the_same_table_split_along_one_axis_misses_after_three_rounds():
    # one state whose values are the same greatest: no setters differ, so each failing
    # cell is split only along the axis that bends more
    single = FixedJob(lambda x, y: max(bowl(x, y), slope(x, y)))
    table, records, verdict, known = methods.characterise(single, CREASE_SLEWS, CREASE_SLEWS, 5 * PS, 3)
    assert not verdict.passed
    assert abs(verdict.worst.error) > 6 * PS


def test_a_crease_table_takes_no_fourth_round():
    wrapper = methods.WorstOverStates([FixedJob(bowl), FixedJob(slope)])
    _, _, two_rounds, _ = methods.characterise(wrapper, CREASE_SLEWS, CREASE_SLEWS, 5 * PS, 2)
    assert not two_rounds.passed


# A V-shaped valley along a diagonal of the slew plane, steep on both sides, as dfxtp_1's hold
# rise_constraint at ss_n40C_1v60 has at large slews; the steeper, the more rounds it needs.

VALLEY_SLEWS = [float(value) for value in np.geomspace(0.01e-9, 5e-9, 5)]


def valley(steepness):
    return lambda x, y: (steepness * abs(y * 1e9 - (0.3 * x * 1e9 + 0.7)) + 20 * x * 1e9) * PS


def configured_rounds():
    return config.config("grids")["constraint"]["refine_rounds"]


def test_the_configured_cap_is_six_rounds():
    assert configured_rounds() == 6


def test_a_valley_that_passes_in_round_five():
    table, _, verdict, _ = methods.characterise(FixedJob(valley(40)), VALLEY_SLEWS, VALLEY_SLEWS, 5 * PS,
                                                configured_rounds())
    assert verdict.passed and verdict.rounds == 5
    assert abs(verdict.worst.error) <= 5 * PS
    # the old cap of three and one of four both leave it over the bound
    for cap in (3, 4):
        _, _, short, _ = methods.characterise(FixedJob(valley(40)), VALLEY_SLEWS, VALLEY_SLEWS, 5 * PS, cap)
        assert not short.passed and short.rounds == cap


def test_a_valley_still_failing_in_round_six_is_returned_as_a_miss():
    table, _, verdict, _ = methods.characterise(FixedJob(valley(150)), VALLEY_SLEWS, VALLEY_SLEWS, 5 * PS,
                                                configured_rounds())
    assert not verdict.passed and verdict.rounds == 6
    # just past the bound: 5.10 ps
    assert 5 * PS < abs(verdict.worst.error) < 5.2 * PS
    assert len(table.index_1) > 5 and len(table.index_2) > 5


# side states run side by side: the same table as the serial run

class CountingBench:
    def __init__(self):
        self.simulations = self.hits = self.time_points = 0
        self.ledger = {}

    def charged(self, purpose):
        return contextlib.nullcontext()


class LearningJob:
    """A side state whose values hang on what it learnt from its earlier entries, as a TableJob's do."""

    def __init__(self, value, bench, fail_at=None):
        self.method, self.pin, self.table = "b", "D", ("setup_rising", "rise_constraint")
        self.value, self.bench, self.fail_at = value, bench, fail_at
        self.references, self.misses, self.slope = {}, {"lookup": []}, None

    def entry(self, x, y, guess=None, kind="near"):
        self.bench.simulations += 3
        if (x, y) == self.fail_at:
            raise methods.EntryFailed("run did not converge")
        value = self.value(x, y) + 0.001 * PS * len(self.misses["lookup"]) + (0.002 * PS if self.slope else 0.0)
        if kind == "lookup":
            self.misses["lookup"].append(abs(value - guess))
        self.slope = -1.0
        self.references.setdefault(y, value)
        return methods.Entry(x, y, value, self.references[y], 3)

    def grid(self, xs, ys, known=None):
        known = dict(known or {})
        values = []
        for x in xs:
            for y in ys:
                if (x, y) not in known:
                    known[(x, y)] = self.entry(x, y)
            values.append([known[(x, y)].value for y in ys])
        return values, known


def learning_jobs(spec, number=None):
    bench = CountingBench()
    return [LearningJob(value, bench, spec.get("fail_at") if k == spec.get("failing") else None)
            for k, value in enumerate(spec["values"])]


def pooled_run(spec, workers=2):
    runner = methods.StateRunner(learning_jobs(spec), learning_jobs, spec, workers, Slots(fallback=workers))
    try:
        return methods.characterise(methods.PooledStates(runner.jobs, runner), XS, YS, 5 * PS, 2), runner
    finally:
        runner.close()


@pytest.mark.parametrize("order", [(crossing, level), (level, crossing)])
def test_states_side_by_side_give_the_serial_table(order):
    spec = {"values": list(order)}
    serial = methods.characterise(methods.WorstOverStates(learning_jobs(spec)), XS, YS, 5 * PS, 2)
    (table, records, verdict, known), runner = pooled_run(spec)
    assert list(table.index_1) == list(serial[0].index_1) and list(table.index_2) == list(serial[0].index_2)
    assert np.array_equal(table.values, serial[0].values)
    assert len(table.index_1) > len(XS)
    assert {key: (entry.value, entry.state, entry.runs) for key, entry in known.items()} == {
        key: (entry.value, entry.state, entry.runs) for key, entry in serial[3].items()}
    assert runner.simulations == 3 * len(known) * 2


@pytest.mark.parametrize("failing", [0, 1])
def test_a_state_that_fails_side_by_side_fails_the_table(failing):
    spec = {"values": [crossing, level], "failing": failing, "fail_at": (2.0, 20.0)}
    with pytest.raises(methods.EntryFailed):
        pooled_run(spec)


def test_a_pooled_entry_that_no_round_ran_fails():
    runner = methods.StateRunner(learning_jobs({"values": [crossing, level]}))
    wrapper = methods.PooledStates(runner.jobs, runner)
    wrapper.grid(XS, YS)
    assert wrapper.entry(1.5, 15.0).value == pytest.approx(80 * PS, abs=0.01 * PS)
    with pytest.raises(methods.EntryFailed):
        wrapper.entry(1.25, 15.0)


def test_the_learnt_fields_decide_the_values(monkeypatch):
    # the case above would not see a state that lost what it learnt: here every round
    # starts afresh, and the table differs from the serial one
    spec = {"values": [crossing, level]}
    serial = methods.characterise(methods.WorstOverStates(learning_jobs(spec)), XS, YS, 5 * PS, 2)
    fresh = {"references": {}, "misses": {"lookup": []}, "slope": None}
    monkeypatch.setattr(methods, "learnt", lambda job: fresh)
    runner = methods.StateRunner(learning_jobs(spec))
    table = methods.characterise(methods.PooledStates(runner.jobs, runner), XS, YS, 5 * PS, 2)[0]
    assert not np.array_equal(table.values, serial[0].values)
