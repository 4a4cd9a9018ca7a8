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
