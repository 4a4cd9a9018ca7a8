"""The small design's combinational gates: timing groups from the function, delay, slew and capacitance."""

import itertools
import math
import time
from dataclasses import dataclass

from . import states
from .config import BUILD, ROOT, ConfigError, config, corner_view, models, netlist

SENSES = ("positive_unate", "negative_unate")
DELAY_TABLES = ("cell_rise", "cell_fall")


class GateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Group:
    """One timing group: the related input, its sense and the other inputs' levels in each state."""
    pin: str
    sense: str
    states: tuple

    @property
    def labels(self):
        return [states.label(state) for state in self.states]


def timing_groups(function, inputs):
    """For each input, the other inputs' levels under which the output follows it, grouped by sense.

    Each group becomes one combinational timing group with no `when`, so its
    delay entries are the slowest state's.
    """
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs) or not inputs:
        raise GateError(f"inputs {inputs} are empty or repeat a name")
    unknown = [name for name in states.names(function) if name not in inputs]
    if unknown:
        raise GateError(f"function {function!r} reads {', '.join(unknown)}, which is not an input")
    groups = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        found = {sense: [] for sense in SENSES}
        for values in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, values))
            low = states.evaluate(function, {**levels, pin: 0})
            high = states.evaluate(function, {**levels, pin: 1})
            if low != high:
                found["positive_unate" if high else "negative_unate"].append(levels)
        if not any(found.values()):
            raise GateError(f"the output of {function!r} never depends on {pin}")
        groups += [Group(pin, sense, tuple(found[sense])) for sense in SENSES if found[sense]]
    return groups


def gate_cells():
    cells = config("gates").get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError("config/gates.toml lists no gates")
    return cells


def gate_pins(kit_cell):
    """(inputs, output, function) of a kit cell with one output and no storage."""
    if kit_cell.storage is not None:
        raise GateError(f"{kit_cell.name} stores a state; it is not a combinational gate")
    inputs = [pin.name for pin in kit_cell.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in kit_cell.pins.values() if pin.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function:
        raise GateError(f"{kit_cell.name} has {len(outputs)} outputs; a gate here has one, with a function")
    return inputs, outputs[0].name, outputs[0].function


def check_kit(view, cells):
    """Reads every gate from the corner's kit Liberty before any run; a missing one fails."""
    from . import kit

    found = {}
    for cell in cells:
        try:
            found[cell] = view.cell(cell)
        except kit.KitError as error:
            raise GateError(f"{view.name}: {error}") from None
    return found


def capacitance_side(groups, pin):
    """The other inputs' levels while a pin's capacitance is measured: the first state of its first group."""
    for group in groups:
        if group.pin == pin:
            return dict(group.states[0])
    raise GateError(f"no timing group has related pin {pin}")


def gate_job(cell, corner_name, out, write):
    """Delay, slew and pin capacitance of one gate at one corner, as a results file for the writer."""
    from .bench import BenchError
    from .cache import Cache
    from .delay import FF, GateCapacitanceBench, GateDelayBench, geometric, split_grid

    started = time.time()
    if cell not in gate_cells():
        raise ConfigError(f"{cell} is not in config/gates.toml")
    view, corner = corner_view(corner_name)
    kit_cell = check_kit(view, gate_cells())[cell]
    inputs, output, function = gate_pins(kit_cell)
    groups = timing_groups(function, inputs)
    grids = config("grids")["delay"]
    span = kit_cell.delay_ranges.get(output)
    if span is None or kit_cell.pins[output].max_capacitance is None:
        raise GateError(f"{cell}: the kit gives no delay range or max_capacitance for {output}")
    slews = geometric(*span.transition, grids["transitions"])
    loads = geometric(grids["least_load_ff"] * FF, kit_cell.pins[output].max_capacitance, grids["loads"])

    source = netlist(cell, ROOT / "netlists")
    cache = Cache(BUILD / "cache" / cell / corner_name, "gate")
    bench = GateDelayBench(cell, corner, source, models(), cache, None, output)
    if sorted(bench.inputs) != sorted(inputs):
        raise GateError(f"{source}: the netlist's inputs {bench.inputs} are not the kit's {inputs}")

    delay, left_out, figures = [], [], []
    for group in groups:
        bench.use(group)
        try:
            tables, worst = split_grid(bench, slews, loads, grids["split_limit_pct"], grids["split_limit_ps"])
        except BenchError as error:
            left_out.append({"item": f"{group.pin} {group.sense}", "reason": f"characterisation failed: {error}"})
            continue
        first = tables["cell_rise"]
        axes = {"index_1": list(map(float, first.index_1)), "index_2": list(map(float, first.index_2))}
        values = {name: [list(map(float, row)) for row in table.values] for name, table in tables.items()}
        delay.append({"pin": output, "related_pin": group.pin, "timing_type": "combinational",
                      "timing_sense": group.sense, **axes, **values})
        setters = bench.setters(axes["index_1"], axes["index_2"])
        figure = {"item": f"{group.pin} {group.sense}", "related_pin": group.pin, "sense": group.sense,
                  "states": group.labels, "grid": [len(axes["index_1"]), len(axes["index_2"])],
                  "split_worst": {"ratio": worst[0], "at": list(worst[1]) if worst[1] else None},
                  "set_by": {name: [[group.labels[index] for index in row] for row in grid]
                             for name, grid in setters.items()}}
        if len(group.states) > 1:
            figure["per_state"] = bench.per_state(axes["index_1"], axes["index_2"], group.labels)
        figures.append(figure)

    cap_slew = geometric(*span.transition, grids["transitions"])[2]
    capacitance, sides = {}, {}
    cap_bench = GateCapacitanceBench(cell, corner, source, models(), cache, None, output,
                                     slew=cap_slew, side_levels={}, session=bench.session)
    for pin in inputs:
        sides[pin] = capacitance_side(groups, pin)
        cap_bench.side_levels = sides[pin]
        capacitance.update(cap_bench.measure_pins([pin]))

    results = {"cell": cell, "corner": corner_name, "method": "gates", "function": function,
               "capacitance": {pin: {edge: float(value) for edge, value in edges.items()}
                               for pin, edges in capacitance.items()},
               "capacitance_slew": cap_slew, "capacitance_sides": sides,
               "delay": delay, "constraints": [], "left_out": left_out, "figures": [],
               "groups": figures, "simulations": bench.simulations + cap_bench.simulations,
               "cache_hits": bench.hits + cap_bench.hits, "seconds": round(time.time() - started, 1)}
    write(out, results)
    return results


def table_shape(table):
    """(rows, columns) of a table given as equal rows of finite numbers, else None."""
    if not isinstance(table, list) or not table or not all(isinstance(row, list) and row for row in table):
        return None
    if len({len(row) for row in table}) != 1:
        return None
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for row in table for value in row):
        return None
    return len(table), len(table[0])


def state_spread(group):
    """Greatest difference between the slowest and the fastest state at one entry, of each delay table (s).

    group is one of the "groups" of a gate results file. None where it has one state.
    """
    labels = group["states"]
    if len(labels) < 2:
        return None
    item = group.get("item", "gate group")
    per_state = group.get("per_state")
    if (not isinstance(per_state, dict) or sorted(per_state) != sorted(labels)
            or not all(isinstance(tables, dict) for tables in per_state.values())):
        raise GateError(f"{item}: per_state does not hold the tables of exactly the states {labels}")
    spread = {}
    for name in DELAY_TABLES:
        tables = [per_state[label].get(name) for label in labels]
        shapes = [table_shape(table) for table in tables]
        if None in shapes or len(set(shapes)) > 1:
            shown = ", ".join(f"{label} {'missing or garbled' if shape is None else '%dx%d' % shape}"
                              for label, shape in zip(labels, shapes))
            raise GateError(f"{item}: the states' {name} tables do not match ({shown})")
        spread[name] = max(max(column) - min(column) for rows in zip(*tables) for column in zip(*rows))
    return spread
