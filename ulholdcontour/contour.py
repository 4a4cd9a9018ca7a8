"""Method c: setup and hold applied together, traced along rays to the contour's stated point.

The stated point is the knee (the point of least s + h) with a tie band: of the
angles whose fitted s + h lies within 1 ps of its least value, the one nearest
45 degrees.
"""

import math
import sys
from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from . import search, states, unseen
from .bench import PS
from .lookup import Table
from .methods import EntryFailed, TableJob
from .slots import SessionPool

# solving order: each ray's bracket starts from its neighbour's root
ANGLES = (45.0, 30.0, 60.0, 15.0, 75.0)
NEIGHBOUR = {30.0: 45.0, 60.0: 45.0, 15.0: 30.0, 75.0: 60.0}
# the knee ray may lie half a ray step beyond the outer rays, no further
KNEE_RANGE = (7.5, 82.5)
# the stated point: angles from 15 to 75 degrees whose fitted s + h lies within
# TIE_BAND of the curve's least value, and of those the one nearest 45 degrees
BAND_RANGE = (15.0, 75.0)
TIE_BAND = 1 * PS
BAND_STEP = 0.01


class ContourError(ValueError):
    pass


def direction(angle):
    theta = math.radians(angle)
    return math.cos(theta), math.sin(theta)


def point(corner, angle, distance):
    across, up = direction(angle)
    return corner[0] + distance * across, corner[1] + distance * up


def ray_sums(rays, what):
    """The rays in angle order and s + h beyond the corner along each; at least three, none garbled."""
    ordered = sorted(rays)
    if len(ordered) < 3:
        raise ContourError(f"{what} needs three rays")
    sums = []
    for angle, root in ordered:
        if root != root or root < 0:
            raise ContourError(f"ray at {angle} degrees has root {root!r}")
        sums.append(root * sum(direction(angle)))
    return ordered, sums


def knee_angle(rays):
    """Angle of least s + h from a parabola through the three rays around the least.

    rays holds (angle, root) pairs, at least three. None where those three do
    not bend upwards, so the least ray itself is the knee.
    """
    ordered, sums = ray_sums(rays, "a knee")
    least = min(range(len(sums)), key=lambda i: sums[i])
    middle = min(max(least, 1), len(ordered) - 2)
    (a0, _), (a1, _), (a2, _) = ordered[middle - 1:middle + 2]
    f0, f1, f2 = sums[middle - 1:middle + 2]

    # vertex of the parabola through the three points
    denominator = (a0 - a1) * (a0 - a2) * (a1 - a2)
    bend = (a2 * (f1 - f0) + a1 * (f0 - f2) + a0 * (f2 - f1)) / denominator
    slope = (a2 * a2 * (f0 - f1) + a1 * a1 * (f2 - f0) + a0 * a0 * (f1 - f2)) / denominator
    if bend <= 0:
        return None
    return min(max(-slope / (2 * bend), KNEE_RANGE[0]), KNEE_RANGE[1])


def through_nearest(angle, rays):
    """Root at angle from a parabola through the three solved rays nearest it, a line through two."""
    nearest = sorted(rays, key=lambda ray: (abs(ray[0] - angle), ray[0]))[:3]
    total = 0.0
    for i, (a_i, r_i) in enumerate(nearest):
        weight = 1.0
        for j, (a_j, _) in enumerate(nearest):
            if j != i:
                weight *= (angle - a_j) / (a_i - a_j)
        total += weight * r_i
    # a parabola carried past the outer rays may swing wide, so stay near the nearest root
    closest = nearest[0][1]
    return min(max(total, 0.5 * closest), 2.0 * closest)


class SumCurve:
    """Natural cubic spline through s + h (less the corner's) at every ray, in the angle.

    One curve through all the rays, so that it moves continuously with every
    root and never hangs on which three rays lie around the least.
    """

    def __init__(self, rays):
        ordered, sums = ray_sums(rays, "the tie band")
        angles = np.array([angle for angle, _ in ordered], dtype=float)
        if np.any(np.diff(angles) <= 0):
            raise ContourError("the tie band needs distinct ray angles")
        self.angles, self.sums = angles, np.array(sums)
        steps = np.diff(angles)
        count = len(angles)
        # second derivatives, zero at both ends
        matrix = np.zeros((count, count))
        right = np.zeros(count)
        matrix[0, 0] = matrix[-1, -1] = 1.0
        for i in range(1, count - 1):
            matrix[i, i - 1] = steps[i - 1]
            matrix[i, i] = 2 * (steps[i - 1] + steps[i])
            matrix[i, i + 1] = steps[i]
            right[i] = 6 * ((self.sums[i + 1] - self.sums[i]) / steps[i]
                            - (self.sums[i] - self.sums[i - 1]) / steps[i - 1])
        self.bends = np.linalg.solve(matrix, right)

    def __call__(self, angle):
        angle = np.asarray(angle, dtype=float)
        if np.any(angle < self.angles[0] - 1e-9) or np.any(angle > self.angles[-1] + 1e-9):
            raise ContourError(f"angle outside the rays from {self.angles[0]:g} to {self.angles[-1]:g} degrees")
        i = np.clip(np.searchsorted(self.angles, angle, side="right") - 1, 0, len(self.angles) - 2)
        a0, a1 = self.angles[i], self.angles[i + 1]
        step = a1 - a0
        t0, t1 = a1 - angle, angle - a0
        m0, m1 = self.bends[i], self.bends[i + 1]
        return (m0 * t0 ** 3 / (6 * step) + m1 * t1 ** 3 / (6 * step)
                + (self.sums[i] / step - m0 * step / 6) * t0 + (self.sums[i + 1] / step - m1 * step / 6) * t1)


def stated_angle(rays, band=TIE_BAND):
    """The angle of the stated point: of the band's angles, the one nearest 45 degrees.

    rays holds (angle, root) pairs that reach from 15 to 75 degrees. The band
    holds the angles from 15 to 75 degrees where the spline through s + h lies
    within `band` of its own least value there. Where 45 degrees is outside the
    band, the nearest band edge is found by bisection, so that it moves
    continuously with the roots; on a tie the lower angle is taken.
    """
    if band <= 0 or band != band:
        raise ContourError(f"tie band must be positive, got {band!r}")
    curve = SumCurve(rays)
    if curve.angles[0] > BAND_RANGE[0] + 1e-9 or curve.angles[-1] < BAND_RANGE[1] - 1e-9:
        raise ContourError(f"the rays do not reach from {BAND_RANGE[0]:g} to {BAND_RANGE[1]:g} degrees")
    count = int(round((BAND_RANGE[1] - BAND_RANGE[0]) / BAND_STEP)) + 1
    angles = np.linspace(BAND_RANGE[0], BAND_RANGE[1], count)
    values = curve(angles)
    ceiling = float(values.min()) + band
    if curve(45.0) <= ceiling:
        return 45.0
    inside = np.flatnonzero(values <= ceiling)
    distance = np.abs(angles[inside] - 45.0)
    nearest = inside[int(np.argmin(distance))]
    # the band's edge lies between the nearest inside sample and its outside neighbour towards 45
    towards = nearest + (1 if angles[nearest] < 45.0 else -1)
    inner, outer = float(angles[nearest]), float(angles[towards])
    for _ in range(40):
        middle = (inner + outer) / 2
        if curve(middle) <= ceiling:
            inner = middle
        else:
            outer = middle
    return inner


def worst_pair(contours):
    """(contour index, state index, optimism) where method b's pair is most optimistic.

    Each state's figure is the 45 degree ray from the written pair to its own
    contour; the first wins a tie and a missing figure fails.
    """
    candidates = []
    for number, contour in enumerate(contours):
        for state, optimism in enumerate(contour.state_optimism or [contour.optimism]):
            candidates.append((number, state, optimism))
    if not candidates:
        raise ContourError("no contours")
    index, value = states.worst(optimism for _, _, optimism in candidates)
    return candidates[index]


@dataclass
class Ray:
    angle: float
    root: float
    state: int


@dataclass
class Contour:
    data_slew: float
    clock_slew: float
    corner: tuple
    collapsed: bool
    rays: list
    # the stated point, which the library writes, and its angle
    pair: tuple
    pair_angle: float | None
    # the plain knee: a parabola through s + h at the three rays around the least
    knee_angle: float | None
    optimism: float
    limits: list
    runs: int
    limit_runs: int = 0
    own: list = field(default_factory=list)
    # each state's 45 degree root from the written pair's corner, where there are several
    state_optimism: list = field(default_factory=list)
    # the states that set the written setup and hold values
    setters: tuple = (0, 0)
    # the knee's own point, solved only where the report plots, or why its ray failed
    knee: tuple | None = None
    knee_failed: str | None = None

    @property
    def setup(self):
        return self.pair[0]

    @property
    def hold(self):
        return self.pair[1]

    def root(self, angle):
        for ray in self.rays:
            if abs(ray.angle - angle) < 1e-9:
                return ray.root
        return None

    def as_json(self, grid):
        data = {"data_slew": self.data_slew, "clock_slew": self.clock_slew, "grid": grid,
                "corner": list(self.corner), "collapsed": self.collapsed,
                "rays": [{"angle": ray.angle, "root": ray.root, "state": ray.state} for ray in self.rays],
                "pair": list(self.pair), "pair_angle": self.pair_angle, "knee_angle": self.knee_angle,
                "knee": None if self.knee is None else list(self.knee), "optimism": self.optimism,
                **({"knee_failed": self.knee_failed} if self.knee_failed else {}),
                "limits": [list(pair) for pair in self.limits], "runs": self.runs,
                "limit_runs": self.limit_runs, "setters": list(self.setters)}
        if self.own:
            data["own"] = [own.as_json(grid) for own in self.own]
        if self.state_optimism:
            data["state_optimism"] = list(self.state_optimism)
        return data


class PairJob:
    """Setup and hold of one captured value in one side state, applied together.

    The pass criterion is method b's. A latch's setup half is judged from the D
    edge, and its hold half is a stay outcome, so Q must also keep its new
    value once it reached it.
    """

    def __init__(self, bench, pin, setup_table, hold_table, state, cload, settings):
        self.setup_job = TableJob(bench, "b", pin, setup_table, state, cload, settings)
        self.hold_job = TableJob(bench, "b", pin, hold_table, state, cload, settings)
        first, second = self.setup_job.test, self.hold_job.test
        if (first.pulse, first.stored, first.levels) != (second.pulse, second.stored, second.levels):
            raise ContourError(f"{setup_table} and {hold_table} do not pulse {pin} the same way")
        self.bench = bench
        self.pin = pin
        self.state = self.setup_job.state
        self.settings = settings
        self.latch = first.reference == "data"
        self.prepared = {}

    def limit(self, which, data_slew, clock_slew, guess):
        """Method b's setup (which 0) or hold (1) entry, from a guess looked up in a table or None."""
        job = (self.setup_job, self.hold_job)[which]
        with self.bench.charged("b pair"):
            return job.entry(data_slew, clock_slew, guess, "lookup").value

    def prepare(self, data_slew, clock_slew):
        key = (data_slew, clock_slew)
        if key not in self.prepared:
            self.prepared[key] = self.setup_job.reference(data_slew, clock_slew)
        return self.prepared[key]

    def probe(self, data_slew, clock_slew, setup, hold):
        reference, far, layout = self.prepare(data_slew, clock_slew)
        if setup >= 2 * far or hold >= 2 * far:
            raise EntryFailed("contour point lies beyond the far values")
        with self.bench.charged("contour"):
            outcome = self.setup_job.run(data_slew, clock_slew, setup, hold, layout)
        passes, distance = self.setup_job.judge(outcome, reference)
        if self.latch and passes:
            if outcome.held is None:
                raise EntryFailed("run has no record of Q after it settled")
            if outcome.held > self.settings.settle_fraction:
                return False, None
        return passes, distance


class ContourTable:
    """Envelope contour over a pin's side states at each table entry.

    The rays start from the greatest s_b and h_b over the states, and each
    root is the greatest of the states' roots along that ray. Each state's own
    contour is traced too where there are several, for the report.
    """

    method = "c"

    def __init__(self, jobs, b_tables=None, b_measured=None):
        if not jobs:
            raise ContourError("no side states")
        self.jobs = list(jobs)
        self.pin = jobs[0].pin
        self.table = (jobs[0].setup_job.table[0], jobs[0].setup_job.table[1],
                      jobs[0].hold_job.table[0], jobs[0].hold_job.table[1])
        self.settings = jobs[0].settings
        self.bench = jobs[0].bench
        # method b's own tables per state: (setup, hold), each a Table or None
        self.b_tables = list(b_tables or [(None, None)] * len(jobs))
        # every value that method b's job measured, on its grid or at its unseen centres
        self.b_measured = list(b_measured or [({}, {})] * len(jobs))
        self.found_limits = {}
        self.slopes = {}

    def runs(self):
        return self.bench.simulations + self.bench.hits

    def slope_at(self, angle):
        """The last slope found on the ray nearest this angle, or None."""
        if not self.slopes:
            return None
        return self.slopes[min(self.slopes, key=lambda known: (abs(known - angle), known))]

    def forget(self):
        """Drops the slopes and misses learnt so far."""
        self.slopes = {}
        for job in self.jobs:
            for table_job in (job.setup_job, job.hold_job):
                table_job.forget()

    def limits(self, data_slew, clock_slew):
        """(s_b, h_b) per state: from method b's table on its grid, else searched."""
        pairs = []
        for number, job in enumerate(self.jobs):
            key = (number, data_slew, clock_slew)
            if key not in self.found_limits:
                values = []
                for which, table in enumerate(self.b_tables[number]):
                    if table is not None and data_slew in table.index_1 and clock_slew in table.index_2:
                        values.append(table.lookup(data_slew, clock_slew))
                        continue
                    if (data_slew, clock_slew) in self.b_measured[number][which]:
                        values.append(self.b_measured[number][which][(data_slew, clock_slew)])
                        continue
                    guess = None
                    if table is not None and table.inside(data_slew, clock_slew):
                        guess = table.lookup(data_slew, clock_slew)
                    values.append(job.limit(which, data_slew, clock_slew, guess))
                self.found_limits[key] = tuple(values)
            pairs.append(self.found_limits[key])
        return pairs

    def ray_guess(self, angle, roots, predict):
        """Start and first step of a ray's search.

        predict(angle) gives the root that the neighbouring entries suggest and
        how far off it may be, as a share, or None. Once this entry's 45 degree
        root is known, the other rays are scaled by how far it lay from its own
        prediction.
        """
        expected = predict(angle) if predict else None
        if expected is not None and expected[0] > 0:
            guess, spread = expected
            if angle != 45.0 and 45.0 in roots:
                base = predict(45.0)
                if base and base[0] > 0:
                    guess *= roots[45.0][0] / base[0]
                    spread = 0.03
            return guess, max(0.5 * PS, spread * guess)
        if angle in NEIGHBOUR and NEIGHBOUR[angle] in roots:
            base = NEIGHBOUR[angle]
            # a hyperbolic contour: r^2 cos sin is the same on every ray
            guess = roots[base][0] * math.sqrt(math.sin(math.radians(2 * base))
                                               / math.sin(math.radians(2 * angle)))
            return guess, max(1 * PS, 0.1 * guess)
        return 20 * PS, 10 * PS

    def envelope_root(self, data_slew, clock_slew, corner, angle, order, guess, step, every=False):
        """Greatest of the states' least passing distances along one ray, and the state that set it.

        With every, each state's own root is solved too and returned by state;
        otherwise a state that passes at the greatest so far is only probed there.
        """
        best, setter, found = None, None, {}
        for number in order:
            job = self.jobs[number]

            def probe(distance, job=job):
                return job.probe(data_slew, clock_slew, *point(corner, angle, distance))

            if best is not None:
                if not every and probe(best)[0]:
                    continue
                guess = best if every else best + step
            try:
                value, slope = ray_root(probe, guess, step, self.slope_at(angle), self.settings)
            except search.SearchFailed as error:
                raise EntryFailed(f"ray at {angle:g} degrees: {error}") from error
            if slope is not None and slope < 0:
                self.slopes[angle] = slope
            found[number] = value
            if best is None or value > best:
                best, setter = value, number
        return best, setter, found

    def trace(self, data_slew, clock_slew, corner, members, predict):
        """Rays, stated point and plain knee angle of the contour of the given states from one corner.

        Returns (collapsed, rays, pair, pair angle, knee angle, optimism, state roots).
        """
        failing = [number for number in members
                   if not self.jobs[number].probe(data_slew, clock_slew, *corner)[0]]
        # a state that passes at the corner gives up nothing along the 45 degree ray
        state_roots = {number: 0.0 for number in members}
        if not failing:
            return True, [], tuple(corner), None, None, 0.0, state_roots

        roots, order = {}, list(failing)
        for angle in ANGLES:
            guess, step = self.ray_guess(angle, roots, predict)
            *roots[angle], found = self.envelope_root(data_slew, clock_slew, corner, angle, order, guess, step,
                                                      every=angle == 45.0 and len(order) > 1)
            if angle == 45.0:
                state_roots.update(found)
            setter = roots[angle][1]
            order = [setter] + [number for number in order if number != setter]

        solved = [(angle, root) for angle, (root, _) in roots.items()]
        knee = knee_angle(solved)
        if knee is None:
            knee = min(roots, key=lambda angle: roots[angle][0] * sum(direction(angle)))
        stated = stated_angle(solved)
        stated = next((angle for angle in roots if abs(angle - stated) < 1e-9), stated)
        if stated not in roots:
            guess = through_nearest(stated, solved)
            roots[stated] = self.envelope_root(data_slew, clock_slew, corner, stated, order,
                                               guess, max(0.5 * PS, 0.02 * guess))[:2]
        rays = [Ray(angle, root, setter) for angle, (root, setter) in sorted(roots.items())]
        return (False, rays, point(corner, stated, roots[stated][0]), stated, knee, roots[45.0][0],
                state_roots)

    def entry(self, data_slew, clock_slew, predict=None, own=False):
        """Envelope contour at one entry; predict(angle, state) guesses a root, state None the envelope's."""
        before = self.runs()
        limits = self.limits(data_slew, clock_slew)
        limit_runs = self.runs() - before
        (setup_state, setup_limit), (hold_state, hold_limit) = (
            states.worst(pair[0] for pair in limits), states.worst(pair[1] for pair in limits))
        corner = (setup_limit, hold_limit)

        before = self.runs()
        envelope = (lambda angle: predict(angle, None)) if predict else None
        collapsed, rays, pair, pair_angle, knee, optimism, state_roots = self.trace(
            data_slew, clock_slew, corner, range(len(self.jobs)), envelope)
        if collapsed:
            setters = (setup_state, hold_state)
        else:
            setter = next(ray.state for ray in rays if ray.angle == pair_angle)
            setters = (setter, setter)
        contour = Contour(data_slew, clock_slew, corner, collapsed, rays, pair, pair_angle, knee, optimism,
                          limits, self.runs() - before, limit_runs, setters=setters)
        if len(self.jobs) > 1:
            contour.state_optimism = [state_roots[number] for number in range(len(self.jobs))]
        if own and len(self.jobs) > 1:
            contour.own = [self.own_contour(data_slew, clock_slew, number, limits[number], predict)
                           for number in range(len(self.jobs))]
        print(f"c {self.pin} {self.table[1]}: ({data_slew * 1e9:.4g}, {clock_slew * 1e9:.4g}) ns, "
              f"{'collapsed' if collapsed else f'optimism {optimism / PS:.1f} ps, pair at {pair_angle:.1f} degrees'}, "
              f"{contour.runs} runs, {limit_runs} for the b pair", file=sys.stderr, flush=True)
        return contour

    def own_contour(self, data_slew, clock_slew, number, limits, predict):
        before = self.runs()
        own = (lambda angle: predict(angle, number)) if predict else None
        collapsed, rays, pair, pair_angle, knee, optimism, _ = self.trace(
            data_slew, clock_slew, limits, [number], own)
        rays = [Ray(ray.angle, ray.root, number) for ray in rays]
        return Contour(data_slew, clock_slew, tuple(limits), collapsed, rays, pair, pair_angle, knee, optimism,
                       [limits], self.runs() - before, setters=(number, number))

    def solve_knee(self, contour):
        """The plain knee's own point on the envelope, one more ray where no ray lies at its angle."""
        if contour.collapsed:
            contour.knee = tuple(contour.pair)
            return contour
        angle = contour.knee_angle
        root = contour.root(angle)
        if root is None:
            solved = [(ray.angle, ray.root) for ray in contour.rays]
            guess = through_nearest(angle, solved)
            before = self.runs()
            failing = [number for number in range(len(self.jobs))
                       if not self.jobs[number].probe(contour.data_slew, contour.clock_slew, *contour.corner)[0]]
            order = sorted(failing, key=lambda number: number != contour.setters[0])
            try:
                root, setter = self.envelope_root(contour.data_slew, contour.clock_slew, contour.corner, angle,
                                                  order, guess, max(0.5 * PS, 0.02 * guess))[:2]
            except EntryFailed as error:
                # the knee is a report figure, never written: the table stands, and the report says why
                contour.knee_failed = str(error)
                return contour
            finally:
                contour.runs += self.runs() - before
            contour.rays = sorted(contour.rays + [Ray(angle, root, setter)], key=lambda ray: ray.angle)
        contour.knee = point(contour.corner, angle, root)
        return contour


def ray_root(probe, guess, step, slope, settings):
    """Least passing distance along a ray, and how fast the criterion's distance fell there."""
    result = search.least_passing(probe, guess, step, settings.resolution, settings.bracket_steps,
                                  settings.narrow_steps, illinois=True, slope=slope)
    return result.value, result.slope


def root_of(contour, angle, state):
    if contour is None:
        return None
    if state is not None and contour.own:
        contour = contour.own[state]
    return contour.root(angle)


class GridPredictor:
    """A root from the finished entries around one grid entry, with the share it may be off by.

    A plane through the three entries before it where they are known, else a
    line through the two before it along either axis (in log slew, as the grid
    is geometric), else the nearest one.
    """

    def __init__(self, known, data_slews, clock_slews, key):
        self.known = known
        self.data_slews, self.clock_slews = list(data_slews), list(clock_slews)
        self.i, self.j = self.data_slews.index(key[0]), self.clock_slews.index(key[1])

    def at(self, i, j, angle, state):
        if i < 0 or j < 0:
            return None
        return root_of(self.known.get((self.data_slews[i], self.clock_slews[j])), angle, state)

    def __call__(self, angle, state=None):
        i, j = self.i, self.j
        left, up = self.at(i, j - 1, angle, state), self.at(i - 1, j, angle, state)
        diagonal = self.at(i - 1, j - 1, angle, state)
        if None not in (left, up, diagonal):
            return left + up - diagonal, 0.03
        for (first, second), axis, position in (
                ((left, self.at(i, j - 2, angle, state)), self.clock_slews, j),
                ((up, self.at(i - 2, j, angle, state)), self.data_slews, i)):
            if None not in (first, second):
                share = math.log(axis[position] / axis[position - 1]) / math.log(axis[position - 1] / axis[position - 2])
                line = first + share * (first - second)
                return min(max(line, first / 2), 2 * first), 0.1
        nearest = left if left is not None else up
        return None if nearest is None else (nearest, 0.1)


class TablePredictor:
    """Roots at unseen centres, looked up in the finished grid's table of roots at each angle."""

    def __init__(self, known, data_slews, clock_slews):
        self.known = known
        self.data_slews, self.clock_slews = list(data_slews), list(clock_slews)
        self.tables = {}

    def table(self, angle, state):
        if (angle, state) not in self.tables:
            values = [[root_of(self.known.get((x, y)), angle, state) for y in self.clock_slews]
                      for x in self.data_slews]
            complete = all(value is not None for row in values for value in row)
            self.tables[(angle, state)] = Table(self.data_slews, self.clock_slews, values) if complete else None
        return self.tables[(angle, state)]

    def at(self, x, y):
        def predict(angle, state=None):
            table = self.table(angle, state)
            return None if table is None else (table.lookup(x, y), 0.03)
        return predict


def tables(data_slews, clock_slews, known):
    setup = Table(data_slews, clock_slews, [[known[(x, y)].setup for y in clock_slews] for x in data_slews])
    hold = Table(data_slews, clock_slews, [[known[(x, y)].hold for y in clock_slews] for x in data_slews])
    return setup, hold


class Hints:
    """Roots that the parent worked out for one entry: (angle, state) to (guess, spread)."""

    def __init__(self, hints):
        self.hints = hints

    def __call__(self, angle, state=None):
        return self.hints.get((angle, state))


def hints_at(lookup, x, y, states):
    predict = lookup.at(x, y)
    found = {(angle, state): predict(angle, state) for angle in ANGLES for state in states}
    return {key: value for key, value in found.items() if value is not None}


def run_task(tracer, task):
    """Entries in order, each started from those before it or from the parent's hints.

    Returns the contours found and the runs they took, counted on this
    worker's bench.
    """
    points, axes, hints, context, own = task
    bench = tracer.bench
    before = (bench.simulations, bench.hits, bench.time_points, Counter(bench.ledger))
    # each task starts afresh, so that its results never hang on which worker ran it
    tracer.forget()
    known = dict(context)
    found = {}
    for x, y in points:
        if hints.get((x, y)):
            predict = Hints(hints[(x, y)])
        else:
            predict = GridPredictor(known, axes[0], axes[1], (x, y))
        done = context.get((x, y))
        if own and done is not None:
            if len(tracer.jobs) > 1:
                done.own = [tracer.own_contour(x, y, number, done.limits[number], predict)
                            for number in range(len(tracer.jobs))]
            found[(x, y)] = tracer.solve_knee(done)
        else:
            known[(x, y)] = found[(x, y)] = tracer.entry(x, y, predict, own)
    ledger = Counter(bench.ledger)
    ledger.subtract(before[3])
    return (found, bench.simulations - before[0], bench.hits - before[1],
            bench.time_points - before[2], +ledger)


class Runner(SessionPool):
    """Runs contour tasks here, or on worker processes with a session each (slots.SessionPool)."""

    def __init__(self, tracer, factory=None, spec=None, workers=1, slots=None):
        super().__init__(tracer, run_task, factory, spec, workers, slots)
        self.tracer = tracer

    def map(self, tasks):
        found = {}
        for (contours,) in self.results(tasks):
            found.update(contours)
        return found


def grid_tasks(data_slews, clock_slews, known, previous, own, states):
    """Row tasks for the grid entries not known yet, started from the last round's table.

    Without a last round, each row starts from its first column, so that
    column is returned as a task of its own to run first.
    """
    axes = (list(data_slews), list(clock_slews))
    wanted = {x: [y for y in clock_slews if (x, y) not in known or (own and not known[(x, y)].own)]
              for x in data_slews}
    first = []
    if previous is None:
        first = [(x, clock_slews[0]) for x in data_slews if clock_slews[0] in wanted[x]]
    tasks = []
    for x in data_slews:
        points = [(x, y) for y in wanted[x] if (x, y) not in first]
        if not points:
            continue
        hints = {point: hints_at(previous, *point, states) for point in points} if previous else {}
        context = {(x, y): known[(x, y)] for y in clock_slews if (x, y) in known}
        tasks.append((points, axes, hints, context, own))
    column = (first, axes, {}, {key: known[key] for key in first if key in known}, own) if first else None
    return column, tasks


def run_grid(runner, data_slews, clock_slews, known, previous, own, states):
    column, tasks = grid_tasks(data_slews, clock_slews, known, previous, own, states)
    if column is not None:
        known.update(runner.map([column]))
        for points, axes, hints, context, task_own in tasks:
            context.update({(points[0][0], clock_slews[0]): known[(points[0][0], clock_slews[0])]})
    known.update(runner.map(tasks))


def characterise(runner, data_slews, clock_slews, limit, rounds):
    """Grid of stated pairs, unseen centres traced to their own, up to `rounds` refinements.

    Returns (setup table, hold table, records, verdicts, contours), records
    and verdicts as (setup, hold). The written tables are judged each on its own.
    """
    tracer = runner.tracer
    envelope = [None]
    data_slews, clock_slews = list(data_slews), list(clock_slews)
    known, previous = {}, None
    for round_number in range(rounds + 1):
        run_grid(runner, data_slews, clock_slews, known, previous, False, envelope)
        setup, hold = tables(data_slews, clock_slews, known)
        lookup = TablePredictor(known, data_slews, clock_slews)
        centres = unseen.centres(data_slews, clock_slews)
        axes = (list(data_slews), list(clock_slews))
        known.update(runner.map([([(x, y)], axes, {(x, y): hints_at(lookup, x, y, envelope)}, {}, False)
                                 for x, y in centres if (x, y) not in known]))
        measured = ([(x, y, known[(x, y)].setup) for x, y in centres],
                    [(x, y, known[(x, y)].hold) for x, y in centres])
        records = (unseen.errors(setup, measured[0]), unseen.errors(hold, measured[1]))
        verdicts = tuple(unseen.judge(found, limit) for found in records)
        print(f"c {tracer.pin} {' '.join(tracer.table)}: round {round_number}, "
              f"{len(data_slews)}x{len(clock_slews)}, unseen worst setup "
              f"{verdicts[0].worst.error / PS:+.2f} ps, hold {verdicts[1].worst.error / PS:+.2f} ps",
              file=sys.stderr, flush=True)
        if all(verdict.passed for verdict in verdicts) or round_number == rounds:
            break
        new_1, new_2 = set(data_slews), set(clock_slews)
        for which, (table, found, verdict) in enumerate(zip((setup, hold), records, verdicts)):
            if not verdict.passed:
                setters = [[known[(x, y)].setters[which] for y in clock_slews] for x in data_slews]
                more_1, more_2 = unseen.refine_grid(table, found, limit, setters)
                new_1 |= set(more_1)
                new_2 |= set(more_2)
        previous = lookup
        data_slews, clock_slews = sorted(new_1), sorted(new_2)

    # for the report only, at the least slews and the worst pair: the plain knee's own point,
    # and each state's own contour where there are several
    grid = [(x, y) for x in data_slews for y in clock_slews]
    at = worst_pair([known[key] for key in grid])[0]
    axes = (list(data_slews), list(clock_slews))
    plotted = sorted({grid[0], grid[at]})
    known.update(runner.map([([key], axes, {}, {key: known[key]}, True) for key in plotted]))
    return setup, hold, records, verdicts, known
