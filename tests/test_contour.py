import contextlib
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ulholdcontour import contour, methods
from ulholdcontour.bench import Outcome
from ulholdcontour.slots import Slots

PS = 1e-12


class Counter:
    simulations = 0
    hits = 0
    time_points = 0

    def __init__(self):
        self.ledger = {}


class HyperbolaPair:
    """A state whose contour is (s - s_b)(h - h_b) = k, scaled by `stretch` along hold."""

    def __init__(self, limits, k, bench, stretch=1.0):
        self.pin = "D"
        self.setup_job = SimpleNamespace(table=("setup_rising", "rise_constraint"), forget=lambda: None)
        self.hold_job = SimpleNamespace(table=("hold_rising", "fall_constraint"), forget=lambda: None)
        self.settings = methods.Settings()
        self.bench = bench
        self.limits = limits
        self.k = k
        self.stretch = stretch

    def limit(self, which, data_slew, clock_slew, guess):
        return self.limits[which]

    def probe(self, data_slew, clock_slew, setup, hold):
        self.bench.simulations += 1
        across, up = setup - self.limits[0], (hold - self.limits[1]) / self.stretch
        if across <= 0 or up <= 0:
            return False, None
        distance = 1 - across * up / self.k
        return distance <= 0, distance


def tracer(*pairs):
    bench = Counter()
    jobs = [HyperbolaPair(limits, k, bench, stretch) for limits, k, stretch in pairs]
    return contour.ContourTable(jobs), bench


def rays_of(root):
    return [(angle, root(angle)) for angle in contour.ANGLES]


def hyperbola_root(k):
    return lambda angle: math.sqrt(k / (math.cos(math.radians(angle)) * math.sin(math.radians(angle))))


def test_optimism_and_pair_of_a_hyperbola_by_hand():
    # r45^2 cos45 sin45 = k, so r45 = sqrt(2k), and the pair is the corner plus sqrt(k) on each axis
    k = (30 * PS) ** 2
    table, _ = tracer(((70 * PS, -30 * PS), k, 1.0))
    found = table.entry(0.01e-9, 0.01e-9)
    assert not found.collapsed
    assert found.length == pytest.approx(math.sqrt(2 * k), abs=0.15 * PS)
    assert found.optimism == pytest.approx(30 * PS, abs=0.1 * PS)
    assert found.setup == pytest.approx(100 * PS, abs=0.1 * PS)
    assert found.hold == pytest.approx(0 * PS, abs=0.1 * PS)
    # the margin is the same on both axes: a factor of two or a swapped axis would show here
    assert found.setup - found.corner[0] == pytest.approx(found.optimism, abs=1e-6 * PS)
    assert found.hold - found.corner[1] == pytest.approx(found.optimism, abs=1e-6 * PS)
    data = found.as_json(True)
    assert data["ray_length"] == found.length and data["optimism"] == found.optimism
    assert data["setters"] == [0, 0, 0] and [ray["angle"] for ray in data["rays"]] == [45.0]


def test_the_pair_passes_and_falls_short_within_the_resolution():
    k = (20 * PS) ** 2
    table, _ = tracer(((50 * PS, 10 * PS), k, 2.0))
    found = table.entry(0.01e-9, 0.01e-9)
    job = table.jobs[0]
    assert job.probe(0, 0, *found.pair)[0]
    assert not job.probe(0, 0, *contour.point(found.corner, 45.0, found.length - 0.1 * PS))[0]


def test_every_ray_of_a_plotted_entry_passes_and_falls_short_within_the_resolution():
    k = (20 * PS) ** 2
    table, _ = tracer(((50 * PS, 10 * PS), k, 2.0))
    found = table.plot(table.entry(0.01e-9, 0.01e-9))
    job = table.jobs[0]
    assert {15.0, 30.0, 45.0, 60.0, 75.0} <= {ray.angle for ray in found.rays}
    for ray in found.rays:
        assert job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root))[0]
        assert not job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root - 0.1 * PS))[0]
    assert found.plotted and found.as_json(True)["knee"] == found.knee


def test_a_warm_start_closes_the_diagonal_in_a_few_runs():
    k = (25 * PS) ** 2
    table, bench = tracer(((60 * PS, -20 * PS), k, 1.5))
    first = table.entry(0.01e-9, 0.01e-9)
    table.jobs[0].k = k * 1.05
    second = table.entry(0.02e-9, 0.01e-9, predict=lambda angle, state: (first.root(angle) * 1.025, 0.03))
    assert first.runs <= 12
    assert second.runs <= 5


def test_a_root_of_zero_is_a_collapsed_pair():
    table, bench = tracer(((60 * PS, -20 * PS), 0.0, 1.0))
    table.jobs[0].probe = lambda *args: (True, -1.0)
    found = table.entry(0.01e-9, 0.01e-9)
    assert found.collapsed and found.rays == [] and found.length == 0.0
    assert found.pair == (60 * PS, -20 * PS) and found.optimism == 0.0
    assert found.setters == (0, 0, None)
    assert table.plot(found).knee["pair"] == [60 * PS, -20 * PS]


class DiagonalPair(HyperbolaPair):
    """A state that passes along the 45 degree ray from `needed` on, and nowhere short of it."""

    def __init__(self, bench, needed, corner=(60 * PS, -20 * PS)):
        super().__init__(corner, 0.0, bench)
        self.needed = needed

    def probe(self, data_slew, clock_slew, setup, hold):
        self.bench.simulations += 1
        self.seen.append((setup, hold))
        distance = math.hypot(setup - self.limits[0], hold - self.limits[1])
        if setup < self.limits[0] or hold < self.limits[1]:
            distance = -distance
        return distance >= self.needed - 1e-18, (self.needed - distance) / PS


def diagonal_table(needed):
    bench = Counter()
    job = DiagonalPair(bench, needed)
    job.seen = []
    return contour.ContourTable([job]), job


@pytest.mark.parametrize("predicted", [None, 0.0, 0.5 * PS, 3 * PS])
def test_a_root_just_past_zero_is_found_to_the_resolution(predicted):
    table, job = diagonal_table(0.1 * PS)
    predict = None if predicted is None else (lambda angle, state: (predicted, 0.03))
    found = table.entry(0.01e-9, 0.01e-9, predict=predict)
    assert not found.collapsed
    assert 0.1 * PS <= found.length <= 0.2 * PS
    assert found.pair[0] - found.corner[0] == pytest.approx(found.length / math.sqrt(2))


@pytest.mark.parametrize("predicted, corner_runs", [(0.5 * PS, 1), (0.99 * PS, 1), (1.01 * PS, 0), (30 * PS, 0)])
def test_the_corner_is_run_on_its_own_only_near_a_predicted_root_of_zero(predicted, corner_runs):
    table, job = diagonal_table(20 * PS)
    table.entry(0.01e-9, 0.01e-9, predict=lambda angle, state: (predicted, 0.03))
    assert job.seen.count(job.limits) == corner_runs


@pytest.mark.parametrize("predicted", [0.0, 0.5 * PS])
def test_a_predicted_zero_that_holds_takes_one_run(predicted):
    table, job = diagonal_table(0.0)
    found = table.entry(0.01e-9, 0.01e-9, predict=lambda angle, state: (predicted, 0.03))
    assert found.collapsed and len(job.seen) == 1


@pytest.mark.parametrize("predicted", [5 * PS, 80 * PS])
def test_a_prediction_wrong_on_either_side_still_finds_the_root(predicted):
    # the root is 25 ps: a prediction of 5 ps is low, one of 80 ps high, both with a 3% step
    table, job = diagonal_table(25 * PS)
    found = table.entry(0.01e-9, 0.01e-9, predict=lambda angle, state: (predicted, 0.03))
    assert 25 * PS <= found.length <= 25.1 * PS
    assert found.runs <= 16


# side states: the envelope's 45 degree root

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_of_two_states_whose_knees_do_not_dominate(order):
    # review finding 16: knees (150, -40) and (147, -36) ps on hyperbolas of equal k
    k = (10 * PS) ** 2
    states = [((140 * PS, -50 * PS), k, 1.0), ((137 * PS, -46 * PS), k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    found = table.entry(0.01e-9, 0.01e-9)
    assert found.corner == (140 * PS, -46 * PS)
    passes = [job.probe(0, 0, *contour.point(found.corner, 45.0, found.length + 0.1 * PS))[0]
              for job in table.jobs]
    short = [job.probe(0, 0, *contour.point(found.corner, 45.0, found.length - 0.1 * PS))[0]
             for job in table.jobs]
    assert all(passes) and not all(short)
    # the greatest of each coordinate of the states' own 45 degree pairs lies on no contour:
    # 1 ps short of it still passes in both
    own = [table.own_contour(0.01e-9, 0.01e-9, number, table.jobs[number].limits, None).pair
           for number in range(2)]
    greatest = (max(pair[0] for pair in own), max(pair[1] for pair in own))
    step = 1 * PS / math.sqrt(2)
    assert all(job.probe(0, 0, greatest[0] - step, greatest[1] - step)[0] for job in table.jobs)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_root_names_the_state_that_set_it(order):
    k = (10 * PS) ** 2
    states = [((100 * PS, 0.0), k, 1.0), ((100 * PS, 0.0), 4 * k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    found = table.entry(0.01e-9, 0.01e-9)
    larger = order.index(1)
    assert {ray.state for ray in found.rays} == {larger}
    assert found.setters == (0, 0, larger)
    assert found.length == pytest.approx(math.sqrt(8 * k), abs=0.15 * PS)


def counted(tracer_table):
    runs = []
    for job in tracer_table.jobs:
        job.calls = 0
        probe = job.probe

        def counting(*args, job=job, probe=probe):
            job.calls += 1
            return probe(*args)
        job.probe = counting
        runs.append(job)
    return runs


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("named", ["larger", "smaller"])
def test_the_named_setter_is_solved_first_and_the_other_checked_once(order, named):
    # two states whose roots are 28.3 and 14.1 ps. Where the neighbour named the larger, the other
    # state takes one check run at its root plus the resolution. Where it named the smaller, the
    # larger fails that check run and is searched, and the envelope's root is still the larger.
    k = (10 * PS) ** 2
    states = [((100 * PS, 0.0), 4 * k, 1.0), ((100 * PS, 0.0), k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    jobs = counted(table)
    larger = order.index(0)
    predict = lambda angle, state: ((28 if named == "larger" else 14) * PS, 0.03)
    predict.setter = larger if named == "larger" else 1 - larger
    found = table.entry(0.01e-9, 0.01e-9, predict)
    assert found.setters[2] == larger
    assert found.length == pytest.approx(math.sqrt(8 * k), abs=0.15 * PS)
    assert jobs[larger].calls >= 2
    if named == "larger":
        assert jobs[1 - larger].calls == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_setters_that_swap_between_neighbouring_entries_are_followed(order):
    # state A's contour shrinks and B's grows along the row, so the setter swaps midway
    bench = Counter()
    grow = [((100 * PS, 0.0), k * PS * PS, 1.0) for k in (400, 100)]
    table = contour.ContourTable([HyperbolaPair(*grow[i][:2], bench) for i in order])
    slews = [0.01e-9, 0.02e-9, 0.04e-9, 0.08e-9]
    known = {}
    for step, x in enumerate(slews):
        for number, job in enumerate(table.jobs):
            job.k = (400 - 100 * step if order[number] == 0 else 100 + 100 * step) * PS * PS
        predict = contour.GridPredictor(known, slews, [0.01e-9], (x, 0.01e-9))
        known[(x, 0.01e-9)] = table.entry(x, 0.01e-9, predict)
    setters = [known[(x, 0.01e-9)].setters[2] for x in slews]
    assert setters == [order.index(0), order.index(0), order.index(1), order.index(1)]
    for x, step in zip(slews, range(4)):
        expected = math.sqrt(2 * max(400 - 100 * step, 100 + 100 * step)) * PS
        assert known[(x, 0.01e-9)].length == pytest.approx(expected, abs=0.15 * PS)


def test_a_state_that_passes_at_the_corner_sets_no_root():
    k = (10 * PS) ** 2
    table, _ = tracer(((100 * PS, 0.0), k, 1.0), ((90 * PS, -10 * PS), 0.0, 1.0))
    table.jobs[1].probe = lambda *args: (True, -1.0)
    found = table.entry(0.01e-9, 0.01e-9)
    assert {ray.state for ray in found.rays} == {0}


@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_pair_in_both_orders(values):
    contours = [SimpleNamespace(optimism=value * PS, setters=(0, 0, number)) for number, value in enumerate(values)]
    at, state, optimism = contour.worst_pair(contours)
    assert at == values.index(7.0) and state == at and optimism == 7.0 * PS


def test_worst_pair_refuses_nothing_and_nan():
    with pytest.raises(contour.ContourError):
        contour.worst_pair([])
    with pytest.raises(ValueError):
        contour.worst_pair([SimpleNamespace(optimism=float("nan"), setters=(0, 0, 0))])


def root_from(written, own, k):
    """45 degree distance from the written pair to the hyperbola (s - s0)(h - h0) = k, by hand."""
    dx, dy = written[0] - own[0], written[1] - own[1]
    u = (-(dx + dy) + math.sqrt((dx + dy) ** 2 - 4 * (dx * dy - k))) / 2
    return u * math.sqrt(2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_state_optimism_is_taken_from_the_written_pair(order):
    # review finding 21: corners (130, -60) and (120, -55) ps; the written pair is (130, -55)
    k = (25 * PS) ** 2 / 2
    states = [((130 * PS, -60 * PS), k, 1.0), ((120 * PS, -55 * PS), k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    found = table.plot(table.entry(0.01e-9, 0.01e-9))
    assert found.corner == (130 * PS, -55 * PS)
    expected = [root_from(found.corner, states[i][0], k) for i in order]
    assert found.state_lengths == pytest.approx(expected, abs=0.15 * PS)
    assert found.length == pytest.approx(max(expected), abs=0.15 * PS)
    assert found.as_json(True)["state_optimism"] == pytest.approx([value / math.sqrt(2) for value in expected],
                                                                  abs=0.15 * PS)
    # from each state's own corner both would read 25 ps, which no written pair gives up
    assert max(expected) < 22 * PS
    at, state, optimism = contour.worst_pair([found])
    assert state == order.index(0) and optimism == found.optimism


# the knee: the least s + h on a spline through the rays, at the plotted entries only

def sums_of(values, angles=(15.0, 30.0, 45.0, 60.0, 75.0)):
    """Rays whose s + h beyond the corner takes the given values (ps) at the given angles."""
    return [(angle, value * PS / sum(contour.direction(angle))) for angle, value in zip(angles, values)]


def test_sum_curve_passes_through_every_ray_and_a_line_exactly():
    rays = sums_of([30, 10, 12, 20, 40])
    curve = contour.SumCurve(rays)
    for angle, root in rays:
        assert curve(angle) == pytest.approx(root * sum(contour.direction(angle)))
    line = contour.SumCurve(sums_of([2 * angle for angle in (15.0, 30.0, 45.0, 60.0, 75.0)]))
    assert line(37.3) == pytest.approx(74.6 * PS)
    with pytest.raises(contour.ContourError):
        curve(80.0)


def test_spline_knee_of_a_symmetric_hyperbola_is_at_45_degrees():
    angle, bound = contour.spline_knee(rays_of(hyperbola_root(100 * PS * PS)))
    assert angle == pytest.approx(45.0, abs=0.5) and not bound


def test_spline_knee_of_a_lopsided_contour_against_a_dense_search():
    # u^2 v = k: the knee leans towards the setup axis
    def root(angle):
        theta = math.radians(angle)
        return (1.0 / (math.cos(theta) ** 2 * math.sin(theta))) ** (1 / 3)

    angles = np.linspace(1, 89, 8801)
    sums = [root(angle) * (math.cos(math.radians(angle)) + math.sin(math.radians(angle))) for angle in angles]
    truth = angles[int(np.argmin(sums))]
    assert truth < 40
    assert contour.spline_knee(rays_of(root))[0] == pytest.approx(truth, abs=3.0)


@pytest.mark.parametrize("mirror", [False, True])
def test_spline_knee_at_an_outer_ray_is_a_bound_in_both_orders(mirror):
    values = [10, 20, 30, 40, 50]
    angle, bound = contour.spline_knee(sums_of(values[::-1] if mirror else values))
    assert bound and angle == (75.0 if mirror else 15.0)


def test_spline_knee_refuses_garbled_rays():
    good = sums_of([30, 10, 12, 20, 40])
    with pytest.raises(contour.ContourError):
        contour.spline_knee(good[:2])
    with pytest.raises(contour.ContourError):
        contour.spline_knee([(15.0, 1 * PS), (30.0, float("nan")), (45.0, 1 * PS)])
    with pytest.raises(contour.ContourError):
        contour.spline_knee([(15.0, 1 * PS), (30.0, -1 * PS), (45.0, 1 * PS)])
    with pytest.raises(contour.ContourError):
        contour.spline_knee(good[:2] + good[1:])


class ModelPair(HyperbolaPair):
    """A state whose contour lies at root(angle) from its corner along every ray."""

    def __init__(self, bench, root, limits=(100 * PS, -40 * PS)):
        super().__init__(limits, 0.0, bench)
        self.root_at = root

    def probe(self, data_slew, clock_slew, setup, hold):
        self.bench.simulations += 1
        across, up = setup - self.limits[0], hold - self.limits[1]
        if across <= 0 or up <= 0:
            return False, None
        angle = math.degrees(math.atan2(up, across))
        needed = self.root_at(angle)
        distance = math.hypot(across, up)
        return distance >= needed, (needed - distance) / needed


def model_root(sums):
    """root(angle) of a contour whose s + h beyond the corner is sums(angle), in ps."""
    return lambda angle: sums(angle) * PS / sum(contour.direction(angle))


def traced(sums, plot=False):
    table = contour.ContourTable([ModelPair(Counter(), model_root(sums))])
    found = table.entry(0.01e-9, 0.01e-9)
    return table.plot(found) if plot else found


def test_the_knee_beyond_75_degrees_is_found_on_the_extra_rays():
    # s + h least at 80 degrees: 82.5 degrees is solved and the knee lies inside
    found = traced(lambda angle: 40.0 + ((angle - 80.0) / 10.0) ** 2, plot=True)
    angles = {ray.angle for ray in found.rays}
    assert 82.5 in angles and 86.25 not in angles
    assert not found.knee["bound"]
    assert found.knee["angle"] == pytest.approx(80.0, abs=1.5)
    assert found.knee["sum"] == pytest.approx(sum(found.corner) + 40 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("mirror", [False, True])
def test_a_knee_still_on_the_last_ray_is_reported_as_a_bound(mirror):
    # s + h falls all the way to the axis: the last extra ray holds the least, a bound
    found = traced(lambda angle: 40.0 + ((90.0 - angle if mirror else angle) / 10.0), plot=True)
    angles = {ray.angle for ray in found.rays}
    assert {3.75, 7.5} <= angles if not mirror else {82.5, 86.25} <= angles
    assert found.knee["bound"] and found.knee["angle"] == (3.75 if not mirror else 86.25)


def test_a_knee_ray_that_fails_is_reported_and_the_pair_stands():
    table = contour.ContourTable([ModelPair(Counter(), model_root(lambda angle: 40.0 + ((angle - 38.0) / 9.0) ** 2))])
    found = table.entry(0.01e-9, 0.01e-9)
    pair = found.pair
    probe = table.jobs[0].probe

    def refusing(data_slew, clock_slew, setup, hold):
        across, up = setup - found.corner[0], hold - found.corner[1]
        if across > 0 and abs(math.degrees(math.atan2(up, across)) - 45.0) > 1e-6:
            raise methods.EntryFailed("contour point lies beyond the far values")
        return probe(data_slew, clock_slew, setup, hold)
    table.jobs[0].probe = refusing
    table.plot(found)
    assert found.knee is None and "far values" in found.knee_failed
    assert found.pair == pair and found.plotted
    assert found.as_json(True)["knee_failed"] == found.knee_failed


def test_the_knee_is_solved_on_one_more_ray_where_none_lies():
    found = traced(lambda angle: 40.0 + ((angle - 38.0) / 9.0) ** 2, plot=True)
    assert len(found.rays) == 6
    knee = found.knee["angle"]
    assert knee not in (15.0, 30.0, 45.0, 60.0, 75.0) and knee == pytest.approx(38.0, abs=1.0)
    assert found.knee["pair"] == pytest.approx(list(contour.point(found.corner, knee, found.root(knee))))


# the written pair moves continuously where the knee steps

def straightening(count=21):
    """s + h of contours that straighten step by step, with a slight tilt towards 75 degrees."""
    return [lambda angle, bend=10.0 * (1 - k / (count - 1)):
            60.0 + bend * abs((angle - 32.0) / 15.0) ** 1.3 - 0.3 * (angle - 32.0) / 15.0
            for k in range(count)]


def test_a_straightening_family_moves_the_written_pair_by_under_2_ps_where_the_knee_jumps():
    found = [traced(sums, plot=True) for sums in straightening()]
    steps = [math.dist(a.pair, b.pair) for a, b in zip(found, found[1:])]
    assert max(steps) < 2 * PS
    knees = [item.knee["pair"] for item in found]
    assert max(math.dist(a, b) for a, b in zip(knees, knees[1:])) > 20 * PS


def two_dips(depth):
    """s + h with dips at 22 and 68 degrees; the one at 68 is `depth` ps deeper."""
    return lambda angle: 50.0 + min(((angle - 22.0) / 8.0) ** 2, ((angle - 68.0) / 8.0) ** 2 - depth)


def test_a_curve_with_two_dips_gives_written_pairs_within_a_fifth_of_a_ps():
    found = [traced(two_dips(depth), plot=True) for depth in (-0.1, 0.1)]
    assert math.dist(found[0].pair, found[1].pair) < 0.2 * PS
    # the knee goes from one dip to the other
    assert found[0].knee["angle"] < 45.0 < found[1].knee["angle"]


def test_the_two_entries_of_review_finding_22_give_written_pairs_within_a_fifth_of_a_ps():
    # s + h at 15, 30, 45 and 60 degrees of (F+30, F, F+0.05, F+1) and (F+30, F, F-0.05, F+1) ps
    F = 40.0
    found = []
    for middle in (F + 0.05, F - 0.05):
        table = dict(zip((15.0, 30.0, 45.0, 60.0, 75.0), (F + 30, F, middle, F + 1, F + 30)))
        curve = lambda angle, table=table: float(np.interp(angle, list(table), list(table.values())))
        found.append(traced(curve))
    assert math.dist(found[0].pair, found[1].pair) < 0.2 * PS


# the split rule: a written pair creases where the state that sets s_b, h_b or the root changes

CREASE_SLEWS = [0.01e-9 * (150 ** (k / 4)) for k in range(5)]


class CreasePair(HyperbolaPair):
    """s_b follows `setup` of the slews; k = 0 passes at its own corner and beyond."""

    def __init__(self, bench, setup, k):
        super().__init__((0.0, -20 * PS), k, bench)
        self.setup = setup

    def limit(self, which, data_slew, clock_slew, guess):
        return (self.setup(data_slew, clock_slew), -20 * PS)[which]

    def probe(self, data_slew, clock_slew, setup, hold):
        self.limits = (self.setup(data_slew, clock_slew), -20 * PS)
        if self.k == 0:
            self.bench.simulations += 1
            return setup >= self.limits[0] and hold >= self.limits[1], None
        return super().probe(data_slew, clock_slew, setup, hold)


def bowl(x, y):
    return (100 + 80 * (y * 1e9) ** 2) * PS


def slope(x, y):
    return (100 + 80 * (x * 1e9) + 20 * (y * 1e9)) * PS


class RootSetterOnly(contour.ContourTable):
    """The rule before finding 27: only the state that set the root marks a cell as mixed."""

    def entry(self, data_slew, clock_slew, predict=None):
        found = super().entry(data_slew, clock_slew, predict)
        found.setters = (0, 0, found.setters[2])
        return found


def crease_table(kind, order):
    # state 0's contour sets the root everywhere; s_b is set by whichever of bowl and slope is greater
    bench = Counter()
    pairs = [CreasePair(bench, bowl, (1 * PS) ** 2), CreasePair(bench, slope, 0.0)]
    return contour.Runner(kind([pairs[i] for i in order]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_setter_of_s_b_along_a_diagonal_passes_within_three_rounds(order):
    runner = crease_table(contour.ContourTable, order)
    _, _, _, verdicts, known = contour.characterise(runner, CREASE_SLEWS, CREASE_SLEWS, 5 * PS, 3)
    assert all(verdict.passed for verdict in verdicts)
    assert 0 < verdicts[0].rounds == verdicts[1].rounds <= 3
    assert len({item.setters[0] for item in known.values()}) == 2
    assert {item.setters[2] for item in known.values()} == {order.index(0)}


def test_the_root_setter_alone_misses_the_same_table_after_three_rounds():
    runner = crease_table(RootSetterOnly, (0, 1))
    _, _, _, verdicts, _ = contour.characterise(runner, CREASE_SLEWS, CREASE_SLEWS, 5 * PS, 3)
    assert not verdicts[0].passed
    # both tables are judged in the last round, the one that gave the miss
    assert [verdict.rounds for verdict in verdicts] == [3, 3]


class LatchStub:
    def charged(self, purpose):
        return contextlib.nullcontext()

    def plan(self, pin, timing_type, which, state):
        setup = timing_type.startswith("setup")
        return SimpleNamespace(pulse=1, stored=1, prior=0 if setup else 1, levels={},
                               edge=setup, reference="data" if setup else "clock")


def latch_pair(held):
    pair = contour.PairJob(LatchStub(), "D", ("setup_falling", "rise_constraint"),
                           ("hold_falling", "fall_constraint"), {}, 0.5e-15, methods.Settings())
    pair.prepare = lambda *args: (200 * PS, 1e-9, None)
    pair.setup_job.run = lambda *args: Outcome(1.0, 200 * PS, 0.0, True, [], held)
    return pair


def test_latch_pair_must_keep_its_value_after_the_gate_closes():
    assert latch_pair(0.099).latch
    assert latch_pair(0.099).probe(0, 0, 50 * PS, 0.0)[0]
    assert not latch_pair(0.101).probe(0, 0, 50 * PS, 0.0)[0]
    with pytest.raises(methods.EntryFailed):
        latch_pair(None).probe(0, 0, 50 * PS, 0.0)


def test_pair_beyond_the_far_values_fails():
    pair = latch_pair(0.0)
    with pytest.raises(methods.EntryFailed):
        pair.probe(0, 0, 2e-9, 0.0)


def test_tables_that_pulse_differently_are_refused():
    class Mixed(LatchStub):
        def plan(self, pin, timing_type, which, state):
            found = super().plan(pin, timing_type, which, state)
            return SimpleNamespace(**{**vars(found), "pulse": int(timing_type.startswith("setup"))})

    with pytest.raises(contour.ContourError):
        contour.PairJob(Mixed(), "D", ("setup_falling", "rise_constraint"),
                        ("hold_falling", "fall_constraint"), {}, 0.5e-15, methods.Settings())


class SlewPair(HyperbolaPair):
    """Corner and size of the contour grow with both slews, as on a real cell."""

    def __init__(self, bench):
        super().__init__((0.0, 0.0), 0.0, bench)

    def at(self, data_slew, clock_slew):
        self.limits = (50 * PS + 0.05 * data_slew, -20 * PS + 0.02 * clock_slew)
        self.k = (20 * PS + 0.01 * data_slew + 0.005 * clock_slew) ** 2

    def limit(self, which, data_slew, clock_slew, guess):
        self.at(data_slew, clock_slew)
        return self.limits[which]

    def probe(self, data_slew, clock_slew, setup, hold):
        self.at(data_slew, clock_slew)
        return super().probe(data_slew, clock_slew, setup, hold)


def slew_tracer(spec=None, number=None):
    bench = Counter()
    return contour.ContourTable([SlewPair(bench)])


SLEWS = [0.01e-9, 0.1e-9, 1.5e-9]


def test_characterise_on_a_smooth_contour_passes_the_unseen_gate():
    runner = contour.Runner(slew_tracer())
    setup, hold, records, verdicts, known = contour.characterise(runner, SLEWS, SLEWS, 5 * PS, 2)
    assert all(verdict.passed for verdict in verdicts)
    assert len(known) == 9 + 4
    assert runner.simulations == sum(item.runs + item.limit_runs for item in known.values())
    # the least slews, the greatest slews and the worst pair are traced whole
    plotted = {key for key, item in known.items() if item.plotted}
    assert {(SLEWS[0], SLEWS[0]), (SLEWS[-1], SLEWS[-1])} <= plotted <= set(known)
    assert all(len(known[key].rays) >= 5 and known[key].knee is not None for key in plotted)
    assert all(len(item.rays) == 1 for key, item in known.items() if key not in plotted)


def test_a_pool_of_workers_gives_the_serial_tables():
    serial = contour.characterise(contour.Runner(slew_tracer()), SLEWS, SLEWS, 5 * PS, 2)
    runner = contour.Runner(slew_tracer(), slew_tracer, {}, workers=2, slots=Slots(fallback=2))
    try:
        pooled = contour.characterise(runner, SLEWS, SLEWS, 5 * PS, 2)
    finally:
        runner.close()
    # every task starts afresh, so the tables do not hang on how the work was shared
    assert np.array_equal(pooled[0].values, serial[0].values)
    assert np.array_equal(pooled[1].values, serial[1].values)
    assert runner.simulations > 0


def test_knee_ray_guess_from_the_three_nearest_rays():
    # a parabola in the angle is met exactly, inside and just past the outer ray
    rays = [(angle, (100 + 0.02 * (angle - 40) ** 2) * PS) for angle in contour.ANGLES]
    for angle in (37.0, 52.5, 80.0):
        assert contour.through_nearest(angle, rays) == pytest.approx((100 + 0.02 * (angle - 40) ** 2) * PS)
    assert contour.through_nearest(80.0, list(reversed(rays))) == contour.through_nearest(80.0, rays)


def test_knee_ray_guess_stays_within_a_factor_of_two_of_the_nearest_root():
    # the parabola through these would give -18.75 ps at 82.5 and 20.6 ps at 100 degrees
    falling = [(45.0, 200 * PS), (60.0, 90 * PS), (75.0, 10 * PS)]
    assert contour.through_nearest(82.5, falling) == pytest.approx(5 * PS)
    rising = [(45.0, 1 * PS), (60.0, 1 * PS), (75.0, 5 * PS)]
    assert contour.through_nearest(100.0, rising) == pytest.approx(10 * PS)
    assert contour.through_nearest(50.0, [(45.0, 30 * PS)]) == 30 * PS


def test_slope_comes_from_the_nearest_solved_ray():
    table, _ = tracer(((60 * PS, -20 * PS), (25 * PS) ** 2, 1.0))
    assert table.slope_at(45.0) is None
    table.slopes = {30.0: -1.0, 60.0: -2.0}
    assert table.slope_at(20.0) == -1.0 and table.slope_at(70.0) == -2.0
    assert table.slope_at(45.0) == -1.0
    table.forget()
    assert table.slope_at(45.0) is None


class GrowingPair(SlewPair):
    """A second state whose contour outgrows the first at large data slews."""

    def at(self, data_slew, clock_slew):
        self.limits = (40 * PS + 0.06 * data_slew, -25 * PS + 0.02 * clock_slew)
        self.k = (15 * PS + 0.02 * data_slew) ** 2


def test_own_contours_and_state_roots_only_where_the_report_plots():
    bench = Counter()
    runner = contour.Runner(contour.ContourTable([SlewPair(bench), GrowingPair(bench)]))
    setup, hold, records, verdicts, known = contour.characterise(runner, SLEWS, SLEWS, 5 * PS, 0)
    grid = [(x, y) for x in SLEWS for y in SLEWS]
    at, state, optimism = contour.worst_pair([known[key] for key in grid])
    plotted = {grid[0], grid[-1], grid[at]}
    assert {key for key, found in known.items() if found.own} == plotted
    for key in known:
        if key in plotted:
            assert len(known[key].state_lengths) == 2 and len(known[key].own) == 2
            assert known[key].length == pytest.approx(max(known[key].state_lengths), abs=0.15 * PS)
        else:
            assert known[key].state_lengths == [] and not known[key].plotted


def test_a_contour_from_numpy_values_writes_as_json():
    import json
    found = contour.Contour(np.float64(0.01e-9), np.float64(0.01e-9), (np.float64(50 * PS), np.float64(-20 * PS)),
                            np.float64(0.0), [(np.float64(50 * PS), np.float64(-20 * PS))], 3)
    assert found.collapsed is True
    text = json.dumps({"entry": found.as_json(True), "collapsed": sum(item.collapsed for item in [found, found])})
    assert json.loads(text)["collapsed"] == 2
