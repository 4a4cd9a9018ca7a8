"""Constraint and clock-to-output testbenches on one libngspice session."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import waveform
from .cache import deck_key
from .session import Session

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
PS = 1e-12
NS = 1e-9

# Setup and hold tests per table, as (timing_type, table) -> (pulse level, edge at hold)
TABLES = {
    ("setup_rising", "rise_constraint"): 1,
    ("setup_rising", "fall_constraint"): 0,
    ("hold_rising", "rise_constraint"): 0,
    ("hold_rising", "fall_constraint"): 1,
}


class BenchError(RuntimeError):
    pass


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def supply_net(port):
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(port.upper())


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    thresholds: waveform.Thresholds


def next_state(expression, levels):
    """Evaluates a Liberty function string for pin levels (0 or 1)."""
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    python = python.replace("^", " != ").replace("*", " and ").replace("+", " or ")
    value = eval(python, {"__builtins__": {}}, {pin: bool(level) for pin, level in levels.items()})
    return int(bool(value))


@dataclass
class Outcome:
    """What Q did in one run, judged against a method's criterion."""
    final: float
    delay: float | None
    excursion: float
    run_ok: bool
    messages: list

    def settled(self, rail, swing, fraction):
        return abs(self.final - rail) <= fraction * swing


class FlipFlopBench:
    """Loads constraint.sp for one cell and corner and runs tests on it.

    The stored rail of every test follows from the ff group's next_state with
    the moved pin at its new level (setup) or old level (hold).
    """

    deck = "constraint.sp"

    # reltol 1e-6: at 1e-4 the clock-to-Q delay jumped by up to 0.8 ps between setup
    # steps of 0.1 ps, more than the push-out search can bracket.

    def __init__(self, cell, corner, netlist, models, cache, clock, output,
                 next_state_function, side_levels, options="reltol=1e-6", max_step=100 * PS):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.models = models
        self.cache = cache
        self.clock = clock
        self.output = output
        self.function = next_state_function
        self.side_levels = dict(side_levels)
        self.max_step = max_step
        self.options = options
        self.ports = subckt_ports(self.netlist, cell)
        self.inputs = [port for port in self.ports
                       if supply_net(port) is None and port != output]
        self.points = {port: (7 if port == clock else 5) for port in self.inputs}
        self.template = jinja2.Template((DECKS / self.deck).read_text(),
                                        undefined=jinja2.StrictUndefined)
        self.netlist_bytes = self.netlist.read_bytes()
        self.session = Session()
        self.simulations = 0
        self.hits = 0

    # deck text
    def render(self, params):
        sources = [{"net": port.lower(), "points": self.points[port]} for port in self.inputs]
        nets = [supply_net(port) or port.lower() for port in self.ports]
        return self.template.render(
            cell=self.cell, corner=self.corner.name, models=self.models,
            section=self.corner.section, netlist=self.netlist, temperature=self.corner.temperature,
            options=self.options, vdd=self.corner.vdd, params=params, sources=sources,
            ports=nets, output=self.output.lower())

    def default_params(self):
        params = {"cload": 1e-15}
        for port in self.inputs:
            for i in range(self.points[port]):
                params[f"{port.lower()}_t{i}"] = f"{i * 1e-9:.4g}"
                params[f"{port.lower()}_v{i}"] = 0
        return params

    def _session(self):
        if not self.session.loaded:
            self.session.load(self.render(self.default_params()))
        return self.session

    # stimulus
    def stimulus(self, pin, table, data_slew, clock_slew, setup, hold, cload, t_c, stop):
        """Parameters for one run: pin pulses around the clock edge at t_c."""
        th = self.corner.thresholds
        level = self.pulse_level(pin, table)
        params = {"cload": cload}

        # clock: prior-state edge, then the measured edge at t_c
        first = 0.1 * NS + th.ramp(clock_slew, True) * th.input_rise
        high = max(1 * NS, 2 * th.ramp(clock_slew, True))
        clock_points = [(0.0, 0.0)] + waveform.edge(th, first, clock_slew, True)
        clock_points += waveform.edge(th, first + th.ramp(clock_slew, True) + high, clock_slew, False)
        clock_points += waveform.edge(th, t_c, clock_slew, True)
        self._put(params, self.clock, clock_points)

        # moved pin: a pulse to level, leading edge at t_c - setup, trailing at t_c + hold
        pulse = waveform.pulse(th, t_c - setup, t_c + hold, data_slew, data_slew, high=bool(level))
        start_level = 1.0 - level
        self._put(params, pin, [(0.0, start_level)] + pulse)

        # side pins held
        for other in self.inputs:
            if other in (pin, self.clock):
                continue
            value = float(self.side_levels.get(other, 0))
            self._put(params, other, [(0.0, value)] * self.points[other])
        return params

    def _put(self, params, pin, points):
        points = waveform.ordered(points)
        if len(points) != self.points[pin]:
            raise BenchError(f"{pin}: {len(points)} points, deck has {self.points[pin]}")
        for i, (time, level) in enumerate(points):
            params[f"{pin.lower()}_t{i}"] = time
            params[f"{pin.lower()}_v{i}"] = level

    def pulse_level(self, pin, table):
        """Level that the moved pin pulses to."""
        timing_type, which = table
        rises = which == "rise_constraint"
        if timing_type.startswith("setup"):
            return 1 if rises else 0
        return 0 if rises else 1

    def stored(self, pin, table):
        """Expected Q after the measured edge, and the prior Q."""
        level = self.pulse_level(pin, table)
        levels = dict(self.side_levels)
        levels[pin] = level
        after = next_state(self.function, levels)
        levels[pin] = 1 - level
        before = next_state(self.function, levels)
        return after, before

    def layout(self, data_slew, clock_slew, setup_reach, hold_reach, window):
        """Edge time t_c and stop time for a test whose edges reach this far."""
        th = self.corner.thresholds
        rc = th.ramp(clock_slew, True)
        rd = th.ramp(data_slew, True)
        first_end = 0.1 * NS + rc
        high = max(1 * NS, 2 * rc)
        prior_done = first_end + high + rc
        t_c = prior_done + 0.1 * NS + rd + max(setup_reach, 0.0)
        stop = t_c + max(hold_reach, 0.0) + rd + window
        return round(t_c / PS) * PS, round(stop / PS) * PS

    # one run
    def run(self, pin, table, data_slew, clock_slew, setup, hold, cload, layout):
        t_c, stop = layout
        params = self.stimulus(pin, table, data_slew, clock_slew, setup, hold, cload, t_c, stop)
        record = self.simulate(params, stop, [self.output.lower()],
                               lambda vectors: self.measure(vectors, t_c, pin, table))
        return self._outcome(record, t_c, pin, table)

    def simulate(self, params, stop, names, measure):
        """Cached run; measure turns the vectors into a small record."""
        deck = self.render({name: (f"{value:.9g}" if isinstance(value, float) else value)
                            for name, value in params.items()})
        options = f"tran 1p {stop:.6g} max {self.max_step:.3g}"
        key = deck_key(deck, self.netlist_bytes, self.models, self.corner.section,
                       self.session.version, options)
        record = self.cache.get(key)
        if record is not None:
            self.hits += 1
            return record

        session = self._session()
        result = session.transient(params, 1 * PS, stop, self.max_step, names)
        self.simulations += 1
        if result.converged:
            record = measure(result.vectors)
            record["converged"] = True
            record["remedy"] = result.remedy
        else:
            record = {"converged": False, "messages": result.messages[-5:]}
        self.cache.put(key, record)
        return record

    def measure(self, vectors, t_c, pin, table):
        time = vectors["time"]
        q = vectors[self.output.lower()] / self.corner.vdd
        after, before = self.stored(pin, table)
        th = self.corner.thresholds
        rising = after > before
        threshold = th.output_rise if rising else 1 - th.output_fall
        delay = None
        if after != before:
            crossings = crossing_times(time, q, threshold, rising)
            crossings = [t for t in crossings if t > t_c - 0.5 * NS]
            if crossings:
                delay = crossings[-1] - t_c
        window = time >= t_c - 0.5 * NS
        excursion = float(np.max(np.abs(q[window] - before))) if after == before else 0.0
        return {"converged": True, "final": float(q[-1]), "delay": delay, "excursion": excursion}

    def _outcome(self, record, t_c, pin, table):
        if not record.get("converged"):
            return Outcome(math.nan, None, math.nan, False, record.get("messages", []))
        return Outcome(record["final"], record["delay"], record["excursion"], True, [])


def crossing_times(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
