"""Constraint testbenches on one libngspice session, for flip-flops and latches."""

import math
import re
from collections import Counter
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import states, waveform
from . import kit
from .cache import Cache, deck_key
from .config import BUILD, Corner, cell_config, corner_view, models, netlist, storage_of
from .session import Session

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
PS = 1e-12
NS = 1e-9
# share of the swing within which Q counts as having reached its rail, for `held`
SETTLED = 0.10
# A flip-flop's prior state is sampled this long after its cycle, once the clock buffers
# have settled, so that state-mode runs start quiet. It moved no value of the speed list
# by more than 0.06 ps. A latch keeps its timing, because its D to Q delay drifts while
# the gate is open.
SETTLE_AFTER_PRIOR = 0.5 * NS


class BenchError(RuntimeError):
    pass


def bench_for(kind, cell, corner_name, job, library=kit.LIBRARY, **extra):
    """A bench of one kind on the committed netlist of a cell at a corner, with the job's own cache file."""
    view, corner = corner_view(corner_name, library)
    kit_cell = view.cell(cell)
    cache = Cache(BUILD / "cache" / cell / corner_name, job)
    bench = kind(cell, corner, netlist(cell, ROOT / "netlists"), models(), cache, storage_of(kit_cell),
                 cell_config(cell)["output"], **extra)
    return view, kit_cell, bench


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def internal_nodes(netlist, cell):
    """Nodes of the cell's subcircuit that are not its ports, in netlist order."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    ports = {port.lower() for port in match.group(1).split()}
    found = {}
    for line in match.group(2).splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        named = [i for i, token in enumerate(tokens) if "=" in token]
        # the token before the first name=value is the model or the value
        nodes = tokens[1:(named[0] if named else len(tokens)) - 1]
        for node in nodes:
            if node.lower() not in ports:
                found.setdefault(node.lower(), None)
    return list(found)


def supply_net(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port.upper())


@dataclass(frozen=True)
class Layout:
    t_c: float
    stop: float
    prior_done: float
    anchor: float | None
    earliest: float
    mode: str = "cycle"
    ready: float = 0.0
    window: float | None = None
    far: float | None = None
    data_ramp: float = 0.0

    def stop_after(self, t_c, hold):
        """End of one run: a window after the later of t_c and the pin's last edge.

        An edge at the far hold or beyond is left out of that rule, because the
        reference self-check shows it can't move Q. Where it lies past the
        window the run ends before it, which is an even farther hold.
        """
        if self.window is None:
            return self.stop
        last = t_c
        if self.far is None or hold < self.far:
            last = t_c + max(hold, 0.0) + self.data_ramp
        return min(self.stop, round((last + self.window) / PS) * PS)


@dataclass
class Outcome:
    """What Q did in one run, judged against a method's criterion."""
    final: float
    delay: float | None
    excursion: float
    run_ok: bool
    messages: list
    held: float | None = None

    def settled(self, rail, swing, fraction):
        return abs(self.final - rail) <= fraction * swing


def pad(points, count):
    """Fills a PWL list up to the deck's point count inside its first, flat interval."""
    if len(points) > count:
        raise BenchError(f"{len(points)} points, the deck has {count}")
    missing = count - len(points)
    if missing == 0:
        return points
    (t0, level0), (t1, level1) = points[0], points[1]
    if level0 != level1 or t1 <= t0:
        raise BenchError("the first interval of a padded waveform must be flat")
    extra = [(t0 + (t1 - t0) * k / (missing + 1), level0) for k in range(1, missing + 1)]
    return [points[0]] + extra + points[1:]


class Bench:
    """A deck template on one session, with cached runs."""

    deck = "constraint.sp"

    # reltol 1e-6: at 1e-4 the clock-to-Q delay jumped by up to 0.8 ps between setup
    # steps of 0.1 ps, more than the push-out search can bracket. trtol 1: at the
    # default of 7, edfxtp_1's clock-to-Q scattered by 0.1 ps as the far setup moved,
    # which fails the reference self-check on noise alone.

    def __init__(self, cell, corner, netlist, models, cache, storage, output,
                 options="reltol=1e-6 trtol=1", max_step=100 * PS, session=None):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.models = models
        self.cache = cache
        self.storage = storage
        # a combinational gate has no storage and no clock
        self.clock = storage.clock if storage is not None else None
        self.output = output
        self.max_step = max_step
        self.options = options
        self.ports = subckt_ports(self.netlist, cell)
        self.inputs = [port for port in self.ports
                       if supply_net(port) is None and port != output]
        if storage is not None and self.clock not in self.inputs:
            raise BenchError(f"{cell} has no input {self.clock}")
        self.points = {port: 2 for port in self.inputs}
        self.template = jinja2.Template((DECKS / self.deck).read_text(),
                                        undefined=jinja2.StrictUndefined)
        self.netlist_bytes = self.netlist.read_bytes()
        self.initial = []
        # a process holds one session; a second bench may share it where its deck is the same
        self.session = session if session is not None else Session()
        self.session_checked = False
        self.simulations = 0
        self.hits = 0
        self.time_points = 0
        # transients by what they were run for, such as "b pair/search"
        self.ledger = Counter()
        self.purposes = []

    def render(self, params):
        sources = [{"net": port.lower(), "points": self.points[port]} for port in self.inputs]
        nets = [supply_net(port) or port.lower() for port in self.ports]
        return self.template.render(
            cell=self.cell, corner=self.corner.name, models=self.models,
            section=self.corner.section, netlist=self.netlist, temperature=self.corner.temperature,
            options=self.options, vdd=self.corner.vdd, params=params, sources=sources,
            ports=nets, output=self.output.lower(), initial=self.initial)

    def default_params(self):
        params = {"cload": 1e-15}
        for k in range(len(self.initial)):
            params[f"ic{k}"] = 0.5
        for port in self.inputs:
            for i in range(self.points[port]):
                params[f"{port.lower()}_t{i}"] = f"{i * 1e-9:.4g}"
                params[f"{port.lower()}_v{i}"] = 0
        return params

    def _session(self):
        if not self.session_checked:
            deck = self.render(self.default_params())
            if not self.session.loaded:
                self.session.load(deck)
            elif self.session.deck != deck:
                raise BenchError(f"{type(self).__name__} shares a session that holds another deck")
            self.session_checked = True
        return self.session

    def _put(self, params, pin, points):
        points = waveform.ordered(pad(points, self.points[pin]))
        for i, (time, level) in enumerate(points):
            params[f"{pin.lower()}_t{i}"] = time
            params[f"{pin.lower()}_v{i}"] = level

    def clock_edge(self, time, slew, active):
        """Clock ramp whose active edge (rising for a pin clocked high) crosses at time."""
        rising = active == self.storage.clock_high
        return waveform.edge(self.corner.thresholds, time, slew, rising)

    @contextmanager
    def charged(self, purpose):
        """Books the transients run inside to purpose, under any purpose already open."""
        self.purposes.append(purpose)
        try:
            yield
        finally:
            self.purposes.pop()

    def simulate(self, params, stop, names, measure):
        """Cached run; measure turns the vectors into a small record. A stop of None asks for the operating point."""
        deck = self.render({name: (f"{value:.9g}" if isinstance(value, float) else value)
                            for name, value in params.items()})
        options = "op" if stop is None else f"tran 1p {stop:.6g} max {self.max_step:.3g}"
        key = deck_key(deck, self.netlist_bytes, self.models, self.corner.section,
                       self.session.version, options)
        record = self.cache.get(key)
        if record is not None:
            self.hits += stop is not None
            return record

        session = self._session()
        if stop is None:
            result = session.operating_point(params, names)
        else:
            result = session.transient(params, 1 * PS, stop, self.max_step, names)
            self.simulations += 1
            self.ledger["/".join(self.purposes) or "other"] += 1
            self.time_points += len(result.vectors.get("time", ()))
        if result.converged:
            record = measure(result.vectors)
            record["converged"] = True
            record["remedy"] = result.remedy
        else:
            record = {"converged": False, "messages": result.messages[-5:]}
        self.cache.put(key, record)
        return record


class ConstraintBench(Bench):
    """Setup and hold tests of one constrained pin, in any of its side states.

    A flip-flop starts from an operating point in which every pin is at its
    start level and the storage nodes are steered by `.nodeset` to the state
    that a prior clock cycle leaves. A latch still opens its gate on a first
    edge to load Q, because its D to Q delay keeps drifting while the gate is
    open. The constrained pin then pulses around the measured edge at t_c.
    """

    def __init__(self, *args, moved, prior="state", **kwargs):
        super().__init__(*args, **kwargs)
        if moved not in self.inputs or moved == self.clock:
            raise BenchError(f"{moved} is not a data input of {self.cell}")
        self.moved = moved
        self.points = {port: 3 for port in self.inputs}
        self.points[self.clock] = 7
        self.points[moved] = 7
        if prior not in ("cycle", "state"):
            raise BenchError(f"no prior-state mode {prior!r}")
        self.prior = prior
        if prior == "state":
            self.initial = [f"x{self.cell}.{node}".lower() for node in internal_nodes(self.netlist, self.cell)]
            self.initial.append(self.output.lower())
        self.snapshots = {}

    def plan(self, pin, timing_type, which, state):
        if pin != self.moved:
            raise BenchError(f"this bench moves {self.moved}, not {pin}")
        return states.plan(self.storage, pin, timing_type, which, state, self.inputs)

    def layout(self, test, data_slew, clock_slew, setup_reach, hold_reach, window, mode=None, far=None):
        """Edge times shared by the runs of one entry.

        In state mode time 0 stands for the moment `ready` of the cycle mode,
        so every edge after it keeps its distance from the prior cycle.

        A latch's setup is measured from the D edge, whose delay drifts by about
        0.15 ps for each ns that the gate has been open. So the D edge stays at
        `anchor` and the closing edge moves with the setup instead. A slow gate
        closes well after its 50% point, so the setup may be negative, and the
        anchor leaves the closing edge room to come 1 ns before it.
        """
        th = self.corner.thresholds
        mode = mode or self.prior
        rc = th.ramp(clock_slew, True)
        rd = th.ramp(data_slew, True)
        # a latch stays open as long as a flip-flop's clock stays high, so Q settles first
        prior_done = 0.1 * NS + rc + max(1 * NS, 2 * rc)
        if not self.storage.latch:
            prior_done += rc
        ready = prior_done + 0.1 * NS + rd + 0.1 * NS if test.preamble else prior_done
        if not self.storage.latch:
            ready += SETTLE_AFTER_PRIOR
        ready = round(ready / PS) * PS
        if mode == "state":
            prior_done -= ready
            ready = 0.0
        anchor = ready + 0.1 * NS + rd
        if test.reference == "data":
            anchor += rc + 1 * NS
        t_c = anchor + max(setup_reach, 0.0)
        stop = t_c + max(hold_reach, 0.0) + rd + window
        return Layout(round(t_c / PS) * PS, round(stop / PS) * PS, prior_done,
                      round(anchor / PS) * PS if test.reference == "data" else None,
                      prior_done + rc / 2, mode, ready, window, far, rd)

    def edge_time(self, layout, setup):
        """The measured edge; for a latch, never before the gate has opened and settled."""
        if layout.anchor is None:
            return layout.t_c
        t_c = layout.anchor + setup
        if t_c < layout.earliest:
            raise BenchError(f"setup {setup / PS:.1f} ps would close the gate before it opened")
        return t_c

    def stimulus(self, test, data_slew, clock_slew, setup, hold, cload, layout):
        if layout.mode == "state":
            params = self.state_stimulus(test, data_slew, clock_slew, setup, hold, cload, layout)
            params.update(self.snapshot(test, data_slew, clock_slew))
            return params
        th = self.corner.thresholds
        t_c, prior_done = self.edge_time(layout, setup), layout.prior_done
        params = {"cload": cload}

        # clock: prior-state edge (a latch opens), then the measured edge at t_c
        rc = th.ramp(clock_slew, True)
        first = 0.1 * NS + rc * th.input_rise
        idle = 0.0 if self.storage.clock_high else 1.0
        clock = [(0.0, idle)] + self.clock_edge(first, clock_slew, True)
        if not self.storage.latch:
            clock += self.clock_edge(first + rc + max(1 * NS, 2 * rc), clock_slew, False)
            clock += self.clock_edge(t_c, clock_slew, True)
        else:
            clock += self.clock_edge(t_c, clock_slew, False)
        self._put(params, self.clock, clock)

        # every other pin: prior-state level, then its test level
        for pin in self.inputs:
            if pin == self.clock:
                continue
            start = self.start_level(test, pin)
            before = test.loader.get(pin, start)
            if before != start:
                crossing = prior_done + 0.1 * NS + th.ramp(data_slew, True) * th.input_rise
                points = [(0.0, float(before))] + waveform.edge(th, crossing, data_slew, start > before)
            else:
                points = [(0.0, float(start)), (prior_done, float(start)),
                          (prior_done + 0.05 * NS, float(start))]
            if pin == test.pin:
                points += waveform.pulse(th, t_c - setup, t_c + hold, data_slew, data_slew,
                                         high=bool(test.pulse))
            self._put(params, pin, points)
        return params

    @staticmethod
    def start_level(test, pin):
        return test.start if pin == test.pin else test.levels.get(pin, 0)

    def state_stimulus(self, test, data_slew, clock_slew, setup, hold, cload, layout):
        """Every pin at its start level from time 0, then the measured edge and the pulse."""
        th = self.corner.thresholds
        t_c = self.edge_time(layout, setup)
        params = {"cload": cload}
        idle = 0.0 if self.storage.clock_high else 1.0
        level = 1.0 - idle if self.storage.latch else idle
        self._put(params, self.clock, [(0.0, level)] + self.clock_edge(t_c, clock_slew, not self.storage.latch))
        for pin in self.inputs:
            if pin == self.clock:
                continue
            start = float(self.start_level(test, pin))
            points = [(0.0, start), (0.05 * NS, start)]
            if pin == test.pin:
                points = [(0.0, start)] + waveform.pulse(th, t_c - setup, t_c + hold, data_slew, data_slew,
                                                         high=bool(test.pulse))
            self._put(params, pin, points)
        return params

    def snapshot(self, test, data_slew, clock_slew):
        """The cycle mode's node voltages at `ready`, as .ic parameters for state-mode runs.

        The cycle run starts from the DC solution, as it did before the nodes
        had .ic values, and stops at `ready`. Floating nodes in the stacks keep
        the charge that the prior cycle left for nanoseconds, and a DC solution
        alone moved clock-to-Q by 0.4 ps, so their voltages are carried over.
        """
        # up to `ready` only a preamble moves a pin at the data slew, so most entries share one run
        if not test.preamble:
            data_slew = 10 * PS
        key = (repr(test), data_slew, clock_slew)
        if key not in self.snapshots:
            layout = self.layout(test, data_slew, clock_slew, 2 * NS, 1 * NS, 1 * NS, mode="cycle")
            params = self.stimulus(test, data_slew, clock_slew, 1 * NS, 1 * NS, 1e-15, layout)
            params.update({f"ic{k}": 0.5 for k in range(len(self.initial))})
            start = self.simulate(params, None, self.initial, self.levels)
            if not start.get("converged"):
                raise BenchError("operating point failed: " + "; ".join(start.get("messages", [])))
            params.update({f"ic{k}": level for k, level in enumerate(start["levels"])})
            with self.charged("prior state"):
                record = self.simulate(params, layout.ready, self.initial, self.levels)
            if not record.get("converged"):
                raise BenchError("prior-state run did not converge: " + "; ".join(record.get("messages", [])))
            # an open latch follows the pin's start level, a flip-flop holds the prior Q
            expected = (self.storage.next_value({**test.levels, test.pin: test.start})
                        if self.storage.latch else test.prior)
            q = record["levels"][-1]
            if abs(q - expected) > SETTLED:
                raise BenchError(f"prior-state run left Q at {q:.2f} of the supply, not {expected}")
            self.snapshots[key] = {f"ic{k}": level for k, level in enumerate(record["levels"])}
        return self.snapshots[key]

    def levels(self, vectors):
        """Each initial node at the end of the run (or at the operating point), in supply fractions."""
        found = [vectors[name] for name in self.initial]
        return {"converged": True,
                "levels": [float(value if np.isscalar(value) else value[-1]) / self.corner.vdd for value in found]}

    def run(self, test, data_slew, clock_slew, setup, hold, cload, layout):
        t_c = self.edge_time(layout, setup)
        params = self.stimulus(test, data_slew, clock_slew, setup, hold, cload, layout)
        reference = t_c if test.reference == "clock" else t_c - setup
        record = self.simulate(params, layout.stop_after(t_c, hold), [self.output.lower()],
                               lambda vectors: self.measure(vectors, t_c, reference, test))
        if not record.get("converged"):
            return Outcome(math.nan, None, math.nan, False, record.get("messages", []))
        return Outcome(record["final"], record["delay"], record["excursion"], True, [],
                       record.get("held"))

    def measure(self, vectors, t_c, reference, test):
        time = vectors["time"]
        q = vectors[self.output.lower()] / self.corner.vdd
        th = self.corner.thresholds
        rising = test.stored > test.prior
        threshold = th.output_rise if rising else th.output_fall
        delay = None
        if test.edge:
            crossings = crossing_times(time, q, threshold, rising)
            crossings = [t for t in crossings if t > reference - 0.5 * NS]
            if crossings:
                delay = crossings[-1] - reference
        window = time >= t_c - 0.5 * NS
        excursion = 0.0 if test.edge else float(np.max(np.abs(q[window] - test.prior)))
        record = {"converged": True, "final": float(q[-1]), "delay": delay, "excursion": excursion}
        if test.edge:
            record["held"] = held_after(time, q, reference, test.stored)
        return record


def held_after(time, q, reference, stored):
    """Largest departure from the stored rail once Q first reached it after the reference event.

    A latch's contour needs it: Q follows D while the gate is open and must then
    keep that value after the gate closes. None where Q never reached the rail.
    """
    later = time >= reference
    near = later & (np.abs(q - stored) <= SETTLED)
    if not near.any():
        return None
    first = int(np.argmax(near))
    return float(np.max(np.abs(q[first:] - stored)))


def crossing_times(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
