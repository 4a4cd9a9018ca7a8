"""Methods a (pass/fail) and b (10% push-out) on one constraint table."""

import copy
import math
import sys
from collections import Counter
from dataclasses import dataclass, field

from . import search, states, unseen
from .bench import NS, PS, BenchError
from .config import ConfigError, cell_config, config, kit_inputs, least_load, storage_of
from .lookup import Table
from .slots import SessionPool


class EntryFailed(RuntimeError):
    pass


# first bracket step by where the guess came from, before any miss is known:
# a plane through three neighbours, a line through two, one neighbour, the last
# round's table, none
FIRST_STEPS = {"plane": 1.6 * PS, "line": 6.4 * PS, "near": 6.4 * PS, "lookup": 3.2 * PS, None: 51.2 * PS}


@dataclass
class Settings:
    resolution: float = 0.1 * PS
    bracket_steps: int = 12
    narrow_steps: int = 20
    pushout: float = 0.10
    settle_fraction: float = 0.10
    self_check: float = 0.1 * PS


@dataclass
class Entry:
    data_slew: float
    clock_slew: float
    value: float
    reference: float
    runs: int
    trace: list = field(default_factory=list)


class TableJob:
    """Characterises one table (pin, timing_type, rise or fall) by one method in one side state."""

    def __init__(self, bench, method, pin, table, state, cload, settings):
        if method not in ("a", "b"):
            raise ValueError(f"method {method!r}")
        self.bench = bench
        self.method = method
        self.pin = pin
        self.table = table
        self.state = dict(state)
        self.cload = cload
        self.settings = settings
        self.setup = table[0].startswith("setup")
        self.test = bench.plan(pin, table[0], table[1], self.state)
        self.rail = float(self.test.stored)
        self.edge = self.test.edge
        self.references = {}
        self.forget()

    def forget(self):
        """Drops the misses and slope learnt from earlier entries."""
        self.misses = {kind: [] for kind in FIRST_STEPS}
        self.slope = None

    def far(self, data_slew, clock_slew):
        corner = self.bench.corner
        th = corner.thresholds
        return th.ramp(data_slew, True) / 2 + th.ramp(clock_slew, True) / 2 + corner.far_margin

    def reference(self, data_slew, clock_slew):
        """Delay at far setup and hold, and the layout that later runs share.

        The window is sized from an earlier entry at the same clock slew where
        there is one, and from a generous first run otherwise.
        """
        th = self.bench.corner.thresholds
        far = self.far(data_slew, clock_slew)
        estimate = self.references.get(clock_slew)
        with self.bench.charged("reference"):
            if estimate is None:
                first = self.bench.layout(self.test, data_slew, clock_slew, 2 * far, 2 * far,
                                          2 * NS + 4 * th.ramp(clock_slew, True), far=far)
                estimate = self._far_delay(data_slew, clock_slew, far, first)
            window = max(2 * NS, 4 * estimate)
            layout = self.bench.layout(self.test, data_slew, clock_slew, 2 * far, 2 * far, window, far=far)
            delay = self._far_delay(data_slew, clock_slew, far, layout)
            if 4 * delay > window * (1 + 1e-6):
                layout = self.bench.layout(self.test, data_slew, clock_slew, 2 * far, 2 * far, 4 * delay,
                                           far=far)
                delay = self._far_delay(data_slew, clock_slew, far, layout)
        self.references.setdefault(clock_slew, delay)
        with self.bench.charged("self-check"):
            doubled = self._far_delay(data_slew, clock_slew, 2 * far, layout)
        if abs(doubled - delay) >= self.settings.self_check:
            raise EntryFailed(f"reference delay moved {abs(doubled - delay) / PS:.3f} ps "
                              f"with far values doubled")
        return delay, far, layout

    def _far_delay(self, data_slew, clock_slew, far, layout):
        outcome = self.run(data_slew, clock_slew, far, far, layout)
        if not outcome.run_ok:
            raise EntryFailed("far run did not converge: " + "; ".join(outcome.messages))
        if not outcome.settled(self.rail, 1.0, self.settings.settle_fraction):
            raise EntryFailed("far run does not store the expected value")
        if self.edge and outcome.delay is None:
            raise EntryFailed("far run has no output edge")
        if not self.edge and outcome.excursion > self.settings.settle_fraction:
            raise EntryFailed(f"far run moves Q by {outcome.excursion:.0%} of the swing where it must stay")
        return outcome.delay if self.edge else 0.0

    def run(self, data_slew, clock_slew, setup, hold, layout):
        try:
            return self.bench.run(self.test, data_slew, clock_slew, setup, hold, self.cload, layout)
        except BenchError as error:
            raise EntryFailed(str(error)) from error

    def trial(self, data_slew, clock_slew, value, far, layout):
        """One run with the constrained edge at value and the other one at the far value."""
        setup, hold = (value, far) if self.setup else (far, value)
        return self.run(data_slew, clock_slew, setup, hold, layout)

    def judge(self, outcome, reference):
        """(passes, signed distance from the limit) for this method."""
        if not outcome.run_ok:
            raise EntryFailed("run did not converge: " + "; ".join(outcome.messages))
        fraction = self.settings.settle_fraction
        settled = outcome.settled(self.rail, 1.0, fraction)
        if self.method == "a":
            return settled, None
        if not settled:
            return False, None
        if self.edge:
            if outcome.delay is None:
                return False, None
            distance = outcome.delay - (1 + self.settings.pushout) * reference
        else:
            distance = outcome.excursion - fraction
        return distance <= 0, distance

    def first_step(self, kind):
        """First bracket step for a guess of this kind, from how far such guesses missed lately.

        Steps are the resolution times a power of two, so that bisection ends
        exactly at the resolution and no run is spent on a sliver.
        """
        resolution = self.settings.resolution
        recent = self.misses[kind][-6:]
        if len(recent) < 2:
            return FIRST_STEPS[kind]
        wanted = max(1.25 * max(recent), 2 * resolution)
        step = resolution * 2 ** math.ceil(math.log2(wanted / resolution) - 1e-9)
        return min(step, FIRST_STEPS[kind])

    def entry(self, data_slew, clock_slew, guess=None, kind="near"):
        reference, far, layout = self.reference(data_slew, clock_slew)
        runs_before = self.bench.simulations + self.bench.hits

        def probe(offset):
            return self.judge(self.trial(data_slew, clock_slew, offset, far, layout), reference)

        if guess is None:
            guess, kind = 0.0, None
        step = self.first_step(kind)
        try:
            with self.bench.charged("search"):
                result = search.least_passing(
                    probe, guess, step, self.settings.resolution,
                    self.settings.bracket_steps, self.settings.narrow_steps,
                    illinois=True if self.method == "b" else None, slope=self.slope)
        except search.SearchFailed as error:
            raise EntryFailed(str(error)) from error
        if result.value >= 2 * far:
            raise EntryFailed("limit lies beyond the far value")
        if kind is not None:
            self.misses[kind].append(abs(result.value - guess))
        if result.slope is not None and result.slope < 0:
            self.slope = result.slope
        runs = self.bench.simulations + self.bench.hits - runs_before
        return Entry(data_slew, clock_slew, result.value, reference, runs, result.trace)

    def grid(self, data_slews, clock_slews, known=None):
        """Values over the grid; known maps (data, clock) to finished entries."""
        known = dict(known or {})
        values = []
        for i, data_slew in enumerate(data_slews):
            row = []
            for j, clock_slew in enumerate(clock_slews):
                key = (data_slew, clock_slew)
                if key not in known:
                    guess, kind = self.predict(values, row, j, data_slews[:i + 1], clock_slews[:j + 1])
                    known[key] = self.entry(data_slew, clock_slew, guess, kind)
                row.append(known[key].value)
            values.append(row)
        return values, known

    @staticmethod
    def predict(values, row, column, data_slews=None, clock_slews=None):
        """Start of the search from finished neighbours: a plane through three where it can,
        else a line through two along the row or column, in log slew as the grid is geometric."""
        if values and row:
            return row[-1] + values[-1][column] - values[-1][column - 1], "plane"
        if len(row) >= 2 and clock_slews:
            return extend(row[-2], row[-1], clock_slews[-3:]), "line"
        if len(values) >= 2 and data_slews:
            return extend(values[-2][column], values[-1][column], data_slews[-3:]), "line"
        if row:
            return row[-1], "near"
        if values:
            return values[-1][column], "near"
        return None, None


def extend(first, second, slews):
    """The value at slews[2] on the line through the values at slews[0] and slews[1], in log slew."""
    share = math.log(slews[2] / slews[1]) / math.log(slews[1] / slews[0])
    return second + share * (second - first)


@dataclass
class WorstEntry:
    value: float
    state: int
    runs: int
    entries: list


class WorstOverStates:
    """One table for every side state of a pin: each entry the greatest of the states'.

    Each state keeps its own grid and warm starts. A state whose entry fails
    fails the table, so no partial worst is ever written.
    """

    def __init__(self, jobs):
        if not jobs:
            raise ValueError("no side states")
        first = jobs[0]
        if any((job.pin, job.table, job.method) != (first.pin, first.table, first.method) for job in jobs):
            raise ValueError("side states of different tables")
        self.jobs = list(jobs)
        self.method, self.pin, self.table = first.method, first.pin, first.table
        self.bench = first.bench
        self.own_tables = [None] * len(jobs)

    def combine(self, entries):
        index, value = states.worst(entry.value for entry in entries)
        return WorstEntry(value, index, sum(entry.runs for entry in entries), list(entries))

    def grid(self, data_slews, clock_slews, known=None):
        known = dict(known or {})
        found = []
        for number, job in enumerate(self.jobs):
            own = {key: entry.entries[number] for key, entry in known.items()}
            values, own = job.grid(data_slews, clock_slews, own)
            self.own_tables[number] = Table(data_slews, clock_slews, values)
            found.append(own)
        for key in found[0]:
            if key not in known:
                known[key] = self.combine([own[key] for own in found])
        values = [[known[(x, y)].value for y in clock_slews] for x in data_slews]
        return values, known

    def entry(self, data_slew, clock_slew, guess=None, kind="near"):
        entries = []
        for number, job in enumerate(self.jobs):
            table = self.own_tables[number]
            own_guess = table.lookup(data_slew, clock_slew) if table is not None else guess
            entries.append(job.entry(data_slew, clock_slew, own_guess, kind))
        return self.combine(entries)


# what a state's job learns from its entries, carried with it from round to round
LEARNT = ("references", "misses", "slope")


def learnt(job):
    return {name: copy.deepcopy(getattr(job, name)) for name in LEARNT}


def teach(job, fields):
    for name in LEARNT:
        setattr(job, name, copy.deepcopy(fields[name]))


def state_round(job, known, data_slews, clock_slews, centres, round_number):
    """One state's part of a round: its grid, then each unseen centre from its own table.

    This is the order in which the serial WorstOverStates runs one state's
    entries under characterise, so the values are the same.
    """
    with job.bench.charged(f"round {round_number} grid"):
        values, known = job.grid(data_slews, clock_slews, known)
    own = Table(data_slews, clock_slews, values)
    with job.bench.charged(f"round {round_number} centres"):
        for x, y in centres:
            if (x, y) not in known:
                known[(x, y)] = job.entry(x, y, own.lookup(x, y), "lookup")
    return values, known


def run_state(jobs, task):
    """A state's round on this process's job of that state, from the learnt fields sent with it."""
    number, fields, known, data_slews, clock_slews, centres, round_number = task
    job = jobs[number]
    bench = job.bench
    before = (bench.simulations, bench.hits, bench.time_points, Counter(bench.ledger))
    teach(job, fields)
    values, known = state_round(job, dict(known), data_slews, clock_slews, centres, round_number)
    ledger = Counter(bench.ledger)
    ledger.subtract(before[3])
    return (values, known, learnt(job), bench.simulations - before[0], bench.hits - before[1],
            bench.time_points - before[2], +ledger)


class StateRunner(SessionPool):
    """Runs state rounds here, or on worker processes with a session each (slots.SessionPool).

    Each worker builds every state's job on a bench of its own.
    """

    def __init__(self, jobs, factory=None, spec=None, workers=1, slots=None):
        super().__init__(list(jobs), run_state, factory, spec, workers, slots)
        self.jobs = self.local

    def map(self, tasks):
        return [tuple(result) for result in self.results(tasks)]


class PooledStates(WorstOverStates):
    """WorstOverStates whose states run a round at a time each, side by side.

    A round is one state's grid and then its unseen centres, as the serial
    class runs them, and each state's learnt misses, slope and reference
    windows travel with its task, so the table never hangs on which process
    ran which state. grid() runs the round's centres too, and entry() hands
    them out.
    """

    def __init__(self, jobs, runner):
        super().__init__(jobs)
        self.runner = runner
        self.own_known = [{} for _ in self.jobs]
        self.fields = [learnt(job) for job in self.jobs]
        self.round_number = 0

    def grid(self, data_slews, clock_slews, known=None):
        data_slews, clock_slews = list(data_slews), list(clock_slews)
        centres = unseen.centres(data_slews, clock_slews)
        tasks = [(number, self.fields[number], self.own_known[number], data_slews, clock_slews, centres,
                  self.round_number) for number in range(len(self.jobs))]
        results = self.runner.map(tasks)
        self.round_number += 1
        for number, (values, own, fields) in enumerate(results):
            self.own_known[number], self.fields[number] = own, fields
            self.own_tables[number] = Table(data_slews, clock_slews, values)
        combined = {key: self.combine([own[key] for own in self.own_known]) for key in self.own_known[0]}
        values = [[combined[(x, y)].value for y in clock_slews] for x in data_slews]
        return values, combined

    def entry(self, data_slew, clock_slew, guess=None, kind="near"):
        key = (data_slew, clock_slew)
        if not all(key in own for own in self.own_known):
            raise EntryFailed(f"no round ran the entry at ({data_slew!r}, {clock_slew!r})")
        return self.combine([own[key] for own in self.own_known])


def characterise(job, data_slews, clock_slews, limit, rounds):
    """Grid, unseen centres and up to `rounds` refinements.

    Returns (table, unseen records, verdict, entries). A table that still
    misses after the last round is returned with passed False.
    """
    data_slews, clock_slews = list(data_slews), list(clock_slews)
    bench = job.bench
    known = {}
    for round_number in range(rounds + 1):
        with bench.charged(f"round {round_number} grid"):
            values, known = job.grid(data_slews, clock_slews, known)
        table = Table(data_slews, clock_slews, values)
        measured = []
        with bench.charged(f"round {round_number} centres"):
            for x, y in unseen.centres(data_slews, clock_slews):
                if (x, y) not in known:
                    known[(x, y)] = job.entry(x, y, table.lookup(x, y), "lookup")
                measured.append((x, y, known[(x, y)].value))
        records = unseen.errors(table, measured)
        verdict = unseen.judge(records, limit, round_number)
        print(f"{job.method} {job.pin} {' '.join(job.table)}: round {round_number}, "
              f"{len(data_slews)}x{len(clock_slews)}, unseen worst {verdict.worst.error / PS:+.2f} ps",
              file=sys.stderr, flush=True)
        if verdict.passed or round_number == rounds:
            return table, records, verdict, known
        # a single state's entry has no state of its own, and one state sets every value
        setters = [[getattr(known[(x, y)], "state", 0) for y in clock_slews] for x in data_slews]
        data_slews, clock_slews = unseen.refine_grid(table, records, limit, setters)


# Table jobs as the configuration sets them up


def search_settings():
    grid = config("grids")["search"]
    return Settings(resolution=grid["resolution_ps"] * PS, bracket_steps=grid["bracket_steps"],
                    narrow_steps=grid["narrow_steps"], pushout=grid["pushout"],
                    settle_fraction=grid["settle_fraction"])


def pin_states(kit_cell, pin):
    if pin not in kit_cell.constraint_ranges:
        raise ConfigError(f"{kit_cell.name} has no setup or hold on {pin} in the kit")
    return states.side_states(storage_of(kit_cell), pin, kit_inputs(kit_cell))


def table_jobs(bench, kit_cell, method, pin, names):
    """One table's job in each side state of the pin, on one bench."""
    output = cell_config(kit_cell.name)["output"]
    return [TableJob(bench, method, pin, names, state, least_load(kit_cell, output), search_settings())
            for state in pin_states(kit_cell, pin)]
