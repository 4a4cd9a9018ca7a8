import math
import pytest

from ulholdcontour.waveform import Thresholds, edge, ordered, pulse

PS = 1e-12
NS = 1e-9
KIT = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError("time outside the points")


def test_ramp_spans_full_swing_for_20_80_slew():
    assert KIT.ramp(1.5 * NS, True) == pytest.approx(2.5 * NS)
    start, end = edge(KIT, 10 * NS, 0.6 * NS, True)
    assert start == (pytest.approx(9.5 * NS), 0.0)
    assert end == (pytest.approx(10.5 * NS), 1.0)


def test_derate_scales_the_ramp():
    derated = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 0.5)
    assert derated.ramp(0.8 * NS, False) == pytest.approx(0.5 * NS)


def test_wide_pulse_has_flat_top():
    points = pulse(KIT, 0.0, 5 * NS, 10 * PS, 10 * PS, True)
    assert [level for _, level in points] == [0.0, 1.0, 1.0, 0.0]
    assert level_at(points, 0.0) == pytest.approx(0.5)
    assert level_at(points, 5 * NS) == pytest.approx(0.5, abs=1e-3)


def test_overlapping_ramps_give_lower_of_the_two():
    # 1.5 ns slew is a 2.5 ns ramp; s = 100 ps and h = 0 overlap
    lead, trail = -100 * PS, 0.0
    points = pulse(KIT, lead, trail, 1.5 * NS, 1.5 * NS, True)
    times = [time for time, _ in points]
    assert times == sorted(times)
    top = max(level for _, level in points)
    assert top == pytest.approx((1.25 * NS + 50 * PS) / (2.5 * NS))
    for time in (-1.0 * NS, -0.3 * NS, -50 * PS, 0.4 * NS):
        rising = min(1.0, max(0.0, (time - (lead - 1.25 * NS)) / (2.5 * NS)))
        falling = min(1.0, max(0.0, ((trail + 1.25 * NS) - time) / (2.5 * NS)))
        assert level_at(points, time) == pytest.approx(min(rising, falling), abs=1e-6)


def test_negative_width_pulse_vanishes_in_order():
    points = pulse(KIT, 1 * NS, -2 * NS, 1.5 * NS, 1.5 * NS, True)
    assert all(level == 0.0 for _, level in points)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_low_pulse_is_the_upper_of_the_ramps():
    high = pulse(KIT, 0.0, 50 * PS, 1 * NS, 1 * NS, True)
    low = pulse(KIT, 0.0, 50 * PS, 1 * NS, 1 * NS, False)
    assert [1.0 - level for _, level in low] == [level for _, level in high]


def test_ordered_nudges_equal_times():
    points = ordered([(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.0)])
    assert points[2][0] > points[1][0]


def test_ordered_keeps_a_time_one_rounding_step_ahead_apart_in_the_deck():
    # a zero-width low pulse of the latch capturing a 0 (dlxtp_1 at (0.01, 0.01) ns, s + h = -160.6 ps):
    # its last point came out one rounding step after the nudged one before, and both were
    # written as 1.12466867e-09, so ngspice refused the deck
    start = 1.12466767e-09
    points = ordered([(start, 1.0), (start, 1.0), (start + 1e-15, 1.0),
                      (math.nextafter((start + 1e-15) + 1e-15, 1.0), 1.0)])
    written = [f"{time:.9g}" for time, _ in points]
    assert len(set(written)) == len(written)
    assert all(b - a >= 1e-15 * (1 - 1e-9) for (a, _), (b, _) in zip(points, points[1:]))


def test_ordered_leaves_points_far_apart_as_they_are():
    points = [(0.0, 0.0), (1e-12, 1.0), (2e-12, 1.0), (5e-9, 0.0)]
    assert ordered(points) == points
