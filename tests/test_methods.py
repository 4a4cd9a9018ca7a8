import math

import pytest

from ulholdcontour import methods
from ulholdcontour.bench import Outcome

PS = 1e-12
REFERENCE = 272 * PS


class StubBench:
    def __init__(self, after=1, before=0):
        self.stored_pair = (after, before)

    def stored(self, pin, table):
        return self.stored_pair


def job(method, after=1, before=0):
    return methods.TableJob(StubBench(after, before), method, "D",
                            ("setup_rising", "rise_constraint"), 0.5e-15, methods.Settings())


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
    guess, step = methods.TableJob.predict(values, row, 1)
    assert guess == pytest.approx(25 * PS)
    assert methods.TableJob.predict([], [], 0) == (None, None)
    assert methods.TableJob.predict(values, [], 2)[0] == 40 * PS
