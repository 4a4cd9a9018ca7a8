"""Replay of written setup and hold values in plain ngspice batch runs."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from . import kit, states
from .config import ROOT, ConfigError, corner_view, kit_inputs, least_load, models, netlist, storage_of
from .slots import SlotError, Slots, run_all

DECK = ROOT / "decks" / "replay.sp"
PS = 1e-12
NS = 1e-9
STEP = 1 * PS
SETTLE = 0.10
PUSHOUT = 0.10
LEAST_WINDOW = 2 * NS
MAX_STEP = 100 * PS
EPSILON = 1e-15
# a deck's model load takes about 6 s, so each deck gets some 300 transients, and the load
# stays under a tenth of its time
RUNS_PER_DECK = 300
DIAGONAL = math.radians(45.0)
THRESHOLDS = {
    "input_threshold_pct_rise": "input_rise", "input_threshold_pct_fall": "input_fall",
    "output_threshold_pct_rise": "output_rise", "output_threshold_pct_fall": "output_fall",
    "slew_lower_threshold_pct_rise": "slew_lower_rise", "slew_upper_threshold_pct_rise": "slew_upper_rise",
    "slew_lower_threshold_pct_fall": "slew_lower_fall", "slew_upper_threshold_pct_fall": "slew_upper_fall",
}
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CONTOUR_KEYS = ("cell", "corner", "method", "pin", "setup", "hold", "states", "labels",
                "index_1", "index_2", "setup_values", "hold_values", "contours")
CONTOUR_ENTRY_KEYS = ("data_slew", "clock_slew", "grid", "corner", "collapsed", "rays", "pair")
# a clean batch run of this deck prints nothing else on stderr
BENIGN = re.compile(r"^\s*$|^Note: ")
TROUBLE = re.compile(r"error|failed|abort|too small|singular|no such", re.I)


class ReplayError(RuntimeError):
    pass


# Liberty read-back

@dataclass
class Table:
    pin: str
    related: str
    timing_type: str
    which: str
    index_1: list
    index_2: list
    values: list

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.which}"

    @property
    def setup(self):
        return self.timing_type.startswith("setup")

    def entries(self):
        return [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]


@dataclass
class Library:
    path: Path
    cells: dict


def _text(value):
    return value if isinstance(value, str) else getattr(value, "value", None)


def time_scale(unit):
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([munpf]?)s\s*", unit or "")
    if not match:
        raise ReplayError(f"time_unit {unit!r} cannot be read")
    prefix = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * prefix


def read_library(path, thresholds):
    """Constraint tables of every cell, in seconds, with the header held to the corner."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"{path}: Liberty file is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReplayError(f"{path}: Liberty syntax error: {error}") from None
    scale = time_scale(_text(library.get("time_unit")))

    # header thresholds must be the corner's, because the indices are read with them
    expected = {attribute: getattr(thresholds, name) * 100 for attribute, name in THRESHOLDS.items()}
    expected["slew_derate_from_library"] = thresholds.derate
    for attribute, value in expected.items():
        written = library.get(attribute)
        if not isinstance(written, (int, float)) or isinstance(written, bool):
            raise ReplayError(f"{path}: {attribute} is missing or not a number")
        if abs(written - value) > 1e-9:
            raise ReplayError(f"{path}: {attribute} is {written}, the corner has {value:g}")

    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = (_text(template.get("variable_1")),
                                              _text(template.get("variable_2")))

    cells = {}
    for cell in library.get_groups("cell"):
        tables = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = _text(timing.get("timing_type"))
                if not timing_type or not timing_type.startswith(("setup", "hold")):
                    continue
                for which in ("rise_constraint", "fall_constraint"):
                    for group in timing.get_groups(which):
                        tables.append(_table(group, _text(pin.args[0]), _text(timing.get("related_pin")),
                                             timing_type, which, templates, scale, path))
        cells[_text(cell.args[0])] = tables
    return Library(path, cells)


def _table(group, pin, related, timing_type, which, templates, scale, path):
    where = f"{path}: {pin} {timing_type} {which}"
    variables = templates.get(_text(group.args[0]) if group.args else None)
    try:
        index_1 = [float(x) * scale for x in group.get_array("index_1").ravel()]
        index_2 = [float(x) * scale for x in group.get_array("index_2").ravel()]
        flat = [float(x) * scale for x in group.get_array("values").ravel()]
    except Exception as error:
        raise ReplayError(f"{where}: table cannot be read: {error}") from None
    if len(flat) != len(index_1) * len(index_2) or not flat:
        raise ReplayError(f"{where}: {len(flat)} values for a {len(index_1)}x{len(index_2)} table")
    values = [flat[i * len(index_2):(i + 1) * len(index_2)] for i in range(len(index_1))]
    if variables == ("related_pin_transition", "constrained_pin_transition"):
        index_1, index_2 = index_2, index_1
        values = [list(column) for column in zip(*values)]
    elif variables != ("constrained_pin_transition", "related_pin_transition"):
        raise ReplayError(f"{where}: template axes {variables} are not pin transitions")
    if any(not math.isfinite(v) for row in values for v in row):
        raise ReplayError(f"{where}: a value is not a number")
    return Table(pin, related, timing_type, which, index_1, index_2, values)


# Cell under test

@dataclass
class Cell:
    name: str
    storage: states.Storage
    kit_inputs: list
    inputs: list
    ports: list
    output: str
    cload: float
    netlist: Path
    inner: list = field(default_factory=list)


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise ReplayError(f"{netlist}: no .subckt {name}")
    return match.group(1).replace("\n+", " ").split()


def inner_nodes(netlist, name):
    """Nodes of the subcircuit that are none of its ports, lower case, in netlist order."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise ReplayError(f"{netlist}: no .subckt {name} ending in .ends")
    ports = {port.lower() for port in match.group(1).split()}
    found = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        # element name, nodes, then the model or value, then name=value pairs
        end = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
        for node in words[1:end]:
            if node.lower() not in ports and node.lower() not in found:
                found.append(node.lower())
    return found


def load_cell(view, name, extracted):
    try:
        source = netlist(name, extracted)
        kit_cell = view.cell(name)
    except (ConfigError, kit.KitError) as error:
        raise ReplayError(str(error)) from None
    storage = storage_of(kit_cell)
    variable = kit_cell.storage.variables[0] if kit_cell.storage.variables else None
    outputs = [pin.name for pin in kit_cell.pins.values()
               if pin.direction == "output" and pin.function == variable]
    if len(outputs) != 1:
        raise ReplayError(f"{name}: {len(outputs)} outputs carry {variable}")
    pins = kit_inputs(kit_cell)
    ports = subckt_ports(source, name)
    inputs = [port for port in ports if port.upper() not in SUPPLIES and port != outputs[0]]
    if sorted(inputs) != sorted(pins) or outputs[0] not in ports:
        raise ReplayError(f"{source}: ports {ports} do not match the kit's pins")
    return Cell(name, storage, pins, inputs, ports, outputs[0],
                least_load(kit_cell, outputs[0]), source, inner_nodes(source, name))


# Edges and stimulus

class Edges:
    """Straight input ramps of one corner, in fractions of the supply."""

    def __init__(self, thresholds, far_margin):
        self.th = thresholds
        self.far_margin = far_margin

    def ramp(self, slew, rising):
        th = self.th
        span = (th.slew_upper_rise - th.slew_lower_rise) if rising else (th.slew_upper_fall - th.slew_lower_fall)
        return slew * th.derate / span

    def far(self, data_slew, clock_slew):
        return self.ramp(data_slew, True) / 2 + self.ramp(clock_slew, True) / 2 + self.far_margin

    def lead(self, rising):
        """Share of the ramp that has passed when it crosses the input threshold."""
        return self.th.input_rise if rising else 1.0 - self.th.input_fall

    def starting(self, start, slew, rising):
        return [(start, float(not rising)), (start + self.ramp(slew, rising), float(rising))]

    def crossing(self, time, slew, rising):
        return self.starting(time - self.lead(rising) * self.ramp(slew, rising), slew, rising)

    def pulse(self, lead, trail, slew, high):
        """Four points of a pulse whose edges cross the threshold at lead and trail.

        Where the two ramps overlap, the pulse follows the one nearer its start
        level, so a pulse shorter than its edges becomes a runt.
        """
        away = self.ramp(slew, high)
        back = self.ramp(slew, not high)
        away_start = lead - self.lead(high) * away
        back_start = trail - self.lead(not high) * back
        away_end, back_end = away_start + away, back_start + back
        if away_end <= back_start:
            shape = [(away_start, 0.0), (away_end, 1.0), (back_start, 1.0), (back_end, 0.0)]
        else:
            meet = (away_start * back + back_end * away) / (away + back)
            top = min(1.0, max(0.0, (meet - away_start) / away))
            if top == 0.0:
                shape = [(away_start, 0.0)] * 4
            else:
                shape = [(away_start, 0.0), (meet, top), (meet, top), (back_end, 0.0)]
        return [(t, level if high else 1.0 - level) for t, level in shape]


def increasing(points, what):
    """Nudges equal times apart, because ngspice refuses a PWL that does not advance."""
    result = []
    for t, level in points:
        if result and t <= result[-1][0]:
            if result[-1][0] - t > 1e-13:
                raise ReplayError(f"{what}: PWL times go back from {result[-1][0]:.6g} to {t:.6g}")
            t = result[-1][0] + EPSILON
        result.append((t, level))
    return result


@dataclass(frozen=True)
class Layout:
    """Fixed times of one entry: the prior-state cycle, the preamble and the room for setup.

    In state mode time 0 stands for `ready` of the cycle, when every pin has
    reached its start level, and the cell's nodes start where the cycle left them.
    """
    prior_done: float
    anchor: float
    reach: float
    earliest: float
    ready: float = 0.0
    mode: str = "cycle"


def layout(edges, cell, test, data_slew, clock_slew, reach, mode="cycle"):
    rc = edges.ramp(clock_slew, True)
    rd = edges.ramp(data_slew, True)
    opened = 0.1 * NS + rc
    prior_done = opened + max(1 * NS, 2 * rc)
    if not cell.storage.latch:
        prior_done += rc
    ready = prior_done + 0.1 * NS + rd + 0.1 * NS if test.preamble else prior_done
    ready = round(ready / PS) * PS
    anchor = ready + 0.1 * NS + rd
    if test.reference == "data":
        # the latch's D edge stays here and the closing edge moves with the setup
        anchor += rc + 1 * NS
    if mode == "state":
        return Layout(prior_done - ready, anchor - ready, reach, prior_done + rc / 2 - ready, 0.0, "state")
    return Layout(prior_done, anchor, reach, prior_done + rc / 2, ready)


def edge_time(times, test, setup):
    return times.anchor + setup if test.reference == "data" else times.anchor + times.reach


def stimulus(edges, cell, test, times, data_slew, clock_slew, setup, hold):
    """PWL points of every input for one run, keyed by input pin."""
    storage = cell.storage
    t_c = edge_time(times, test, setup)
    if t_c < times.earliest:
        raise ReplayError(f"setup {setup / PS:.1f} ps closes the gate before it has opened")
    if times.mode == "state":
        return state_stimulus(edges, cell, test, times, data_slew, clock_slew, setup, hold, t_c)

    rc = edges.ramp(clock_slew, True)
    active = storage.clock_high
    clock = [(0.0, float(not active))] + edges.starting(0.1 * NS, clock_slew, active)
    if storage.latch:
        clock += edges.crossing(t_c, clock_slew, not active)
    else:
        clock += edges.starting(0.1 * NS + rc + max(1 * NS, 2 * rc), clock_slew, not active)
        clock += edges.crossing(t_c, clock_slew, active)
    sources = {storage.clock: clock}

    # other inputs: the loader level, then the test level, then the pulse on the tested pin
    rd = edges.ramp(data_slew, True)
    move = times.prior_done + 0.1 * NS
    for pin in cell.inputs:
        if pin == storage.clock:
            continue
        start = test.start if pin == test.pin else test.levels.get(pin, 0)
        before = test.loader.get(pin, start)
        if before != start:
            points = [(0.0, float(before)), (move, float(before)), (move + rd, float(start))]
        else:
            points = [(0.0, float(start)), (times.prior_done, float(start)),
                      (times.prior_done + 0.05 * NS, float(start))]
        if pin == test.pin:
            points += edges.pulse(t_c - setup, t_c + hold, data_slew, bool(test.pulse))
        sources[pin] = points
    return {pin: increasing(points, f"{cell.name} {pin}") for pin, points in sources.items()}


def state_stimulus(edges, cell, test, times, data_slew, clock_slew, setup, hold, t_c):
    """Every pin at its start level from time 0 (an open latch's gate open), then the
    measured edge and the pulse, each padded to the cycle's point count."""
    storage = cell.storage
    active = storage.clock_high
    # point counts of the cycle's waveforms, which the deck's sources hold
    counts = {pin: 3 + (4 if pin == test.pin else 0) for pin in cell.inputs}
    counts[storage.clock] = 5 if storage.latch else 7
    if storage.latch:
        clock = [(0.0, float(active))] + edges.crossing(t_c, clock_slew, not active)
    else:
        clock = [(0.0, float(not active))] + edges.crossing(t_c, clock_slew, active)
    sources = {storage.clock: clock}
    for pin in cell.inputs:
        if pin == storage.clock:
            continue
        start = float(test.start if pin == test.pin else test.levels.get(pin, 0))
        points = [(0.0, start)]
        if pin == test.pin:
            points += edges.pulse(t_c - setup, t_c + hold, data_slew, bool(test.pulse))
        sources[pin] = points
    return {pin: increasing(flat_start(points, counts[pin]), f"{cell.name} {pin}")
            for pin, points in sources.items()}


def flat_start(points, count):
    """Points filled up to count inside the first interval, which must be flat."""
    if len(points) > count:
        raise ReplayError(f"{len(points)} points where the deck holds {count}")
    if len(points) == 1:
        points = points + [(1 * NS, points[0][1])]
    (t0, level), (t1, next_level) = points[0], points[1]
    if level != next_level or t1 <= t0:
        raise ReplayError("a padded waveform must start flat")
    missing = count - len(points)
    extra = [(t0 + (t1 - t0) * k / (missing + 1), level) for k in range(1, missing + 1)]
    return [points[0]] + extra + points[1:]


# Runs, decks and points

@dataclass
class Run:
    name: str
    role: str
    entry: int
    setup: float
    hold: float
    t_c: float
    origin: float
    base: float
    params: dict
    window_name: str
    stop: float | None = None
    mode: str = "cycle"
    ready: float = 0.0


@dataclass
class Point:
    """One value under replay, with its run names in every state."""
    table: str
    kind: str
    entry: tuple
    value: dict
    beyond: tuple
    short: tuple
    note: str = ""
    runs: dict = field(default_factory=dict)


@dataclass
class Deck:
    """One table (or contour) in one side state, run by one ngspice process."""
    cell: Cell
    title: str
    state: dict
    label: str
    test: states.Test
    latch_pair: bool
    folder: Path
    runs: list = field(default_factory=list)


def net(pin):
    return pin.lower()


def fmt(value):
    return f"{value:.12g}"


def parameters(sources):
    params = {}
    for pin, points in sources.items():
        for i, (t, level) in enumerate(points):
            params[f"t_{net(pin)}_{i}"] = fmt(t)
            params[f"v_{net(pin)}_{i}"] = fmt(level)
    return params


def generous_window(edges, data_slew, clock_slew):
    guess = 1 * NS + edges.ramp(clock_slew, True) + edges.ramp(data_slew, True)
    return max(LEAST_WINDOW, 4 * guess)


def read_after(edges, t_c, hold, far, data_slew):
    """Start of the window after which Q is read: the clock edge, or the end of the data's
    last edge where that edge comes nearer than the far value.

    A data edge at the far value or beyond can't move Q, so it doesn't push the reading out.
    Near method a's limit at ss_n40C_1v60 with 5 ns slews, Q was still resolving 2 to 9 ns
    after the clock, so the reading must come exactly where the method reads it.
    """
    if hold >= far:
        return t_c
    return t_c + max(hold, 0.0) + edges.ramp(data_slew, True)


def build_deck(deck, edges, entries):
    """Runs of a deck: per entry the far reference, then each point beyond and short.

    entries is a list of (data_slew, clock_slew, [(point, beyond, short), ...]).
    """
    cell, test = deck.cell, deck.test
    for number, (data_slew, clock_slew, points) in enumerate(entries):
        far = edges.far(data_slew, clock_slew)
        setups = [far] + [pair[0] for _, beyond, short in points for pair in (beyond, short)]
        reach = max(2 * far, max(setups) if test.reference == "clock" else 0.0)
        cycle = layout(edges, cell, test, data_slew, clock_slew, reach)
        state = layout(edges, cell, test, data_slew, clock_slew, reach, "state")
        window = f"window_{number}"

        def run(name, role, setup, hold, times):
            t_c = edge_time(times, test, setup)
            origin = t_c - setup if test.reference == "data" else t_c
            sources = stimulus(edges, cell, test, times, data_slew, clock_slew, setup, hold)
            item = Run(name, role, number, setup, hold, t_c, origin, read_after(edges, t_c, hold, far, data_slew),
                       parameters(sources), window, mode=times.mode, ready=times.ready)
            deck.runs.append(item)
            return item

        # the reference plays the prior cycle and leaves its node voltages at `ready` for the
        # points, which start there; without inner nodes every run plays the cycle
        reference = run(f"e{number:03d}_reference", "reference", far, far, cycle)
        reference.stop = reference.base + generous_window(edges, data_slew, clock_slew)
        for point, beyond, short in points:
            for side, (setup, hold) in (("beyond", beyond), ("short", short)):
                name = f"e{number:03d}_p{len(deck.runs):04d}_{side}"
                run(name, side, setup, hold, state if cell.inner else cycle)
                point.runs[(deck.label, side)] = (deck, name)
    return deck


def render(deck, edges, corner, corner_name, model_path):
    template = jinja2.Template(DECK.read_text(), undefined=jinja2.StrictUndefined)
    cell, test = deck.cell, deck.test
    rising = test.stored > test.prior
    th = edges.th
    level = (th.output_rise if rising else th.output_fall) * corner.vdd
    sources = [{"net": net(pin), "points": sum(1 for name in deck.runs[0].params
                                               if re.fullmatch(rf"t_{net(pin)}_\d+", name))}
               for pin in cell.inputs]
    runs = []
    for run in deck.runs:
        item = {"name": run.name, "role": run.role, "params": run.params,
                "setup_text": f"{run.setup / PS:.3f} ps", "hold_text": f"{run.hold / PS:.3f} ps",
                "entry_window": run.window_name, "base": fmt(run.base), "stop": None, "measure": None,
                "mode": run.mode, "ready": fmt(run.ready)}
        if run.role == "reference":
            item["stop"] = fmt(run.stop)
            if test.edge:
                item["measure"] = {"level": fmt(level), "direction": "rise" if rising else "fall",
                                   "origin": fmt(run.origin)}
        runs.append(item)
    ports = [SUPPLIES.get(port.upper(), net(port)) for port in cell.ports]
    return template.render(
        cell=cell.name, corner=corner_name, title=deck.title, models=model_path,
        section=corner.section, netlist=cell.netlist.resolve(), temperature=corner.temperature,
        vdd=corner.vdd, cload=fmt(cell.cload), first=deck.runs[0].params, sources=sources,
        initial=[f"x{cell.name}.{node}".lower() for node in cell.inner],
        ports=ports, output=net(cell.output), runs=runs, max_step=fmt(MAX_STEP),
        least_window=fmt(LEAST_WINDOW))


# ngspice output

@dataclass
class Wave:
    time: list
    q: list


def read_wave(path, vdd):
    """Q over time from one wrdata file, as fractions of the supply."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"{path}: output is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if len(header) != 2 or header[0] != "time" or not header[1].startswith("v("):
        raise ReplayError(f"{path}: no header line of time and v(...)")
    times, values = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            t, v = float(fields[0]), float(fields[1])
        except ValueError:
            raise ReplayError(f"{path}:{number}: line cannot be read: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ReplayError(f"{path}:{number}: value is not a number")
        if times and t < times[-1]:
            raise ReplayError(f"{path}:{number}: time goes back")
        times.append(t)
        values.append(v / vdd)
    if len(times) < 2 or times[0] != 0.0:
        raise ReplayError(f"{path}: fewer than two points, or not from time 0")
    return Wave(times, values)


def check_log(stdout, stderr, names):
    """Every run reported in order and the deck ran to its end, with no error printed."""
    trouble = [line for line in stderr.splitlines() if not BENIGN.match(line)]
    trouble += [line for line in stdout.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise ReplayError("ngspice reported: " + " | ".join(trouble[:5]))
    reported = [line.split()[1] for line in stdout.splitlines()
                if line.startswith("replay-run ") and len(line.split()) >= 2]
    if reported != list(names):
        missing = [name for name in names if name not in reported]
        raise ReplayError(f"ngspice reported {len(reported)} of {len(names)} runs"
                          + (f", first missing {missing[0]}" if missing else ", out of order"))
    if not any(line.strip() == "replay-done" for line in stdout.splitlines()):
        raise ReplayError("ngspice stopped before the end of the deck")


# Measurement and judgement

@dataclass
class Measured:
    final: float
    delay: float | None
    excursion: float
    after_settle: float
    stop: float


def crossings(wave, level, rising):
    found = []
    t, q = wave.time, wave.q
    for k in range(len(t) - 1):
        if rising and q[k] < level <= q[k + 1] or not rising and q[k] >= level > q[k + 1]:
            found.append(t[k] + (level - q[k]) * (t[k + 1] - t[k]) / (q[k + 1] - q[k]))
    return found


def measure(wave, test, thresholds, t_c, origin):
    rising = test.stored > test.prior
    delay = None
    if test.edge:
        level = thresholds.output_rise if rising else thresholds.output_fall
        late = [t for t in crossings(wave, level, rising) if t > origin - 0.5 * NS]
        if late:
            delay = late[-1] - origin
    window = [q for t, q in zip(wave.time, wave.q) if t >= t_c - 0.5 * NS]
    excursion = max(abs(q - test.prior) for q in window) if window else math.inf

    # largest move away from the stored rail once Q has first reached it
    after = math.inf
    for k, (t, q) in enumerate(zip(wave.time, wave.q)):
        if t >= origin and abs(q - test.stored) <= SETTLE:
            after = max(abs(value - test.stored) for value in wave.q[k:])
            break
    return Measured(wave.q[-1], delay, excursion, after, wave.time[-1])


def judge(method, test, measured, reference, latch_pair=False):
    """Whether one run meets its method's criterion."""
    if method not in ("a", "b", "c"):
        raise ReplayError(f"no method {method!r}")
    if abs(measured.final - test.stored) > SETTLE:
        return False
    if method == "a":
        return True
    if test.edge:
        if measured.delay is None or measured.delay > (1 + PUSHOUT) * reference:
            return False
    elif measured.excursion > SETTLE:
        return False
    return not latch_pair or measured.after_settle <= SETTLE


def holds(beyond, short):
    """A value holds when it passes in every state beyond it and fails in one short of it."""
    beyond, short = list(beyond), list(short)
    if not beyond or len(beyond) != len(short):
        raise ReplayError("a point needs the same states on both sides")
    return all(beyond) and not all(short)


def along(point, angle, distance):
    return point[0] + distance * math.cos(angle), point[1] + distance * math.sin(angle)


def pair_sides(setup, hold):
    return along((setup, hold), DIAGONAL, STEP), along((setup, hold), DIAGONAL, -STEP)


def ray_sides(corner, angle_degrees, root):
    angle = math.radians(angle_degrees)
    return along(corner, angle, root + STEP), along(corner, angle, root - STEP)


def collect(deck, edges, vdd, method, stdout, stderr):
    """Measured and judged runs of one finished deck, keyed by run name."""
    check_log(stdout, stderr, [run.name for run in deck.runs])
    test, th = deck.test, edges.th
    references, results = {}, {}
    for run in deck.runs:
        wave = read_wave(deck.folder / f"{run.name}.txt", vdd)
        measured = measure(wave, test, th, run.t_c, run.origin)
        if run.role == "reference":
            if abs(measured.final - test.stored) > SETTLE:
                raise ReplayError(f"{run.name}: far run ends at {measured.final:.3f} of the supply, "
                                  f"not at {test.stored}")
            if test.edge and measured.delay is None:
                raise ReplayError(f"{run.name}: far run has no Q edge")
            if not test.edge and measured.excursion > SETTLE:
                raise ReplayError(f"{run.name}: far run moves Q by {measured.excursion:.0%}")
            reference = measured.delay if test.edge else 0.0
            window = max(LEAST_WINDOW, 4 * reference)
            if run.stop - run.base < window * (1 - 1e-9):
                raise ReplayError(f"{run.name}: reference {reference / PS:.1f} ps needs a longer first window")
            references[run.entry] = (reference, window)
            expected = run.stop
        else:
            reference, window = references[run.entry]
            expected = run.base + window
        if abs(measured.stop - expected) > 1 * PS + 2e-5 * expected:
            raise ReplayError(f"{run.name}: ran to {measured.stop:.6g} s, expected {expected:.6g} s")
        passes = None
        if run.role != "reference":
            passes = judge(method, test, measured, reference, deck.latch_pair)
        results[run.name] = {"run": run, "measured": measured, "reference": reference, "passes": passes}
    return results


# Running

def ngspice_version():
    if shutil.which("ngspice") is None:
        raise ReplayError("ngspice is not on PATH")
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReplayError(f"ngspice -v: {error}") from None
    match = re.search(r"ngspice-(\S+)", output)
    if not match:
        raise ReplayError("ngspice -v printed no version")
    return match.group(1)


def run_deck(deck, text, edges, vdd, method, seconds_per_run=10):
    if deck.folder.exists():
        shutil.rmtree(deck.folder)
    deck.folder.mkdir(parents=True)
    (deck.folder / "deck.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # the time-out only guards against a hung process; it is never reached in a sound run
    limit = 120 + seconds_per_run * len(deck.runs)
    command = ["ngspice", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "-D", "num_threads=1",
               "-b", "deck.sp"]
    try:
        process = subprocess.run(command, cwd=deck.folder, env=env, capture_output=True,
                                 text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise ReplayError(f"{deck.folder}: ngspice timed out after {limit} s") from None
    except OSError as error:
        raise ReplayError(f"{deck.folder}: ngspice did not start: {error}") from None
    (deck.folder / "ngspice.out").write_text(process.stdout)
    (deck.folder / "ngspice.err").write_text(process.stderr)
    if process.returncode != 0:
        raise ReplayError(f"{deck.folder}: ngspice exited with {process.returncode}")
    try:
        return collect(deck, edges, vdd, method, process.stdout, process.stderr)
    except ReplayError as error:
        raise ReplayError(f"{deck.folder}: {error}") from None


# Planning per method

def table_key(table):
    return f"{table.pin}.{table.timing_type}.{table.which}"


def plan_table(cell, table, edges, work):
    """Decks of one table of method a or b, one per side state."""
    storage = cell.storage
    if table.related != storage.clock:
        raise ReplayError(f"{cell.name} {table.name}: related_pin {table.related}, the clock is {storage.clock}")
    points, entries = [], []
    for i, j in table.entries():
        value = table.values[i][j]
        far = edges.far(table.index_1[i], table.index_2[j])
        if table.setup:
            beyond, short = (value + STEP, far), (value - STEP, far)
        else:
            beyond, short = (far, value + STEP), (far, value - STEP)
        point = Point(table.name, "grid", (table.index_1[i], table.index_2[j]), {"value": value},
                      beyond, short)
        points.append(point)
        entries.append((table.index_1[i], table.index_2[j], [(point, beyond, short)]))
    decks = []
    for number, state in enumerate(side_states(cell, table.pin)):
        test = plan_test(cell, table.pin, table.timing_type, table.which, state)
        for part, chunk in enumerate(chunks(entries)):
            deck = Deck(cell, table.name, state, states.label(state), test, False,
                        work / cell.name / table_key(table) / f"state{number}" / f"part{part}")
            decks.append(build_deck(deck, edges, chunk))
    return points, decks


def chunks(entries, runs=RUNS_PER_DECK):
    """Entries split into decks of about `runs` transients each, so that decks can run side by side."""
    found, current, count = [], [], 0
    for entry in entries:
        current.append(entry)
        count += 1 + 2 * len(entry[2])
        if count >= runs:
            found.append(current)
            current, count = [], 0
    if current:
        found.append(current)
    return found


def side_states(cell, pin):
    try:
        return states.side_states(cell.storage, pin, cell.kit_inputs)
    except states.StateError as error:
        raise ReplayError(f"{cell.name} {pin}: {error}") from None


def plan_test(cell, pin, timing_type, which, state):
    try:
        return states.plan(cell.storage, pin, timing_type, which, state, cell.inputs)
    except states.StateError as error:
        raise ReplayError(f"{cell.name} {pin} {timing_type} {which}: {error}") from None


def other_edge(which):
    return "fall_constraint" if which == "rise_constraint" else "rise_constraint"


def read_contours(path, cell, corner_name, pin, setup_names, hold_names, expected_states):
    if not path.is_file():
        raise ReplayError(f"{path}: contour file is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReplayError(f"{path}: contour file does not parse: {error}") from None
    try:
        missing = [key for key in CONTOUR_KEYS if key not in data]
        if missing:
            raise ReplayError(f"{path}: lacks {', '.join(missing)}")
        found = (data["cell"], data["corner"], data["method"], data["pin"],
                 (data["setup"]["timing_type"], data["setup"]["edge"]),
                 (data["hold"]["timing_type"], data["hold"]["edge"]))
        wanted = (cell.name, corner_name, "c", pin, setup_names, hold_names)
        if found != wanted:
            raise ReplayError(f"{path}: holds {found}, expected {wanted}")
        if data["states"] != expected_states:
            raise ReplayError(f"{path}: states {data['states']} are not the kit's {expected_states}")
        for contour in data["contours"]:
            lacking = [key for key in CONTOUR_ENTRY_KEYS if key not in contour]
            if lacking:
                raise ReplayError(f"{path}: a contour lacks {', '.join(lacking)}")
            if not contour["collapsed"] and not contour["rays"]:
                raise ReplayError(f"{path}: a contour that has not collapsed has no rays")
            for ray in contour["rays"]:
                if any(key not in ray for key in ("angle", "root", "state")):
                    raise ReplayError(f"{path}: a ray lacks angle, root or state")
                if not 0 <= int(ray["state"]) < len(expected_states):
                    raise ReplayError(f"{path}: a ray names state {ray['state']}")
                float(ray["angle"]), float(ray["root"])
            float(contour["corner"][0]), float(contour["corner"][1])
            float(contour["data_slew"]), float(contour["clock_slew"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ReplayError(f"{path}: garbled: {error!r}") from None
    return data


def near(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b), 1e-15)


def position(index, value):
    for k, x in enumerate(index):
        if near(x, value):
            return k
    return None


def plan_pair(cell, pin, edge, tables, contours_dir, corner_name, edges, work):
    """Decks of one method c contour: the written pairs on the Liberty grid and every ray point."""
    storage = cell.storage
    setup_names = (storage.timing_type("setup"), f"{edge}_constraint")
    hold_names = (storage.timing_type("hold"), other_edge(f"{edge}_constraint"))
    setup_table = tables.get((pin, *setup_names))
    hold_table = tables.get((pin, *hold_names))
    title = f"{pin} {setup_names[0]} {setup_names[1]} + {hold_names[0]} {hold_names[1]}"
    for table in (setup_table, hold_table):
        if table is not None and table.related != storage.clock:
            raise ReplayError(f"{cell.name} {table.name}: related_pin {table.related}, "
                              f"the clock is {storage.clock}")
    state_list = side_states(cell, pin)
    path = contours_dir / f"{pin}.contour.{edge}.json"
    data = read_contours(path, cell, corner_name, pin, setup_names, hold_names, state_list)

    grid = setup_table or hold_table
    if setup_table and hold_table and (
            len(setup_table.index_1) != len(hold_table.index_1)
            or len(setup_table.index_2) != len(hold_table.index_2)
            or not all(near(a, b) for a, b in zip(setup_table.index_1 + setup_table.index_2,
                                                  hold_table.index_1 + hold_table.index_2))):
        raise ReplayError(f"{cell.name} {title}: setup and hold tables have different grids")

    by_entry = {}
    points = []

    def entry_points(x, y):
        for (a, b), found in by_entry.items():
            if near(a, x) and near(b, y):
                return found
        by_entry[(x, y)] = []
        return by_entry[(x, y)]

    # the pairs as written
    for i, j in grid.entries():
        x, y = grid.index_1[i], grid.index_2[j]
        note = ""
        if setup_table and hold_table:
            setup, hold = setup_table.values[i][j], hold_table.values[i][j]
        else:
            k, m = position(data["index_1"], x), position(data["index_2"], y)
            if k is None or m is None:
                raise ReplayError(f"{path}: no value at ({x / NS:g}, {y / NS:g}) ns")
            if setup_table:
                setup, hold = setup_table.values[i][j], float(data["hold_values"][k][m])
                note = "hold from the contour file, its table is not in the library"
            else:
                setup, hold = float(data["setup_values"][k][m]), hold_table.values[i][j]
                note = "setup from the contour file, its table is not in the library"
        beyond, short = pair_sides(setup, hold)
        point = Point(title, "pair", (x, y), {"setup": setup, "hold": hold}, beyond, short, note)
        points.append(point)
        entry_points(x, y).append((point, beyond, short))

    # every solved point of the grid contours, along its own ray
    for contour in data["contours"]:
        if not contour["grid"]:
            continue
        x, y = float(contour["data_slew"]), float(contour["clock_slew"])
        corner = (float(contour["corner"][0]), float(contour["corner"][1]))
        for ray in contour["rays"]:
            # the written pair is the 45 degree point, replayed above from the library's values
            if near(float(ray["angle"]), 45.0):
                continue
            beyond, short = ray_sides(corner, float(ray["angle"]), float(ray["root"]))
            point = Point(title, "contour", (x, y),
                          {"corner": list(corner), "angle": float(ray["angle"]),
                           "root": float(ray["root"]), "state": int(ray["state"])}, beyond, short)
            points.append(point)
            entry_points(x, y).append((point, beyond, short))

    entries = [(x, y, found) for (x, y), found in by_entry.items()]
    decks = []
    for number, state in enumerate(state_list):
        test = plan_test(cell, pin, *setup_names, state)
        for part, chunk in enumerate(chunks(entries)):
            # the hold half of a latch's pair is a stay after the gate closes
            deck = Deck(cell, title, state, states.label(state), test, storage.latch,
                        work / cell.name / f"{pin}.contour.{edge}" / f"state{number}" / f"part{part}")
            decks.append(build_deck(deck, edges, chunk))
    notes = [point.note for point in points if point.note]
    return title, points, decks, sorted(set(notes))


# Verdicts and report

def point_verdicts(points, results):
    """Verdict of every point from its runs in every state; records for the report."""
    records = []
    for point in points:
        runs, sides = [], {"beyond": [], "short": []}
        for (label, side), (deck, name) in point.runs.items():
            result = results[id(deck)][name]
            measured, run = result["measured"], result["run"]
            sides[side].append(result["passes"])
            record = {"state": label, "side": side, "setup": run.setup, "hold": run.hold,
                      "final": measured.final, "delay": measured.delay,
                      "reference": result["reference"], "passes": result["passes"]}
            if not deck.test.edge:
                record["excursion"] = measured.excursion
            if deck.latch_pair:
                record["after_settle"] = measured.after_settle
            runs.append(record)
        verdict = "holds" if holds(sides["beyond"], sides["short"]) else "misses"
        records.append({"table": point.table, "kind": point.kind,
                        "data_slew": point.entry[0], "clock_slew": point.entry[1],
                        **point.value, "verdict": verdict, "note": point.note, "runs": runs})
    return records


def describe_miss(record):
    where = f"({record['data_slew'] / NS:g}, {record['clock_slew'] / NS:g}) ns"
    if record["kind"] == "contour":
        where += f" ray {record['angle']:g} deg root {record['root'] / PS:.2f} ps"
    elif record["kind"] == "pair":
        where += f" pair ({record['setup'] / PS:.2f}, {record['hold'] / PS:.2f}) ps"
    else:
        where += f" value {record['value'] / PS:.2f} ps"
    beyond_failed = [run for run in record["runs"] if run["side"] == "beyond" and not run["passes"]]
    shown = beyond_failed or [run for run in record["runs"] if run["side"] == "short"]
    reason = "fails beyond" if beyond_failed else "passes short in every state"
    details = "; ".join(
        f"state {run['state']}, {run['side']} at (s, h) = ({run['setup'] / PS:.2f}, "
        f"{run['hold'] / PS:.2f}) ps: Q ends at {run['final']:.3f} of the supply"
        + (f", delay {run['delay'] / PS:.2f} ps against {run['reference'] / PS:.2f} ps"
           if run["delay"] is not None else "")
        + (f", excursion {run['excursion']:.3f}" if "excursion" in run else "")
        for run in shown)
    return f"  miss at {where}: {reason}: {details}"


def parse_only(items):
    wanted = []
    for item in items or []:
        parts = item.split(":")
        if len(parts) != 3 or not parts[2]:
            raise ReplayError(f"--only {item!r} is not PIN:TIMING_TYPE:EDGE")
        edge = parts[2] if parts[2].endswith("_constraint") else f"{parts[2]}_constraint"
        if edge not in ("rise_constraint", "fall_constraint"):
            raise ReplayError(f"--only {item!r}: edge must be rise or fall")
        wanted.append((parts[0], parts[1], edge))
    return wanted


@dataclass
class Group:
    """The points of one table (or one method c pair) and the decks that decide them."""
    cell: str
    title: str
    points: list
    decks: list
    notes: list = field(default_factory=list)


def contour_folder(args, cell):
    if not args.contours:
        return ROOT / "build" / "tables" / "c" / args.corner / cell
    folder = Path(args.contours)
    return folder / cell if (folder / cell).is_dir() else folder


def plan_cell(args, cell, tables, edges, only, work):
    """Groups of one cell, and the table keys that they cover."""
    groups, used = [], set()
    if args.method in ("a", "b"):
        for key, table in tables.items():
            if only and key not in only:
                continue
            used.add(key)
            points, decks = plan_table(cell, table, edges, work)
            groups.append(Group(cell.name, table.name, points, decks))
        return groups, used

    storage = cell.storage
    for pin in sorted({key[0] for key in tables}):
        for edge in ("rise", "fall"):
            pair = ((pin, storage.timing_type("setup"), f"{edge}_constraint"),
                    (pin, storage.timing_type("hold"), other_edge(f"{edge}_constraint")))
            present = [key for key in pair if key in tables]
            if not present or (only and not any(key in only for key in pair)):
                continue
            used.update(present)
            title, points, decks, notes = plan_pair(cell, pin, edge, tables,
                                                    contour_folder(args, cell.name),
                                                    args.corner, edges, work)
            groups.append(Group(cell.name, title, points, decks, notes))
    stray = [tables[key].name for key in tables if key not in used and not (only and key not in only)]
    if stray:
        raise ReplayError(f"{cell.name}: {', '.join(stray)} is neither the setup nor the hold "
                          f"table of a pair")
    return groups, used


def run_decks(decks, texts, edges, vdd, method, jobs, slots=None):
    """Every deck in its own ngspice process, at most `jobs` at once, each one beyond the first on a slot."""
    results, errors = {}, {}

    def one(deck):
        try:
            results[id(deck)] = run_deck(deck, texts[id(deck)], edges, vdd, method)
        except ReplayError as error:
            errors[id(deck)] = str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        with slots or Slots.from_environment(jobs) as held:
            run_all(lambda deck: pool.submit(one, deck), decks, held, jobs)
    return results, errors


def summarise(groups, results, errors):
    """Report rows per group, point records and the printed lines."""
    rows, records, lines = [], [], []
    for group in groups:
        failed = [errors[id(deck)] for deck in group.decks if id(deck) in errors]
        row = {"cell": group.cell, "table": group.title,
               "states": list(dict.fromkeys(deck.label for deck in group.decks)), "decks": len(group.decks),
               "points": len(group.points), "runs": sum(len(deck.runs) for deck in group.decks),
               "notes": group.notes}
        rows.append(row)
        if failed:
            row["failed"] = failed
            lines.append(f"{group.cell} {group.title}: failed: {failed[0]}")
            continue
        found = point_verdicts(group.points, results)
        for record in found:
            record["cell"] = group.cell
        records += found
        misses = [record for record in found if record["verdict"] == "misses"]
        row.update(passed=len(found) - len(misses), missed=len(misses))
        lines.append(f"{group.cell} {group.title}: {len(found)} points, "
                     f"{len(found) - len(misses)} passed, {len(misses)} missed")
        lines += [describe_miss(record) for record in misses]
        lines += [f"  note: {note}" for note in group.notes]
    return rows, records, lines


def replay(args):
    started = time.time()
    if args.jobs < 1:
        raise ReplayError("--jobs must be at least 1")
    try:
        view, corner = corner_view(args.corner)
        model_path = models()
    except kit.KitError as error:
        raise ReplayError(str(error)) from None
    edges = Edges(corner.thresholds, corner.far_margin)
    library = read_library(args.lib, corner.thresholds)
    version = ngspice_version()
    cells = args.cell or sorted(library.cells)
    if not cells:
        raise ReplayError(f"{args.lib}: no cells")
    only = parse_only(args.only)
    work = Path(args.work) if args.work else Path(args.out).parent / f"{Path(args.out).stem}.runs"

    # plan every deck before running any, so that a missing input fails first
    groups, used = [], set()
    for name in cells:
        if name not in library.cells:
            raise ReplayError(f"{args.lib}: no cell {name}")
        cell = load_cell(view, name, args.extracted)
        tables = {(t.pin, t.timing_type, t.which): t for t in library.cells[name]}
        found, covered = plan_cell(args, cell, tables, edges, only, work)
        groups += found
        used |= covered
    absent = [":".join(key) for key in only if key not in used]
    if absent:
        raise ReplayError(f"--only names tables that are not in the library: {', '.join(absent)}")
    if not any(group.points for group in groups):
        raise ReplayError("no constraint value to replay")

    decks = [deck for group in groups for deck in group.decks]
    texts = {id(deck): render(deck, edges, corner, args.corner, model_path) for deck in decks}
    results, errors = run_decks(decks, texts, edges, corner.vdd, args.method, args.jobs)
    rows, records, lines = summarise(groups, results, errors)

    passed = sum(1 for record in records if record["verdict"] == "holds")
    report = {"library": str(Path(args.lib).resolve()), "method": args.method, "corner": args.corner,
              "cells": cells, "extracted": str(Path(args.extracted).resolve()), "ngspice": version,
              "decks": len(decks), "runs": sum(len(deck.runs) for deck in decks),
              "jobs": args.jobs, "seconds": round(time.time() - started, 1),
              "tables": rows, "points": records}
    if errors:
        report["failed"] = sorted(set(errors.values()))
    return report, lines, passed, len(records) - passed, bool(errors)


def write_report(path, report):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(report, indent=1) + "\n")
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.replay")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--method", required=True, choices=("a", "b", "c"))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", help="every cell of the library when left out")
    parser.add_argument("--contours", help="folder of method c contour files, or of one such folder "
                        "per cell (default build/tables/c/CORNER/CELL)")
    parser.add_argument("--only", action="append", metavar="PIN:TIMING_TYPE:EDGE")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", help="run folders (default next to the report)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        report, lines, passed, missed, failed = replay(args)
    except (ReplayError, states.StateError, kit.KitError, SlotError) as error:
        write_report(args.out, {"failed": [str(error)]})
        print(f"replay: failed: {error}")
        return 2
    write_report(args.out, report)
    for line in lines:
        print(line)
    if failed:
        print(f"replay: failed: {report['failed'][0]}")
        return 2
    print(f"replay: {passed + missed} points, {passed} passed, {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
