"""Delay and slew tables of the clock, clear and latch arcs, and pin capacitance."""

import numpy as np

from . import states, waveform
from .bench import Bench, BenchError, NS, PS, crossing_times
from .lookup import Table

FF = 1e-15
RISE = ("cell_rise", "rise_transition")
FALL = ("cell_fall", "fall_transition")


def geometric(low, high, count):
    return [float(value) for value in np.geomspace(low, high, count)]


def phase_length(thresholds, slew, cload):
    return thresholds.ramp(slew, True) + 1.5 * NS + 40 * PS / FF * cload


class EdgeBench(Bench):
    """Runs one transient per side state and keeps the slowest state's figures."""

    deck = "delay.sp"

    def transient(self, state, slew, cload):
        raise NotImplementedError

    def point(self, slew, cload):
        """The slowest state's delay and that same state's slew, for each output edge."""
        records = [self.transient(state, slew, cload) for state in self.delay_states]
        result, set_by = {}, {}
        for names in self.groups:
            index, _ = states.worst(record[names[0]] for record in records)
            for name in names:
                result[name] = records[index][name]
                set_by[name] = index
        self.seen[(slew, cload)] = (set_by, records)
        return result

    @property
    def seen(self):
        """(state that set each figure, every state's record) at each point run, for the report."""
        if not hasattr(self, "_seen"):
            self._seen = {}
        return self._seen

    def setters(self, slews, loads):
        """The index of the state that set each entry of each table, on a grid already run."""
        names = [name for group in self.groups for name in group]
        return {name: [[self.seen[(x, y)][0][name] for y in loads] for x in slews] for name in names}

    def per_state(self, slews, loads, labels):
        """Each state's own tables on a grid already run."""
        names = [name for group in self.groups for name in group]
        return {label: {name: [[float(self.seen[(x, y)][1][k][name]) for y in loads] for x in slews]
                        for name in names}
                for k, label in enumerate(labels)}

    def run_measured(self, params, stop, events):
        record = self.simulate(params, stop, [self.output.lower()],
                               lambda vectors: self.measure_edges(vectors, events))
        if not record.get("converged"):
            raise BenchError("delay run did not converge: " + "; ".join(record["messages"]))
        if "error" in record:
            raise BenchError(record["error"])
        return record

    def measure_edges(self, vectors, events):
        """events: (rising, start, end, delay name, slew name) for each output edge, and where an
        event has a sixth entry, the time from which its edge is looked for (else 0.2 ns before start)."""
        th = self.corner.thresholds
        time = vectors["time"]
        q = vectors[self.output.lower()] / self.corner.vdd
        record = {}
        for rising, start, end, delay_name, slew_name, *opening in events:
            span = (time > (opening[0] if opening else start - 0.2 * NS)) & (time <= end)
            t, v = time[span], q[span]
            level = th.output_rise if rising else th.output_fall
            lower = th.slew_lower_rise if rising else th.slew_lower_fall
            upper = th.slew_upper_rise if rising else th.slew_upper_fall
            middle = crossing_times(t, v, level, rising)
            low = crossing_times(t, v, lower, rising)
            high = crossing_times(t, v, upper, rising)
            settled = abs(v[-1] - (1.0 if rising else 0.0)) < 0.01
            if len(middle) != 1 or len(low) != 1 or len(high) != 1 or not settled:
                return {"error": f"{delay_name}: output did not make one clean edge"}
            record[delay_name] = middle[0] - start
            record[slew_name] = abs(high[0] - low[0]) / th.derate
        return record

    def tables(self, slews, loads):
        grid = {}
        for slew in slews:
            rows = {}
            for cload in loads:
                for name, value in self.point(slew, cload).items():
                    rows.setdefault(name, []).append(value)
            for name, row in rows.items():
                grid.setdefault(name, []).append(row)
        return {name: Table(slews, loads, values) for name, values in grid.items()}


class DelayBench(EdgeBench):
    """Three clock edges: clear Q, then Q rises, then Q falls, in each delay state."""

    groups = (RISE, FALL)

    def __init__(self, *args, data_slew, **kwargs):
        super().__init__(*args, **kwargs)
        self.data_slew = data_slew
        self.delay_states = states.delay_states(self.storage, self.inputs)
        self.points = {port: 5 for port in self.inputs}
        self.points[self.clock] = 11

    def edges(self, clock_slew, cload):
        """Times of the three active clock edges, and the stop time."""
        th = self.corner.thresholds
        phase = phase_length(th, clock_slew, cload)
        first = 0.1 * NS + th.ramp(clock_slew, True) / 2
        times = [first + k * 2 * phase for k in range(3)]
        return times, round((times[-1] + phase) / PS) * PS

    def params(self, state, clock_slew, cload):
        pin, levels, inverted = state
        th = self.corner.thresholds
        phase = phase_length(th, clock_slew, cload)
        times, stop = self.edges(clock_slew, cload)
        params = {"cload": cload}
        clock = [(0.0, 0.0 if self.storage.clock_high else 1.0)]
        for k, time in enumerate(times):
            clock += self.clock_edge(time, clock_slew, True)
            if k < 2:
                clock += self.clock_edge(time + phase, clock_slew, False)
        self._put(params, self.clock, clock)
        low = 1.0 if inverted else 0.0
        data = [(0.0, low)] + waveform.pulse(th, times[0] + 1.5 * phase, times[1] + 1.5 * phase,
                                             self.data_slew, self.data_slew, not inverted)
        self._put(params, pin, data)
        for other in self.inputs:
            if other not in (self.clock, pin):
                level = float(levels.get(other, 0))
                self._put(params, other, [(0.0, level), (1 * NS, level)])
        return params, times, stop

    def transient(self, state, clock_slew, cload):
        params, times, stop = self.params(state, clock_slew, cload)
        events = [(True, times[1], times[2], *RISE), (False, times[2], stop, *FALL)]
        return self.run_measured(params, stop, events)


class GateDelayBench(EdgeBench):
    """A combinational gate: the related input ramps up and then down, the others sit at a state's levels.

    One transient gives both output edges. A positive_unate group's output rises
    with the input, a negative_unate group's falls.
    """

    groups = (RISE, FALL)

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # as many points as the capacitance bench's pulse, so that both share one deck and session
        self.points = {port: 6 for port in self.inputs}
        self.group = None
        self.delay_states = []

    def use(self, group):
        """Moves the bench to one timing group; the points run so far are forgotten."""
        if group.pin not in self.inputs:
            raise BenchError(f"{group.pin} is not an input of {self.cell}")
        self.group = group
        self.delay_states = [dict(state) for state in group.states]
        self.seen.clear()

    # A slow gate at an ss corner can take longer than a flip-flop's output stage to settle at its
    # largest loads (nor2_1 rising into 38 fF at ss_n40C_1v60 reached 96% of the rail in the flip-flop's
    # window), so a run whose edge has not settled is run again with each phase twice as long.
    stretches = (1, 2, 4)

    def transient(self, state, slew, cload):
        for stretch in self.stretches:
            try:
                return self.stretched(state, slew, cload, stretch)
            except BenchError as error:
                if "clean edge" not in str(error) or stretch == self.stretches[-1]:
                    raise

    def stretched(self, state, slew, cload, stretch):
        th = self.corner.thresholds
        phase = stretch * phase_length(th, slew, cload)
        up = 0.1 * NS + th.ramp(slew, True)
        down = up + phase
        stop = round((down + phase) / PS) * PS
        params = {"cload": cload}
        pin = self.group.pin
        self._put(params, pin, [(0.0, 0.0)] + waveform.edge(th, up, slew, True)
                  + waveform.edge(th, down, slew, False))
        for other in self.inputs:
            if other == pin:
                continue
            if other not in state:
                raise BenchError(f"state {states.label(state)} gives {other} no level")
            level = float(state[other])
            self._put(params, other, [(0.0, level), (1 * NS, level)])
        positive = self.group.sense == "positive_unate"
        first, second = (RISE, FALL) if positive else (FALL, RISE)
        # Each output edge is looked for from the start of its input ramp to the start of the next. At a
        # slow ramp and a light load the output passes its 80% point before the input reaches 50%.
        rise_start, fall_start = th.start(up, slew, True), th.start(down, slew, False)
        events = [(positive, up, fall_start, *first, rise_start), (not positive, down, stop, *second, fall_start)]
        return self.run_measured(params, stop, events)


class ClearBench(EdgeBench):
    """Q loaded high, then the clear pin asserted, once for each level of the other inputs."""

    groups = (FALL,)

    def __init__(self, *args, clear_pin, fixed_slew, **kwargs):
        super().__init__(*args, **kwargs)
        self.clear_pin = clear_pin
        self.fixed_slew = fixed_slew
        self.active = self.active_level()
        self.delay_states = states.clear_states(self.storage, self.inputs, clear_pin)
        self.when = None
        self.loader = states.prior_vector(self.storage, {}, 1, self.inputs)
        self.points = {port: 3 for port in self.inputs}
        self.points[self.clock] = 5

    def by_clock_level(self):
        """(when, states) for each clock level, high first.

        Q's fall slew under a clear differs by a third between clock levels while
        the delays cross, so each level gets its own arc to keep the slew smooth.
        """
        levels = []
        for level in (1, 0):
            found = [state for state in self.delay_states if state[self.clock] == level]
            if not found:
                raise BenchError(f"no clear state with {self.clock}={level}")
            levels.append((self.clock if level else f"!{self.clock}", found))
        return levels

    def active_level(self):
        for level in (0, 1):
            others = [name for name in self.storage.read_pins(self.inputs) if name != self.clear_pin]
            if all(states.evaluate(self.storage.clear, {**dict(zip(others, values)), self.clear_pin: level})
                   for values in np.ndindex(*([2] * len(others)))):
                return level
        raise BenchError(f"{self.clear_pin} alone does not clear the cell")

    def timing_sense(self):
        return "positive_unate" if self.active == 0 else "negative_unate"

    def transient(self, state, slew, cload):
        th = self.corner.thresholds
        fixed = th.ramp(self.fixed_slew, True)
        load_edge = 0.1 * NS + fixed / 2
        # Q must be settled before the clear: into the largest load at ss_n40C_1v60 it had
        # reached only 0.59 of the rail 1 ns after the loading edge, so the wait grows with
        # the load as a clock-to-Q phase does
        settle = load_edge + phase_length(th, self.fixed_slew, cload)
        ramp_start = settle + fixed + 1 * NS
        clear_at = ramp_start + th.ramp(slew, True) / 2
        stop = round((clear_at + phase_length(th, slew, cload)) / PS) * PS
        params = {"cload": cload}

        clock = [(0.0, 0.0 if self.storage.clock_high else 1.0)]
        clock += self.clock_edge(load_edge, self.fixed_slew, True)
        if not state[self.clock]:
            clock += self.clock_edge(settle, self.fixed_slew, False)
        self._put(params, self.clock, clock)

        idle = float(1 - self.active)
        self._put(params, self.clear_pin,
                  [(0.0, idle)] + waveform.edge(th, clear_at, slew, bool(self.active)))
        for pin in self.inputs:
            if pin in (self.clock, self.clear_pin):
                continue
            before, after = self.loader.get(pin, 0), state.get(pin, 0)
            points = [(0.0, float(before))]
            if before != after:
                points += waveform.edge(th, settle, self.fixed_slew, after > before)
            else:
                points += [(settle, float(before)), (settle + 0.05 * NS, float(before))]
            self._put(params, pin, points)
        # the window opens where the clear's ramp starts: on a 5 ns ramp Q may fall well
        # before the ramp's 50% point
        return self.run_measured(params, stop, [(False, clear_at, stop, *FALL, ramp_start)])


class LatchDelayBench(EdgeBench):
    """Gate to Q (Q rises, then falls, as the gate opens) and D to Q with the gate open."""

    groups = (RISE, FALL, tuple(f"data.{name}" for name in RISE),
              tuple(f"data.{name}" for name in FALL))

    def __init__(self, *args, data_pin, **kwargs):
        super().__init__(*args, **kwargs)
        if not self.storage.latch:
            raise BenchError(f"{self.cell} is not a latch")
        self.data_pin = data_pin
        self.delay_states = [{}]
        self.points = {port: 9 for port in self.inputs}

    def transient(self, state, slew, cload):
        th = self.corner.thresholds
        phase = phase_length(th, slew, cload)
        close = 0.1 * NS + th.ramp(slew, True) / 2
        opens = [close + phase, close + 3 * phase]
        data_edges = [close + 0.5 * phase, close + 2.5 * phase, close + 4 * phase, close + 5 * phase]
        stop = round((close + 6 * phase) / PS) * PS
        params = {"cload": cload}

        gate = [(0.0, 1.0 if self.storage.clock_high else 0.0)]
        gate += self.clock_edge(close, slew, False) + self.clock_edge(opens[0], slew, True)
        gate += self.clock_edge(opens[0] + phase, slew, False) + self.clock_edge(opens[1], slew, True)
        self._put(params, self.clock, gate)
        data = [(0.0, 0.0)]
        for k, time in enumerate(data_edges):
            data += waveform.edge(th, time, slew, k % 2 == 0)
        self._put(params, self.data_pin, data)

        events = [(True, opens[0], opens[0] + phase, *RISE),
                  (False, opens[1], data_edges[2], *FALL),
                  (True, data_edges[2], data_edges[3], *(f"data.{name}" for name in RISE)),
                  (False, data_edges[3], stop, *(f"data.{name}" for name in FALL))]
        return self.run_measured(params, stop, events)


def split_grid(bench, slews, loads, limit_pct, limit_ps, rounds=2):
    """Adds grid points where a cell centre is off linear interpolation.

    Returns the tables and the worst centre error found in the last round.
    """
    slews, loads = list(slews), list(loads)
    for round_number in range(rounds + 1):
        tables = bench.tables(slews, loads)
        bad_x, bad_y, worst = set(), set(), (0.0, None)
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                x = (slews[i] + slews[i + 1]) / 2
                y = (loads[j] + loads[j + 1]) / 2
                record = bench.point(x, y)
                for name, table in tables.items():
                    error = table.lookup(x, y) - record[name]
                    bound = max(limit_pct / 100 * abs(record[name]), limit_ps * PS)
                    if abs(error) / bound > worst[0]:
                        worst = (abs(error) / bound, (name, x, y, error))
                    if abs(error) > bound:
                        bad_x.add(i)
                        bad_y.add(j)
        if not bad_x or round_number == rounds:
            return tables, worst
        slews = sorted(set(slews) | {(slews[i] + slews[i + 1]) / 2 for i in bad_x})
        loads = sorted(set(loads) | {(loads[j] + loads[j + 1]) / 2 for j in bad_y})


class CapacitanceBench(Bench):
    """Charge over swing on each input, with the other inputs at their side levels."""

    deck = "capacitance.sp"

    def __init__(self, *args, slew, side_levels, **kwargs):
        super().__init__(*args, **kwargs)
        self.slew = slew
        self.side_levels = dict(side_levels)
        self.points = {port: 6 for port in self.inputs}

    def measure_pins(self, pins=None):
        """Rise and fall capacitance of each pin named (default: every input), one pin after another."""
        th = self.corner.thresholds
        ramp = th.ramp(self.slew, True)
        period = ramp + 1 * NS
        params = {"cload": 0.5 * FF}
        windows = {}
        start = 0.2 * NS
        pins = list(self.inputs) if pins is None else list(pins)
        for pin in pins:
            if pin not in self.inputs:
                raise BenchError(f"{pin} is not an input of {self.cell}")
        for pin in self.inputs:
            idle = float(self.side_levels.get(pin, 0))
            if pin not in pins:
                self._put(params, pin, [(0.0, idle), (0.1 * NS, idle)])
                continue
            first, second = start + ramp / 2, start + period + ramp / 2
            points = [(0.0, idle)] + waveform.pulse(th, first, second, self.slew, self.slew, not idle)
            points.append((start + 2 * period + ramp, idle))
            windows[pin] = (start, start + period, start + 2 * period, bool(idle))
            start += 2 * period + 0.2 * NS
            self._put(params, pin, points)
        stop = round(start / PS) * PS
        names = [f"v{pin.lower()}#branch" for pin in pins]
        record = self.simulate(params, stop, names, lambda vectors: self._charges(vectors, windows))
        if not record.get("converged"):
            raise BenchError("capacitance run did not converge")
        return {pin: {"rise": record[pin][0], "fall": record[pin][1]} for pin in pins}

    def _charges(self, vectors, windows):
        time = vectors["time"]
        result = {}
        for pin, (start, middle, end, idles_high) in windows.items():
            current = vectors[f"v{pin.lower()}#branch"]
            charges = []
            for low, high in ((start, middle), (middle, end)):
                span = (time >= low) & (time <= high)
                charge = np.trapezoid(current[span], time[span])
                charges.append(abs(charge) / self.corner.vdd)
            # a pin idling high falls first
            result[pin] = charges[::-1] if idles_high else charges
        return result


class GateCapacitanceBench(CapacitanceBench):
    """Charge over swing of a gate's input on the gate's delay deck, so that it shares the delay bench's session."""

    deck = "delay.sp"
