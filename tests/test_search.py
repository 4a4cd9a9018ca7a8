import math

import pytest

from ulholdcontour import search

PS = 1e-12
ROOT = 71.5 * PS
LIMIT = 1.10 * 272 * PS


def pushout(setup):
    """Convex push-out curve: delay falls steeply, then flattens."""
    delay = 272 * PS + 14 * PS * math.exp(-(setup - 60 * PS) / (9 * PS)) * 2.0
    return delay


def shifted(setup):
    return pushout(setup) - pushout(ROOT) + LIMIT


def probe_for(curve, counter):
    def probe(setup):
        counter.append(setup)
        distance = curve(setup) - LIMIT
        return distance <= 0, distance
    return probe


def test_model_curve_is_convex_with_root_at_71_5_ps():
    assert shifted(ROOT) == pytest.approx(LIMIT)
    a, b, c = shifted(60 * PS), shifted(70 * PS), shifted(80 * PS)
    assert a - b > b - c > 0


def test_illinois_closes_to_resolution_within_steps():
    calls = []
    trace = []
    value = search.narrow(probe_for(shifted, calls), (60 * PS, shifted(60 * PS) - LIMIT),
                          (120 * PS, shifted(120 * PS) - LIMIT), 0.1 * PS, 20, trace)
    assert ROOT <= value <= ROOT + 0.1 * PS
    assert len(calls) <= 10


def test_plain_regula_falsi_leaves_failing_end_behind():
    calls = []
    with pytest.raises(search.SearchFailed):
        search.narrow(probe_for(shifted, calls), (60 * PS, shifted(60 * PS) - LIMIT),
                      (120 * PS, shifted(120 * PS) - LIMIT), 0.1 * PS, 20, [], illinois=False)
    assert min(calls) > ROOT


def test_bisection_where_an_end_has_no_distance():
    calls = []

    def probe(setup):
        calls.append(setup)
        if setup < 65 * PS:
            return False, None
        distance = shifted(setup) - LIMIT
        return distance <= 0, distance

    result = search.least_passing(probe, 100 * PS, 10 * PS, 0.1 * PS, 12, 20)
    assert ROOT <= result.value <= ROOT + 0.1 * PS


def test_bracket_found_from_either_side():
    for guess in (30 * PS, 200 * PS):
        result = search.least_passing(probe_for(shifted, []), guess, 5 * PS, 0.1 * PS, 12, 20)
        assert ROOT <= result.value <= ROOT + 0.1 * PS


def test_no_bracket_fails():
    with pytest.raises(search.SearchFailed):
        search.least_passing(lambda x: (False, None), 0.0, 1 * PS, 0.1 * PS, 12, 20)


def test_out_of_steps_fails_and_reports_no_guess():
    with pytest.raises(search.SearchFailed):
        search.least_passing(probe_for(shifted, []), 100 * PS, 10 * PS, 0.1 * PS, 12, 3,
                             illinois=None)


def test_bisection_step_count_for_method_a():
    calls = []

    def probe(setup):
        calls.append(setup)
        return setup >= ROOT, None

    result = search.least_passing(probe, 50 * PS, 10 * PS, 0.1 * PS, 12, 20, illinois=None)
    assert ROOT <= result.value <= ROOT + 0.1 * PS
    assert len(calls) <= 14


def test_newton_step_from_a_known_slope_brackets_in_two_runs():
    calls = []
    slope = (shifted(ROOT + 0.5 * PS) - shifted(ROOT - 0.5 * PS)) / (1 * PS)
    result = search.least_passing(probe_for(shifted, calls), ROOT - 3 * PS, 1.6 * PS, 0.1 * PS, 12, 20,
                                  slope=slope)
    assert ROOT <= result.value <= ROOT + 0.1 * PS
    first, second = calls[:2]
    assert first < ROOT < second
    assert len(calls) <= 5
    assert result.slope < 0


def test_newton_step_is_skipped_without_a_slope_or_for_method_a():
    for illinois, slope in ((True, None), (None, -1.0)):
        calls = []
        search.least_passing(probe_for(shifted, calls), ROOT - 3 * PS, 1.6 * PS, 0.1 * PS, 12, 20,
                             illinois=illinois, slope=slope)
        assert calls[1] == pytest.approx(ROOT - 3 * PS + 1.6 * PS)


def test_aimed_illinois_closes_a_straight_line_in_two_runs_after_the_bracket():
    # a straight line lets the secant land on the root, so the two aimed runs straddle it
    calls = []

    def probe(x):
        calls.append(x)
        return x >= ROOT, (ROOT - x) * 1e3

    value = search.narrow(probe, (60 * PS, (ROOT - 60 * PS) * 1e3), (80 * PS, (ROOT - 80 * PS) * 1e3),
                          0.1 * PS, 20, [])
    assert ROOT <= value <= ROOT + 0.1 * PS
    assert len(calls) == 2


def test_slope_of_needs_two_settled_runs_apart():
    assert search.slope_of([(1.0, False, None), (2.0, True, -1.0)], 0.1) is None
    assert search.slope_of([(1.0, False, 1.0), (1.01, True, -1.0)], 0.1) is None
    assert search.slope_of([(1.0, False, 1.0), (3.0, True, -1.0)], 0.1) == pytest.approx(-1.0)
    assert search.slope_of([(3.0, True, -1.0), (1.0, False, 1.0)], 0.1) == pytest.approx(-1.0)


def test_a_bracket_of_the_resolution_closes_despite_rounding_and_one_just_past_does_not():
    calls = []

    def probe(x):
        calls.append(x)
        return x >= ROOT, None

    resolution = 0.1 * PS
    low = ROOT - 0.05 * PS
    assert search.narrow(probe, (low, None), (low + resolution * (1 + 1e-9), None), resolution, 20, [],
                         illinois=None) == low + resolution * (1 + 1e-9)
    assert calls == []
    search.narrow(probe, (low, None), (low + resolution * (1 + 1e-5), None), resolution, 20, [], illinois=None)
    assert len(calls) == 1


def test_walk_takes_the_secant_of_two_settled_runs_once_they_are_known():
    # a stale slope three times too steep leaves the Newton step short; the secant then crosses
    calls = []
    slope = 3 * (shifted(ROOT + 0.5 * PS) - shifted(ROOT - 0.5 * PS)) / (1 * PS)
    result = search.least_passing(probe_for(shifted, calls), ROOT + 6 * PS, 1.6 * PS, 0.1 * PS, 12, 20,
                                  slope=slope)
    assert ROOT <= result.value <= ROOT + 0.1 * PS
    assert calls[0] > calls[1] > ROOT > calls[2]
    assert len(calls) <= 7


def test_newton_from_the_settled_end_where_the_other_did_not_settle():
    calls = []

    def probe(setup):
        calls.append(setup)
        if setup < ROOT:
            return False, None
        return True, (ROOT - setup) * 1e3

    value = search.narrow(probe, (ROOT - 4 * PS, None), (ROOT + 3 * PS, -3 * PS * 1e3), 0.1 * PS, 20,
                          [(ROOT + 5 * PS, True, -5 * PS * 1e3), (ROOT + 3 * PS, True, -3 * PS * 1e3)])
    assert ROOT <= value <= ROOT + 0.1 * PS
    assert len(calls) == 2


def test_newton_from_the_settled_end_that_lands_outside_the_bracket_bisects():
    calls = []

    def probe(setup):
        calls.append(setup)
        if setup < ROOT:
            return False, None
        return True, -0.1 + 0.099 * math.exp(-(setup - ROOT) / (0.05 * PS))

    # the settled runs' secant puts the limit 100 ps below the passing end, past the failing end
    trace = [(ROOT + 31 * PS, True, -0.1), (ROOT + 30 * PS, True, -0.099)]
    value = search.narrow(probe, (ROOT - 20 * PS, None), (ROOT + 30 * PS, -0.099), 0.1 * PS, 20, trace)
    assert ROOT <= value <= ROOT + 0.1 * PS
    assert calls[0] == pytest.approx(ROOT + 5 * PS)


def test_once_three_runs_do_not_halve_the_bracket_the_rest_bisect():
    # a huge distance on the failing side pins every secant to the passing end, which then
    # creeps by half the resolution a run
    calls = []

    def probe(setup):
        calls.append(setup)
        if setup < ROOT:
            return False, 1e6
        return True, -1e-9 * (setup - ROOT) / PS - 1e-12

    value = search.narrow(probe, (ROOT - 20 * PS, 1e6), (ROOT + 10 * PS, probe(ROOT + 10 * PS)[1]),
                          0.1 * PS, 20, [])
    calls = calls[1:]
    assert ROOT <= value <= ROOT + 0.1 * PS
    assert calls[:3] == pytest.approx([ROOT + 9.95 * PS, ROOT + 9.9 * PS, ROOT + 9.85 * PS], abs=0.011 * PS)
    assert calls[3] == pytest.approx((ROOT - 20 * PS + ROOT + 9.85 * PS) / 2, abs=0.011 * PS)
    assert len(calls) <= 12


def test_walk_doubles_after_two_newton_runs_that_fall_short():
    # a limit behind a cliff: the settled side is nearly flat, so Newton creeps and then the walk takes over
    calls = []

    def probe(setup):
        calls.append(setup)
        if setup < ROOT:
            return False, None
        return True, -1.0 - 1e-3 * (setup - ROOT) / PS

    result = search.least_passing(probe, ROOT + 40 * PS, 1.6 * PS, 0.1 * PS, 12, 20, slope=-1e15)
    assert ROOT <= result.value <= ROOT + 0.1 * PS
    moves = [b - a for a, b in zip(calls, calls[1:])]
    assert abs(moves[0]) < 0.1 * PS and abs(moves[1]) < 0.1 * PS
    assert moves[2] == pytest.approx(-1.6 * PS) and moves[3] == pytest.approx(-3.2 * PS)


# a floor: the least passing value never lies below it

def floor_probe(root, seen):
    def probe(x):
        seen.append(x)
        return x >= root, (root - x) / PS
    return probe


PS = 1e-12


@pytest.mark.parametrize("guess", [30 * PS, -5 * PS])
def test_a_pass_at_the_floor_ends_the_search_there(guess):
    seen = []
    result = search.least_passing(floor_probe(-3 * PS, seen), guess, 10 * PS, 0.1 * PS, 12, 20, floor=0.0)
    assert result.value == 0.0 and result.bracket == (None, 0.0)
    assert min(seen) == 0.0


def test_a_fail_at_the_floor_brackets_the_root_just_above_it():
    seen = []
    result = search.least_passing(floor_probe(0.1 * PS, seen), 30 * PS, 10 * PS, 0.1 * PS, 12, 20, floor=0.0)
    assert 0.1 * PS <= result.value <= 0.2 * PS
    assert min(seen) == 0.0


def test_without_a_floor_the_walk_goes_below_zero():
    seen = []
    result = search.least_passing(floor_probe(-3 * PS, seen), 30 * PS, 10 * PS, 0.1 * PS, 12, 20)
    assert -3 * PS <= result.value <= -2.9 * PS
