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


def test_knee_of_a_symmetric_hyperbola_is_at_45_degrees():
    assert contour.knee_angle(rays_of(hyperbola_root(100 * PS * PS))) == pytest.approx(45.0, abs=0.5)


def test_knee_of_a_lopsided_contour_against_a_dense_search():
    # u^2 v = k: the knee leans towards the setup axis
    def root(angle):
        theta = math.radians(angle)
        return (1.0 / (math.cos(theta) ** 2 * math.sin(theta))) ** (1 / 3)

    angles = np.linspace(1, 89, 8801)
    sums = [root(angle) * (math.cos(math.radians(angle)) + math.sin(math.radians(angle))) for angle in angles]
    truth = angles[int(np.argmin(sums))]
    assert truth < 35
    assert contour.knee_angle(rays_of(root)) == pytest.approx(truth, abs=3.0)


def test_knee_beyond_the_last_ray_stops_half_a_step_out():
    falling = [(15.0, 80.0), (30.0, 60.0), (45.0, 45.0), (60.0, 38.0), (75.0, 33.0)]
    assert contour.knee_angle(falling) == contour.KNEE_RANGE[1]
    rising = [(angle, root) for (angle, _), (_, root) in zip(falling, reversed(falling))]
    assert contour.knee_angle(rising) == contour.KNEE_RANGE[0]


def test_knee_angle_refuses_bad_rays():
    with pytest.raises(contour.ContourError):
        contour.knee_angle([(30.0, 1.0), (45.0, 1.0)])
    with pytest.raises(contour.ContourError):
        contour.knee_angle([(30.0, 1.0), (45.0, float("nan")), (60.0, 1.0)])
    with pytest.raises(contour.ContourError):
        contour.knee_angle([(30.0, 1.0), (45.0, -1.0), (60.0, 1.0)])


def test_straight_contour_gives_no_vertex():
    straight = [(angle, 10.0 / (math.cos(math.radians(angle)) + math.sin(math.radians(angle))))
                for angle in contour.ANGLES]
    assert contour.knee_angle(straight) is None


def test_optimism_and_knee_of_a_hyperbola_by_hand():
    # r45^2 cos45 sin45 = k, so r45 = sqrt(2k) and the knee is the corner plus sqrt(k) on each axis
    k = (30 * PS) ** 2
    table, _ = tracer(((70 * PS, -30 * PS), k, 1.0))
    found = table.entry(0.01e-9, 0.01e-9)
    assert not found.collapsed
    assert found.optimism == pytest.approx(math.sqrt(2 * k), abs=0.15 * PS)
    assert found.setup == pytest.approx(100 * PS, abs=0.5 * PS)
    assert found.hold == pytest.approx(0 * PS, abs=0.5 * PS)
    assert found.knee_angle == pytest.approx(45.0, abs=1.0)
    assert found.pair_angle == 45.0


def test_every_root_passes_and_falls_short_within_the_resolution():
    k = (20 * PS) ** 2
    table, _ = tracer(((50 * PS, 10 * PS), k, 2.0))
    found = table.entry(0.01e-9, 0.01e-9)
    job = table.jobs[0]
    for ray in found.rays:
        assert job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root))[0]
        assert not job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root - 0.1 * PS))[0]


def test_warm_start_stays_within_twenty_runs():
    k = (25 * PS) ** 2
    table, bench = tracer(((60 * PS, -20 * PS), k, 1.5))
    first = table.entry(0.01e-9, 0.01e-9)
    table.jobs[0].k = k * 1.1
    second = table.entry(0.02e-9, 0.01e-9, predict=lambda angle, state: (first.root(angle), 0.03))
    assert first.runs <= 30
    assert second.runs <= 20


def test_collapsed_pair_is_its_own_knee():
    table, bench = tracer(((60 * PS, -20 * PS), 0.0, 1.0))
    table.jobs[0].probe = lambda *args: (True, -1.0)
    found = table.entry(0.01e-9, 0.01e-9)
    assert found.collapsed and found.rays == []
    assert found.pair == (60 * PS, -20 * PS) and found.pair_angle is None
    assert table.solve_knee(found).knee == (60 * PS, -20 * PS)
    assert found.optimism == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_of_two_states_whose_knees_do_not_dominate(order):
    # review finding 16: knees (150, -40) and (147, -36) ps on hyperbolas of equal k
    k = (10 * PS) ** 2
    states = [((140 * PS, -50 * PS), k, 1.0), ((137 * PS, -46 * PS), k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    found = table.entry(0.01e-9, 0.01e-9, own=True)
    assert found.corner == (140 * PS, -46 * PS)
    for ray in found.rays:
        passes = [job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root + 0.1 * PS))[0]
                  for job in table.jobs]
        short = [job.probe(0, 0, *contour.point(found.corner, ray.angle, ray.root - 0.1 * PS))[0]
                 for job in table.jobs]
        assert all(passes) and not all(short)
    # the greatest of each coordinate of the own knees is no contour point: 1 ps short passes in both
    own = [item.pair for item in found.own]
    greatest = (max(knee[0] for knee in own), max(knee[1] for knee in own))
    step = 1 * PS / math.sqrt(2)
    assert all(job.probe(0, 0, greatest[0] - step, greatest[1] - step)[0] for job in table.jobs)
    # the envelope's knee fails in one state 1 ps short
    assert not all(job.probe(0, 0, found.setup - step, found.hold - step)[0] for job in table.jobs)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_envelope_root_names_the_state_that_set_it(order):
    k = (10 * PS) ** 2
    states = [((100 * PS, 0.0), k, 1.0), ((100 * PS, 0.0), 4 * k, 1.0)]
    table, _ = tracer(*(states[i] for i in order))
    found = table.entry(0.01e-9, 0.01e-9)
    larger = order.index(1)
    assert {ray.state for ray in found.rays} == {larger}
    assert found.setters == (larger, larger)
    assert found.optimism == pytest.approx(math.sqrt(8 * k), abs=0.15 * PS)


def test_a_state_that_passes_at_the_corner_sets_no_ray():
    k = (10 * PS) ** 2
    table, _ = tracer(((100 * PS, 0.0), k, 1.0), ((90 * PS, -10 * PS), 0.0, 1.0))
    table.jobs[1].probe = lambda *args: (True, -1.0)
    found = table.entry(0.01e-9, 0.01e-9)
    assert {ray.state for ray in found.rays} == {0}


@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_pair_in_both_orders(values):
    contours = [SimpleNamespace(state_optimism=[], optimism=value * PS) for value in values]
    at, state, optimism = contour.worst_pair(contours)
    assert at == values.index(7.0) and state == 0 and optimism == 7.0 * PS


@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_pair_looks_at_every_state(values):
    contours = [SimpleNamespace(state_optimism=[5 * PS, 5 * PS], optimism=5 * PS),
                SimpleNamespace(state_optimism=[value * PS for value in values], optimism=7 * PS)]
    assert contour.worst_pair(contours) == (1, values.index(7.0), 7.0 * PS)


def test_worst_pair_refuses_nothing_and_nan():
    with pytest.raises(contour.ContourError):
        contour.worst_pair([])
    with pytest.raises(ValueError):
        contour.worst_pair([SimpleNamespace(state_optimism=[], optimism=float("nan"))])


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
    found = table.entry(0.01e-9, 0.01e-9)
    assert found.corner == (130 * PS, -55 * PS)
    expected = [root_from(found.corner, states[i][0], k) for i in order]
    assert found.state_optimism == pytest.approx(expected, abs=0.15 * PS)
    assert found.optimism == pytest.approx(max(expected), abs=0.15 * PS)
    # from each state's own corner both would read 25 ps, which no written pair gives up
    assert max(expected) < 22 * PS
    at, state, optimism = contour.worst_pair([found])
    assert state == order.index(0) and optimism == max(found.state_optimism)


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


def test_grid_predictor_plane_and_lines():
    rays = lambda root: SimpleNamespace(root=lambda angle: root, own=[])
    xs, ys = [1.0, 2.0, 4.0], [1.0, 3.0, 9.0]
    known = {(1.0, 1.0): rays(10.0), (1.0, 3.0): rays(14.0), (2.0, 1.0): rays(20.0)}
    assert contour.GridPredictor(known, xs, ys, (2.0, 3.0))(45.0) == pytest.approx((24.0, 0.03))
    # a line through the two entries before it in log slew, along the clock axis, then the data axis
    assert contour.GridPredictor(known, xs, ys, (1.0, 9.0))(45.0) == pytest.approx((18.0, 0.1))
    assert contour.GridPredictor(known, xs, ys, (4.0, 1.0))(45.0) == pytest.approx((30.0, 0.1))
    # a line that would more than halve or double is held there
    known[(1.0, 3.0)] = rays(2.0)
    assert contour.GridPredictor(known, xs, ys, (1.0, 9.0))(45.0) == pytest.approx((1.0, 0.1))
    assert contour.GridPredictor({(1.0, 1.0): rays(10.0)}, xs, ys, (1.0, 3.0))(45.0) == (10.0, 0.1)
    assert contour.GridPredictor({}, xs, ys, (1.0, 1.0))(45.0) is None


def test_table_predictor_needs_every_grid_root():
    rays = lambda root: SimpleNamespace(root=lambda angle: root, own=[])
    xs, ys = [1.0, 3.0], [1.0, 3.0]
    known = {(x, y): rays(x * 10 + y) for x in xs for y in ys}
    assert contour.TablePredictor(known, xs, ys).at(2.0, 2.0)(45.0) == pytest.approx((22.0, 0.03))
    del known[(3.0, 3.0)]
    assert contour.TablePredictor(known, xs, ys).at(2.0, 2.0)(45.0) is None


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


def test_own_contours_only_where_the_report_plots():
    bench = Counter()
    runner = contour.Runner(contour.ContourTable([SlewPair(bench), GrowingPair(bench)]))
    setup, hold, records, verdicts, known = contour.characterise(runner, SLEWS, SLEWS, 5 * PS, 0)
    grid = [(x, y) for x in SLEWS for y in SLEWS]
    at, state, optimism = contour.worst_pair([known[key] for key in grid])
    assert grid[at] != grid[0]
    assert {key for key, found in known.items() if found.own} == {grid[0], grid[at]}
    for key in grid:
        assert len(known[key].state_optimism) == 2
        assert known[key].optimism == pytest.approx(max(known[key].state_optimism), abs=0.15 * PS)


# The stated point: the tie band of the spline through s + h at every ray

def sums_of(values):
    """Rays whose s + h beyond the corner takes the given values (ps) at 15 to 75 degrees."""
    return [(angle, value * PS / sum(contour.direction(angle))) for angle, value in zip(contour.ANGLES_UP, values)]


contour.ANGLES_UP = (15.0, 30.0, 45.0, 60.0, 75.0)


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


def traced_pair(sums):
    bench = Counter()
    found = contour.ContourTable([ModelPair(bench, model_root(sums))]).entry(0.01e-9, 0.01e-9)
    return found


@pytest.mark.parametrize("tail", [30.0, 5.0])
def test_the_two_entries_of_review_finding_22_give_pairs_within_a_fifth_of_a_ps(tail):
    # s + h at 15, 30, 45 and 60 degrees of (F+30, F, F+0.05, F+1) and (F+30, F, F-0.05, F+1) ps;
    # the least ray is 30 degrees in the first and 45 in the second
    F = 40.0
    entries = [sums_of([F + 30, F, middle, F + 1, F + tail]) for middle in (F + 0.05, F - 0.05)]
    angles = [contour.stated_angle(rays) for rays in entries]
    pairs = [contour.point((0.0, 0.0), angle, model_root(contour.SumCurve(rays))(angle) / PS)
             for angle, rays in zip(angles, entries)]
    assert abs(angles[0] - angles[1]) < 0.5
    assert math.dist(*pairs) < 0.2 * PS


def test_the_two_entries_of_review_finding_22_traced_on_model_contours():
    F = 40.0
    found = []
    for middle in (F + 0.05, F - 0.05):
        table = dict(zip(contour.ANGLES_UP, (F + 30, F, middle, F + 1, F + 30)))
        curve = lambda angle, table=table: float(np.interp(angle, list(table), list(table.values())))
        found.append(traced_pair(curve))
    assert math.dist(found[0].pair, found[1].pair) < 0.2 * PS


@pytest.mark.parametrize("rise, expected", [(0.99, 45.0), (1.01, 15.0 + 30.0 / 1.01)])
def test_band_edge_just_inside_and_just_outside_one_ps(rise, expected):
    # a straight s + h rising by `rise` ps from 15 to 45 degrees: the spline is that line,
    # its least is at 15 degrees, and the band ends where the line is 1 ps above it
    rays = sums_of([rise * (angle - 15.0) / 30.0 for angle in contour.ANGLES_UP])
    assert contour.stated_angle(rays) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("mirror", [False, True])
def test_the_band_edge_nearest_45_degrees_wins_in_both_orders(mirror):
    # two dips whose band edges lie 5 and 7 degrees from 45: the nearer is taken either way round
    def value(angle):
        angle = 90.0 - angle if mirror else angle
        return 0.0 if angle <= 40.0 else (angle - 40.0) / 2.0 if angle < 45.0 else 5.0
    curve = contour.SumCurve(sums_of([value(angle) for angle in contour.ANGLES_UP]))
    angle = contour.stated_angle(sums_of([value(angle) for angle in contour.ANGLES_UP]))
    assert curve(angle) == pytest.approx(float(min(curve(np.linspace(15, 75, 6001)))) + 1 * PS, abs=1e-6 * PS)
    assert (angle < 45.0) != mirror


def test_stated_angle_refuses_garbled_rays():
    good = sums_of([30, 10, 12, 20, 40])
    with pytest.raises(contour.ContourError):
        contour.stated_angle(good[:2])
    with pytest.raises(contour.ContourError):
        contour.stated_angle(good[1:])
    with pytest.raises(contour.ContourError):
        contour.stated_angle([(15.0, 1 * PS), (30.0, float("nan")), (45.0, 1 * PS), (60.0, 1 * PS), (75.0, 1 * PS)])
    with pytest.raises(contour.ContourError):
        contour.stated_angle(good[:2] + good[1:])
    with pytest.raises(contour.ContourError):
        contour.stated_angle(good, band=0.0)


def test_sum_curve_passes_through_every_ray_and_a_line_exactly():
    rays = sums_of([30, 10, 12, 20, 40])
    curve = contour.SumCurve(rays)
    for angle, root in rays:
        assert curve(angle) == pytest.approx(root * sum(contour.direction(angle)))
    line = contour.SumCurve(sums_of([2 * angle for angle in contour.ANGLES_UP]))
    assert line(37.3) == pytest.approx(74.6 * PS)
    with pytest.raises(contour.ContourError):
        curve(80.0)


def straightening(count=21):
    """s + h of contours that straighten step by step, with a slight tilt towards 75 degrees."""
    return [lambda angle, bend=10.0 * (1 - k / (count - 1)):
            60.0 + bend * abs((angle - 32.0) / 15.0) ** 1.3 - 0.3 * (angle - 32.0) / 15.0
            for k in range(count)]


def test_a_straightening_family_moves_the_stated_pair_by_under_2_ps():
    found = [traced_pair(sums) for sums in straightening()]
    steps = [math.dist(a.pair, b.pair) for a, b in zip(found, found[1:])]
    assert max(steps) < 2 * PS
    # the plain knee of the same rays jumps: its least ray moves from 30 to 75 degrees
    plain = []
    for item in found:
        rays = [(ray.angle, ray.root) for ray in item.rays if ray.angle in contour.ANGLES_UP]
        plain.append(contour.point(item.corner, contour.knee_angle(rays) or 75.0,
                                   model_root(straightening()[found.index(item)])(contour.knee_angle(rays) or 75.0)))
    assert max(math.dist(a, b) for a, b in zip(plain, plain[1:])) > 20 * PS


def two_dips(depth):
    """s + h with dips at 22 and 68 degrees; the one at 68 is `depth` ps deeper."""
    return lambda angle: 50.0 + min(((angle - 22.0) / 8.0) ** 2, ((angle - 68.0) / 8.0) ** 2 - depth)


def test_a_curve_with_two_dips_can_still_step():
    # a known weakness, kept as a case: where one dip leaves the band, the stated pair
    # jumps to the other dip's edge, and the unseen-point gate is left to catch it
    found = [traced_pair(two_dips(depth)) for depth in (-0.1, 0.1)]
    assert found[0].pair_angle < 45.0 < found[1].pair_angle
    assert math.dist(found[0].pair, found[1].pair) > 15 * PS


def test_a_knee_ray_that_fails_is_reported_and_the_pair_stands():
    found = traced_pair(straightening()[0])
    table = contour.ContourTable([ModelPair(Counter(), model_root(straightening()[0]))])
    found.rays = [ray for ray in found.rays if abs(ray.angle - found.knee_angle) > 1e-9]

    def refuse(*args):
        raise methods.EntryFailed("contour point lies beyond the far values")
    table.jobs[0].probe = lambda data_slew, clock_slew, setup, hold: (
        (False, 1.0) if (setup, hold) == found.corner else refuse())
    pair = found.pair
    table.solve_knee(found)
    assert found.knee is None and "far values" in found.knee_failed
    assert found.pair == pair
    assert found.as_json(True)["knee_failed"] == found.knee_failed


def test_the_knee_is_solved_on_one_more_ray_where_none_lies():
    found = traced_pair(straightening()[0])
    rays = len(found.rays)
    table = contour.ContourTable([ModelPair(Counter(), model_root(straightening()[0]))])
    table.solve_knee(found)
    assert len(found.rays) == rays + 1 and found.root(found.knee_angle) is not None
    assert found.knee == pytest.approx(contour.point(found.corner, found.knee_angle, found.root(found.knee_angle)))
