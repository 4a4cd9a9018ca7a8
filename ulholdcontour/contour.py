"""Method c: setup and hold applied together; the written pair is the contour's 45 degree point."""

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

DIAGONAL = 45.0
# the corner is run on its own only where the predicted root lies this close to it
NEAR_CORNER = 1 * PS
# plotted entries: solving order, each ray's bracket started from its neighbour's root
ANGLES = (45.0, 30.0, 60.0, 15.0, 75.0)
NEIGHBOUR = {30.0: 45.0, 60.0: 45.0, 15.0: 30.0, 75.0: 60.0}
# rays beyond the outer ones, in turn, while the least of s + h lies on the outermost
OUTER = {15.0: (7.5, 3.75), 75.0: (82.5, 86.25)}
KNEE_STEP = 0.01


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
    """Natural cubic spline through s + h (less the corner's) at every ray, in the angle."""

    def __init__(self, rays):
        ordered, sums = ray_sums(rays, "the knee")
        angles = np.array([angle for angle, _ in ordered], dtype=float)
        if np.any(np.diff(angles) <= 0):
            raise ContourError("the knee needs distinct ray angles")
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


def spline_knee(rays):
    """Angle of least s + h on the spline through every ray, and whether it lies on an outer ray.

    rays holds (angle, root) pairs, at least three. The first of equal least
    values wins, so the lower angle is taken on a tie.
    """
    curve = SumCurve(rays)
    first, last = float(curve.angles[0]), float(curve.angles[-1])
    count = int(round((last - first) / KNEE_STEP)) + 1
    angles = np.linspace(first, last, count)
    at = int(np.argmin(curve(angles)))
    return round(float(angles[at]), 6), at in (0, count - 1)


def worst_pair(contours):
    """(contour index, state, optimism) where method b's pair is most optimistic; the first on a tie."""
    if not contours:
        raise ContourError("no contours")
    index, optimism = states.worst(item.optimism for item in contours)
    return index, contours[index].setters[2], optimism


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
    # length of the 45 degree ray from method b's pair to the contour; zero where it collapsed
    length: float
    limits: list
    runs: int
    limit_runs: int = 0
    rays: list = field(default_factory=list)
    # the states that set s_b, h_b and the 45 degree root (None where collapsed)
    setters: tuple = (0, 0, 0)
    plotted: bool = False
    # at plotted entries: the knee of the whole contour, each state's 45 degree root from
    # the written pair's corner, and each state's own contour where there are several
    knee: dict | None = None
    knee_failed: str | None = None
    state_lengths: list = field(default_factory=list)
    own: list = field(default_factory=list)

    @property
    def collapsed(self):
        return bool(self.length == 0)

    @property
    def optimism(self):
        """The margin that the written pair adds to both method b's setup and its hold."""
        return self.length / math.sqrt(2)

    @property
    def pair(self):
        return point(self.corner, DIAGONAL, self.length)

    @property
    def setup(self):
        return self.pair[0]

    @property
    def hold(self):
        return self.pair[1]

    def root(self, angle):
        if abs(angle - DIAGONAL) < 1e-9:
            return self.length
        for ray in self.rays:
            if abs(ray.angle - angle) < 1e-9:
                return ray.root
        return None

    def as_json(self, grid):
        data = {"data_slew": self.data_slew, "clock_slew": self.clock_slew, "grid": grid,
                "corner": [float(value) for value in self.corner], "collapsed": self.collapsed,
                "ray_length": float(self.length), "optimism": float(self.optimism),
                "pair": [float(value) for value in self.pair],
                "rays": [{"angle": ray.angle, "root": ray.root, "state": ray.state} for ray in self.rays],
                "limits": [list(pair) for pair in self.limits], "runs": self.runs,
                "limit_runs": self.limit_runs, "setters": list(self.setters), "plotted": self.plotted}
        if self.plotted:
            data["knee"] = self.knee
            if self.knee_failed:
                data["knee_failed"] = self.knee_failed
        if self.state_lengths:
            data["state_lengths"] = list(self.state_lengths)
            data["state_optimism"] = [length / math.sqrt(2) for length in self.state_lengths]
        if self.own:
            data["own"] = [own.as_json(grid) for own in self.own]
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


def ray_root(probe, guess, step, slope, settings):
    """Least passing distance along a ray, never below the corner, and how fast the criterion fell."""
    result = search.least_passing(probe, guess, step, settings.resolution, settings.bracket_steps,
                                  settings.narrow_steps, illinois=True, slope=slope, floor=0.0)
    return result.value, result.slope


class ContourTable:
    """Envelope contour over a pin's side states at each table entry.

    The rays start from the greatest s_b and h_b over the states, and each
    root is the greatest of the states' roots along that ray.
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
        how far off it may be, as a share, or None. Off the diagonal, once this
        entry's 45 degree root is known, the prediction is scaled by how far
        that root lay from its own.
        """
        expected = predict(angle) if predict else None
        if expected is not None and expected[0] > 0:
            guess, spread = expected
            if angle != DIAGONAL and DIAGONAL in roots:
                base = predict(DIAGONAL)
                if base and base[0] > 0 and roots[DIAGONAL][0] > 0:
                    guess *= roots[DIAGONAL][0] / base[0]
                    spread = 0.03
            return guess, max(0.5 * PS, spread * guess)
        known = [(solved, root) for solved, (root, _) in roots.items() if root > 0]
        if known:
            base, root = min(known, key=lambda item: (abs(item[0] - angle), item[0]))
            # a hyperbolic contour: r^2 cos sin is the same on every ray
            guess = root * math.sqrt(math.sin(math.radians(2 * base)) / math.sin(math.radians(2 * angle)))
            return guess, max(1 * PS, 0.1 * guess)
        return 20 * PS, 10 * PS

    def envelope_root(self, data_slew, clock_slew, corner, angle, order, guess, step, every=False):
        """Greatest of the states' least passing distances along one ray, and the state that set it.

        The first state of order is searched. Each other one is run once at the
        greatest root so far plus the resolution and searched only where it
        fails there. With every, each state's own root is searched and
        returned by state.
        """
        resolution = self.settings.resolution
        best, setter, found = None, None, {}
        for number in order:
            job = self.jobs[number]

            def probe(distance, job=job):
                return job.probe(data_slew, clock_slew, *point(corner, angle, distance))

            if best is not None:
                if every:
                    guess = best
                else:
                    checked = best + resolution
                    passes, _ = probe(checked)
                    if passes:
                        continue
                    guess = checked + step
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

    def diagonal(self, data_slew, clock_slew, corner, members, predict, first=None, every=False):
        """The 45 degree root of the given states' envelope from the corner, its setter and the states' roots.

        The corner is run on its own only where the predicted root lies within
        NEAR_CORNER of it, and a state that passes there has a root of zero.
        """
        expected = predict(DIAGONAL) if predict else None
        order = list(members)
        if first in order:
            order = [first] + [number for number in order if number != first]
        roots = {}
        if expected is not None and expected[0] < NEAR_CORNER:
            for number in list(order):
                if self.jobs[number].probe(data_slew, clock_slew, *corner)[0]:
                    roots[number] = 0.0
                    order.remove(number)
            if not order:
                return 0.0, None, roots
            expected = (max(expected[0], NEAR_CORNER), expected[1])
        guess, step = self.ray_guess(DIAGONAL, {}, (lambda angle: expected) if expected else None)
        length, setter, found = self.envelope_root(data_slew, clock_slew, corner, DIAGONAL, order,
                                                   guess, step, every)
        roots.update(found)
        if length == 0:
            setter = None
        return length, setter, roots

    def entry(self, data_slew, clock_slew, predict=None):
        """Envelope's 45 degree point at one entry; predict(angle, state) guesses a root, state None the envelope's."""
        before = self.runs()
        limits = self.limits(data_slew, clock_slew)
        limit_runs = self.runs() - before
        (setup_state, setup_limit), (hold_state, hold_limit) = (
            states.worst(pair[0] for pair in limits), states.worst(pair[1] for pair in limits))
        corner = (setup_limit, hold_limit)

        before = self.runs()
        envelope = (lambda angle: predict(angle, None)) if predict else None
        first = getattr(predict, "setter", None)
        length, setter, _ = self.diagonal(data_slew, clock_slew, corner, range(len(self.jobs)), envelope, first)
        rays = [] if length == 0 else [Ray(DIAGONAL, length, setter)]
        contour = Contour(data_slew, clock_slew, corner, length, limits, self.runs() - before, limit_runs,
                          rays, (setup_state, hold_state, setter))
        print(f"c {self.pin} {self.table[1]}: ({data_slew * 1e9:.4g}, {clock_slew * 1e9:.4g}) ns, "
              f"{'collapsed' if contour.collapsed else f'optimism {contour.optimism / PS:.1f} ps'}, "
              f"{contour.runs} runs, {limit_runs} for the b pair", file=sys.stderr, flush=True)
        return contour

    def trace(self, data_slew, clock_slew, corner, members, length, setter, predict):
        """The whole contour from one corner: rays at every angle, the knee, and its own point.

        Returns (rays, knee, why the knee's ray failed or None).
        """
        if length == 0:
            return [], {"angle": None, "pair": list(corner), "sum": corner[0] + corner[1], "bound": False}, None
        roots = {DIAGONAL: (length, setter)}
        order = [setter] + [number for number in members if number != setter]

        def solve(angle):
            guess, step = self.ray_guess(angle, roots, predict)
            roots[angle] = self.envelope_root(data_slew, clock_slew, corner, angle, order, guess, step)[:2]

        # the knee is a report figure, never written: where a ray fails, the table stands and the report says why
        failed = None
        try:
            for angle in ANGLES[1:]:
                solve(angle)
            knee, bound = spline_knee([(angle, root) for angle, (root, _) in roots.items()])
            while bound:
                further = [angle for angle in OUTER[15.0 if knee < DIAGONAL else 75.0] if angle not in roots]
                if not further:
                    break
                solve(further[0])
                knee, bound = spline_knee([(angle, root) for angle, (root, _) in roots.items()])
            if not any(abs(knee - angle) < 1e-9 for angle in roots):
                guess = through_nearest(knee, [(angle, root) for angle, (root, _) in roots.items()])
                roots[knee] = self.envelope_root(data_slew, clock_slew, corner, knee, order,
                                                 guess, max(0.5 * PS, 0.02 * guess))[:2]
        except EntryFailed as error:
            failed = str(error)
        rays = [Ray(angle, root, state) for angle, (root, state) in sorted(roots.items())]
        found = None
        if failed is None:
            angle = next(solved for solved in roots if abs(solved - knee) < 1e-9)
            pair = point(corner, angle, roots[angle][0])
            found = {"angle": angle, "pair": list(pair), "sum": pair[0] + pair[1], "bound": bound}
        return rays, found, failed

    def plot(self, contour, predict=None):
        """The whole contour and its knee at an entry that the report plots, and each state's own."""
        before = self.runs()
        x, y = contour.data_slew, contour.clock_slew
        members = range(len(self.jobs))
        envelope = (lambda angle: predict(angle, None)) if predict else None
        contour.rays, contour.knee, contour.knee_failed = self.trace(
            x, y, contour.corner, members, contour.length, contour.setters[2], envelope)
        if len(self.jobs) > 1:
            try:
                _, _, roots = self.diagonal(x, y, contour.corner, members,
                                            lambda angle: (max(contour.length, NEAR_CORNER), 0.03),
                                            contour.setters[2], every=True)
                contour.state_lengths = [roots.get(number, 0.0) for number in members]
            except EntryFailed as error:
                contour.knee_failed = contour.knee_failed or f"state roots: {error}"
            contour.own = [self.own_contour(x, y, number, contour.limits[number], predict) for number in members]
        contour.plotted = True
        contour.runs += self.runs() - before
        return contour

    def own_contour(self, data_slew, clock_slew, number, limits, predict):
        """One state's own contour from its own corner, with its knee."""
        before = self.runs()
        own = (lambda angle: predict(angle, number)) if predict else None
        try:
            length = self.diagonal(data_slew, clock_slew, tuple(limits), [number], own)[0]
        except EntryFailed as error:
            return Contour(data_slew, clock_slew, tuple(limits), float("nan"), [limits], self.runs() - before, 0,
                           [], (number, number, number), True, None, str(error))
        rays, knee, failed = self.trace(data_slew, clock_slew, tuple(limits), [number], length, number, own)
        return Contour(data_slew, clock_slew, tuple(limits), length, [limits], self.runs() - before, 0, rays,
                       (number, number, None if length == 0 else number), True, knee, failed)


def root_of(contour, angle, state):
    if contour is None:
        return None
    if state is not None:
        if not contour.own:
            return None
        contour = contour.own[state]
    return contour.root(angle)


class GridPredictor:
    """A root from the finished entries around one grid entry, with the share it may be off by.

    A plane through the three entries before it where they are known, else a
    line through the two before it along either axis (in log slew, as the grid
    is geometric), else the nearest one. setter is the state that set the
    45 degree root at the nearest entry before it.
    """

    def __init__(self, known, data_slews, clock_slews, key):
        self.known = known
        self.data_slews, self.clock_slews = list(data_slews), list(clock_slews)
        self.i, self.j = self.data_slews.index(key[0]), self.clock_slews.index(key[1])
        self.setter = None
        for i, j in ((self.i, self.j - 1), (self.i - 1, self.j), (self.i - 1, self.j - 1)):
            found = self.entry(i, j)
            if found is not None and found.setters[2] is not None:
                self.setter = found.setters[2]
                break

    def entry(self, i, j):
        if i < 0 or j < 0:
            return None
        return self.known.get((self.data_slews[i], self.clock_slews[j]))

    def at(self, i, j, angle, state):
        return root_of(self.entry(i, j), angle, state)

    def __call__(self, angle, state=None):
        i, j = self.i, self.j
        left, up = self.at(i, j - 1, angle, state), self.at(i - 1, j, angle, state)
        diagonal = self.at(i - 1, j - 1, angle, state)
        if None not in (left, up, diagonal):
            return max(left + up - diagonal, 0.0), 0.03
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

    def setter(self, x, y):
        """The state that set the 45 degree root at the grid entry nearest (x, y), in log slew."""
        near = min(((data, clock) for data in self.data_slews for clock in self.clock_slews),
                   key=lambda key: (abs(math.log(key[0] / x)) + abs(math.log(key[1] / y)), key))
        found = self.known.get(near)
        return None if found is None else found.setters[2]

    def at(self, x, y):
        def predict(angle, state=None):
            table = self.table(angle, state)
            return None if table is None else (max(table.lookup(x, y), 0.0), 0.03)
        return predict


def tables(data_slews, clock_slews, known):
    setup = Table(data_slews, clock_slews, [[known[(x, y)].setup for y in clock_slews] for x in data_slews])
    hold = Table(data_slews, clock_slews, [[known[(x, y)].hold for y in clock_slews] for x in data_slews])
    return setup, hold


class Hints:
    """What the parent worked out for one entry: (angle, state) to (guess, spread), and the setter."""

    def __init__(self, hints):
        self.hints = dict(hints)
        self.setter = self.hints.pop("setter", None)

    def __call__(self, angle, state=None):
        return self.hints.get((angle, state))


def hints_at(lookup, x, y):
    found = {(DIAGONAL, None): lookup.at(x, y)(DIAGONAL)}
    found = {key: value for key, value in found.items() if value is not None}
    found["setter"] = lookup.setter(x, y)
    return found


def run_task(tracer, task):
    """Entries in order, each started from those before it or from the parent's hints.

    Returns the contours found and the runs they took, counted on this
    worker's bench. An entry given with its contour is traced whole for the plot.
    """
    points, axes, hints, context, plot = task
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
        if plot and done is not None:
            found[(x, y)] = tracer.plot(done, predict)
        else:
            known[(x, y)] = found[(x, y)] = tracer.entry(x, y, predict)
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


def grid_tasks(data_slews, clock_slews, known, previous):
    """Row tasks for the grid entries not known yet, started from the last round's table.

    Without a last round, each row starts from its first column, so that
    column is returned as a task of its own to run first.
    """
    axes = (list(data_slews), list(clock_slews))
    wanted = {x: [y for y in clock_slews if (x, y) not in known] for x in data_slews}
    first = []
    if previous is None:
        first = [(x, clock_slews[0]) for x in data_slews if clock_slews[0] in wanted[x]]
    tasks = []
    for x in data_slews:
        points = [(x, y) for y in wanted[x] if (x, y) not in first]
        if not points:
            continue
        hints = {point: hints_at(previous, *point) for point in points} if previous else {}
        context = {(x, y): known[(x, y)] for y in clock_slews if (x, y) in known}
        tasks.append((points, axes, hints, context, False))
    column = (first, axes, {}, {}, False) if first else None
    return column, tasks


def run_grid(runner, data_slews, clock_slews, known, previous):
    column, tasks = grid_tasks(data_slews, clock_slews, known, previous)
    if column is not None:
        known.update(runner.map([column]))
        for points, axes, hints, context, plot in tasks:
            context.update({(points[0][0], clock_slews[0]): known[(points[0][0], clock_slews[0])]})
    known.update(runner.map(tasks))


def plotted_entries(data_slews, clock_slews, known):
    """The least slews, the greatest slews and the worst pair's entry, in that order, each once."""
    grid = [(x, y) for x in data_slews for y in clock_slews]
    at = worst_pair([known[key] for key in grid])[0]
    chosen = []
    for key in (grid[0], grid[-1], grid[at]):
        if key not in chosen:
            chosen.append(key)
    return chosen


def characterise(runner, data_slews, clock_slews, limit, rounds):
    """Grid of 45 degree pairs, unseen centres traced to their own, up to `rounds` refinements.

    Returns (setup table, hold table, records, verdicts, contours), records
    and verdicts as (setup, hold). The written tables are judged each on its own.
    A failing cell is split along both axes where its corners differ in the
    states that set s_b, h_b or the root, because the written pair creases there.
    """
    tracer = runner.tracer
    data_slews, clock_slews = sorted(data_slews), sorted(clock_slews)
    known, previous = {}, None
    for round_number in range(rounds + 1):
        run_grid(runner, data_slews, clock_slews, known, previous)
        setup, hold = tables(data_slews, clock_slews, known)
        lookup = TablePredictor(known, data_slews, clock_slews)
        centres = unseen.centres(data_slews, clock_slews)
        axes = (list(data_slews), list(clock_slews))
        known.update(runner.map([([(x, y)], axes, {(x, y): hints_at(lookup, x, y)}, {}, False)
                                 for x, y in centres if (x, y) not in known]))
        measured = ([(x, y, known[(x, y)].setup) for x, y in centres],
                    [(x, y, known[(x, y)].hold) for x, y in centres])
        records = (unseen.errors(setup, measured[0]), unseen.errors(hold, measured[1]))
        verdicts = tuple(unseen.judge(found, limit, round_number) for found in records)
        print(f"c {tracer.pin} {' '.join(tracer.table)}: round {round_number}, "
              f"{len(data_slews)}x{len(clock_slews)}, unseen worst setup "
              f"{verdicts[0].worst.error / PS:+.2f} ps, hold {verdicts[1].worst.error / PS:+.2f} ps",
              file=sys.stderr, flush=True)
        if all(verdict.passed for verdict in verdicts) or round_number == rounds:
            break
        setters = [[known[(x, y)].setters for y in clock_slews] for x in data_slews]
        new_1, new_2 = set(data_slews), set(clock_slews)
        for table, found, verdict in zip((setup, hold), records, verdicts):
            if not verdict.passed:
                more_1, more_2 = unseen.refine_grid(table, found, limit, setters)
                new_1 |= set(more_1)
                new_2 |= set(more_2)
        previous = lookup
        data_slews, clock_slews = sorted(new_1), sorted(new_2)

    # for the report only: the whole contour, its knee and each state's own at the plotted entries
    axes = (list(data_slews), list(clock_slews))
    plotted = plotted_entries(data_slews, clock_slews, known)
    known.update(runner.map([([key], axes, {}, {key: known[key]}, True) for key in plotted]))
    return setup, hold, records, verdicts, known
