"""Clock-to-output delay and slew tables, and pin capacitance."""

import numpy as np

from . import waveform
from .bench import FlipFlopBench, BenchError, NS, PS, crossing_times
from .lookup import Table

FF = 1e-15
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def geometric(low, high, count):
    return [float(value) for value in np.geomspace(low, high, count)]


class DelayBench(FlipFlopBench):
    """Three clock edges: clear Q, then Q rises, then Q falls."""

    deck = "delay.sp"

    def __init__(self, *args, data_pin, data_slew, **kwargs):
        super().__init__(*args, **kwargs)
        self.data_pin = data_pin
        self.data_slew = data_slew
        self.points = {port: 2 for port in self.inputs}
        self.points[self.clock] = 11
        self.points[data_pin] = 5

    def phase(self, clock_slew, cload):
        th = self.corner.thresholds
        return th.ramp(clock_slew, True) + 1.5 * NS + 40 * PS / FF * cload

    def edges(self, clock_slew, cload):
        """Times of the three rising clock edges, and the stop time."""
        th = self.corner.thresholds
        rc = th.ramp(clock_slew, True)
        phase = self.phase(clock_slew, cload)
        first = 0.1 * NS + rc / 2
        times = [first + k * 2 * phase for k in range(3)]
        return times, round((times[-1] + phase) / PS) * PS

    def params(self, clock_slew, cload):
        th = self.corner.thresholds
        phase = self.phase(clock_slew, cload)
        times, stop = self.edges(clock_slew, cload)
        params = {"cload": cload}
        clock = [(0.0, 0.0)]
        for k, time in enumerate(times):
            clock += waveform.edge(th, time, clock_slew, True)
            if k < 2:
                clock += waveform.edge(th, time + phase, clock_slew, False)
        self._put(params, self.clock, clock)
        data = [(0.0, 0.0)] + waveform.pulse(th, times[0] + 1.5 * phase, times[1] + 1.5 * phase,
                                             self.data_slew, self.data_slew, True)
        self._put(params, self.data_pin, data)
        for other in self.inputs:
            if other not in (self.clock, self.data_pin):
                level = float(self.side_levels.get(other, 0))
                self._put(params, other, [(0.0, level), (1 * NS, level)])
        return params, times, stop

    def point(self, clock_slew, cload):
        params, times, stop = self.params(clock_slew, cload)
        record = self.simulate(params, stop, [self.output.lower()],
                               lambda vectors: self.measure_delays(vectors, times))
        if not record.get("converged"):
            raise BenchError("delay run did not converge: " + "; ".join(record["messages"]))
        if "error" in record:
            raise BenchError(record["error"])
        return record

    def measure_delays(self, vectors, times):
        th = self.corner.thresholds
        time = vectors["time"]
        q = vectors[self.output.lower()] / self.corner.vdd
        derate = th.derate
        record = {}
        for rising, start, end, delay_name, slew_name in (
                (True, times[1], times[2], "cell_rise", "rise_transition"),
                (False, times[2], time[-1], "cell_fall", "fall_transition")):
            span = (time > start - 0.2 * NS) & (time <= end)
            t, v = time[span], q[span]
            level = th.output_rise if rising else 1 - th.output_fall
            lower = th.slew_lower_rise if rising else th.slew_lower_fall
            upper = th.slew_upper_rise if rising else th.slew_upper_fall
            middle = crossing_times(t, v, level, rising)
            low = crossing_times(t, v, lower if rising else 1 - lower, rising)
            high = crossing_times(t, v, upper if rising else 1 - upper, rising)
            settled = abs(v[-1] - (1.0 if rising else 0.0)) < 0.01
            if len(middle) != 1 or len(low) != 1 or len(high) != 1 or not settled:
                return {"error": f"{delay_name}: output did not make one clean edge"}
            record[delay_name] = middle[0] - start
            slew = (high[0] - low[0]) if rising else (low[0] - high[0])
            record[slew_name] = abs(slew) / derate
        return record

    def tables(self, clock_slews, loads):
        grid = {table: [] for table in TABLES}
        for clock_slew in clock_slews:
            rows = {table: [] for table in TABLES}
            for cload in loads:
                record = self.point(clock_slew, cload)
                for table in TABLES:
                    rows[table].append(record[table])
            for table in TABLES:
                grid[table].append(rows[table])
        return {table: Table(clock_slews, loads, grid[table]) for table in TABLES}


def split_grid(bench, clock_slews, loads, limit_pct, limit_ps, rounds=2):
    """Adds grid points where a cell centre is off linear interpolation.

    Returns the tables, the worst centre error found in the last round, and
    the count of centres checked.
    """
    clock_slews, loads = list(clock_slews), list(loads)
    for round_number in range(rounds + 1):
        tables = bench.tables(clock_slews, loads)
        bad_x, bad_y, worst = set(), set(), (0.0, None)
        for i in range(len(clock_slews) - 1):
            for j in range(len(loads) - 1):
                x = (clock_slews[i] + clock_slews[i + 1]) / 2
                y = (loads[j] + loads[j + 1]) / 2
                record = bench.point(x, y)
                for table in TABLES:
                    error = tables[table].lookup(x, y) - record[table]
                    bound = max(limit_pct / 100 * abs(record[table]), limit_ps * PS)
                    if abs(error) / bound > worst[0]:
                        worst = (abs(error) / bound, (table, x, y, error))
                    if abs(error) > bound:
                        bad_x.add(i)
                        bad_y.add(j)
        if not bad_x or round_number == rounds:
            return tables, worst
        clock_slews = sorted(set(clock_slews) | {(clock_slews[i] + clock_slews[i + 1]) / 2 for i in bad_x})
        loads = sorted(set(loads) | {(loads[j] + loads[j + 1]) / 2 for j in bad_y})


class CapacitanceBench(FlipFlopBench):
    """Charge over swing on each input, with the output held."""

    deck = "capacitance.sp"

    def __init__(self, *args, slew, **kwargs):
        super().__init__(*args, **kwargs)
        self.slew = slew
        self.points = {port: 6 for port in self.inputs}

    def measure_pins(self):
        th = self.corner.thresholds
        ramp = th.ramp(self.slew, True)
        period = ramp + 1 * NS
        params = {"cload": 0.5 * FF}
        windows = {}
        start = 0.2 * NS
        for pin in self.inputs:
            level = float(self.side_levels.get(pin, 0))
            rise_at, fall_at = start + ramp / 2, start + period + ramp / 2
            points = [(0.0, 0.0)] + waveform.pulse(th, rise_at, fall_at, self.slew, self.slew, True)
            points.append((start + 2 * period + ramp, 0.0))
            self._put(params, pin, points)
            windows[pin] = (start, start + period, start + 2 * period)
            start += 2 * period + 0.2 * NS
        stop = round(start / PS) * PS
        names = [f"v{pin.lower()}#branch" for pin in self.inputs]
        record = self.simulate(params, stop, names, lambda vectors: self._charges(vectors, windows))
        if not record.get("converged"):
            raise BenchError("capacitance run did not converge")
        return {pin: {"rise": record[pin][0], "fall": record[pin][1]} for pin in self.inputs}

    def _charges(self, vectors, windows):
        time = vectors["time"]
        result = {}
        for pin, (start, middle, end) in windows.items():
            current = vectors[f"v{pin.lower()}#branch"]
            charges = []
            for low, high in ((start, middle), (middle, end)):
                span = (time >= low) & (time <= high)
                charge = np.trapezoid(current[span], time[span])
                charges.append(abs(charge) / self.corner.vdd)
            result[pin] = charges
        return result
