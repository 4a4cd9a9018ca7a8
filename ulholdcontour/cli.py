"""Job entry points that the Makefile calls, one cell and corner at a time."""

import argparse
import json
import os
import time
import tomllib
from pathlib import Path

from . import kit, kitcompare, liberty, methods
from .bench import Corner, FlipFlopBench, PS
from .cache import Cache
from .delay import FF, CapacitanceBench, DelayBench, geometric, split_grid
from .lookup import Table
from .waveform import Thresholds

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
BUILD = Path(os.environ.get("ULHC_BUILD", ROOT / "build"))
TABLES = (("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
          ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint"))


def config(name):
    with open(CONFIG / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise kit.KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise kit.KitError(f"{path} is missing")
    return path


def corner_view(name):
    view = kit.load_corner(name)
    header = view.header
    t = header.thresholds
    thresholds = Thresholds(
        t["input_threshold_pct_rise"] / 100, t["input_threshold_pct_fall"] / 100,
        t["output_threshold_pct_rise"] / 100, t["output_threshold_pct_fall"] / 100,
        t["slew_lower_threshold_pct_rise"] / 100, t["slew_upper_threshold_pct_rise"] / 100,
        t["slew_lower_threshold_pct_fall"] / 100, t["slew_upper_threshold_pct_fall"] / 100,
        header.slew_derate_from_library)
    conditions = header.operating_conditions
    return view, Corner(name, view.models, conditions.voltage, conditions.temperature, thresholds)


def netlist(cell):
    path = ROOT / "netlists" / f"{cell}.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (make netlists)")
    return path


def cell_config(cell):
    cells = config("cells")
    if cell not in cells:
        raise KeyError(f"{cell} is not in config/cells.toml")
    return cells[cell]


def _bench(kind, cell, corner_name, job, **extra):
    view, corner = corner_view(corner_name)
    kit_cell = view.cell(cell)
    settings = cell_config(cell)
    cache = Cache(BUILD / "cache" / cell / corner_name, job)
    function = kit_cell.storage.attributes["next_state"]
    bench = kind(cell, corner, netlist(cell), models(), cache, settings["clock"],
                 settings["output"], function, extra.pop("side", {}), **extra)
    return view, kit_cell, bench


def least_load(kit_cell, output):
    return kit_cell.delay_ranges[output].load[0]


def search_settings():
    grid = config("grids")["search"]
    return methods.Settings(resolution=grid["resolution_ps"] * PS,
                            bracket_steps=grid["bracket_steps"],
                            narrow_steps=grid["narrow_steps"], pushout=grid["pushout"],
                            settle_fraction=grid["settle_fraction"])


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def table_job(args):
    """One constraint table by one method."""
    timing_type, edge = args.timing, args.edge
    grids = config("grids")["constraint"]
    settings = cell_config(args.cell)
    states = settings.get("states", {}).get(args.pin, [{}])
    if len(states) != 1:
        raise RuntimeError(f"{args.pin}: the worst over several side states is not built yet")
    state = states[0]
    started = time.time()
    job = f"{args.method}-{args.pin}-{timing_type}-{edge}"
    view, kit_cell, bench = _bench(FlipFlopBench, args.cell, args.corner, job, side=state)
    span = kit_cell.constraint_ranges[args.pin]
    data_slews = geometric(*span.constrained, grids["points"])
    clock_slews = geometric(*span.related, grids["points"])
    table_job_ = methods.TableJob(bench, args.method, args.pin, (timing_type, edge),
                                  least_load(kit_cell, settings["output"]), search_settings())
    try:
        table, records, verdict, entries = methods.characterise(
            table_job_, data_slews, clock_slews, grids["unseen_limit_ps"] * PS,
            grids["refine_rounds"])
        runs = [entry.runs for entry in entries.values()]
        output = {
            "state": state, "index_1": list(table.index_1), "index_2": list(table.index_2),
            "values": [list(map(float, row)) for row in table.values],
            "unseen": {"passed": verdict.passed, "worst_error": verdict.worst.error,
                       "worst_at": [verdict.worst.x, verdict.worst.y],
                       "limit": verdict.limit, "points": len(records)},
            "entries": len(entries), "runs_per_entry": sum(runs) / len(runs),
            "simulations": bench.simulations, "cache_hits": bench.hits}
    except methods.EntryFailed as error:
        output = {"state": state, "failed": str(error)}
    result = {"cell": args.cell, "corner": args.corner, "method": args.method, "pin": args.pin,
              "timing_type": timing_type, "edge": edge, "states": [output],
              "seconds": round(time.time() - started, 1)}
    write_json(args.out, result)
    print(f"{args.out}: {summary(result)}")


def entry_job(args):
    """One table entry, printed as JSON; for spot checks."""
    job = f"{args.method}-{args.pin}-{args.timing}-{args.edge}"
    view, kit_cell, bench = _bench(FlipFlopBench, args.cell, args.corner, job)
    settings = cell_config(args.cell)
    table_job_ = methods.TableJob(bench, args.method, args.pin, (args.timing, args.edge),
                                  least_load(kit_cell, settings["output"]), search_settings())
    entry = table_job_.entry(float(args.data_slew), float(args.clock_slew))
    print(json.dumps({"value": entry.value, "reference": entry.reference, "runs": entry.runs}))


def summary(result):
    parts = []
    for state in result["states"]:
        if "failed" in state:
            parts.append(f"state {state['state']} failed: {state['failed']}")
        else:
            worst = state["unseen"]["worst_error"] / PS
            parts.append(f"{len(state['index_1'])}x{len(state['index_2'])}, unseen worst "
                         f"{worst:+.2f} ps, {state['runs_per_entry']:.1f} runs per entry")
    return "; ".join(parts)


def delay_job(args):
    grids = config("grids")["delay"]
    view, kit_cell, bench = _bench(DelayBench, args.cell, args.corner, "delay",
                                   data_pin=args.data_pin, data_slew=None)
    output = cell_config(args.cell)["output"]
    span = kit_cell.delay_ranges[output]
    bench.data_slew = span.transition[0]
    transitions = geometric(*span.transition, grids["transitions"])
    loads = geometric(grids["least_load_ff"] * FF, kit_cell.pins[output].max_capacitance,
                      grids["loads"])
    tables, worst = split_grid(bench, transitions, loads, grids["split_limit_pct"],
                               grids["split_limit_ps"])
    first = next(iter(tables.values()))
    result = {
        "delay": [{"pin": output, "related_pin": cell_config(args.cell)["clock"],
                   "timing_type": "rising_edge", "timing_sense": "non_unate",
                   "index_1": list(first.index_1), "index_2": list(first.index_2),
                   **{name: [list(map(float, row)) for row in table.values]
                      for name, table in tables.items()}}],
        "split_worst": {"ratio": worst[0], "at": list(worst[1]) if worst[1] else None},
        "simulations": bench.simulations,
    }
    write_json(args.out, result)
    print(f"{args.out}: {len(first.index_1)}x{len(first.index_2)} delay grid, worst centre "
          f"{worst[0]:.2f} of its split bound")


def capacitance_job(args):
    """Pin capacitance at the kit's third input transition."""
    grids = config("grids")["delay"]
    view, kit_cell, bench = _bench(CapacitanceBench, args.cell, args.corner, "capacitance",
                                   slew=0.0)
    span = kit_cell.delay_ranges[cell_config(args.cell)["output"]]
    bench.slew = geometric(*span.transition, grids["transitions"])[2]
    result = {"slew": bench.slew,
              "capacitance": {pin: {edge: float(value) for edge, value in values.items()}
                              for pin, values in bench.measure_pins().items()}}
    write_json(args.out, result)


def kit_median(view, cell, pin, timing_type, edge, table, bound):
    """Our table against the kit's at the kit's own index points."""
    kit_tables = [t for t in view.constraint_tables(cell, pin)
                  if t.timing_type == timing_type and t.edge == edge.split("_")[0]]
    if len(kit_tables) != 1:
        raise RuntimeError(f"kit has {len(kit_tables)} tables for {pin} {timing_type} {edge}")
    kit_table = kit_tables[0]
    index_1, index_2, values = kit_table.index_1, kit_table.index_2, kit_table.values
    if tuple(kit_table.variables) == ("constrained_pin_transition", "related_pin_transition"):
        index_1, index_2 = index_2, index_1
        values = [list(column) for column in zip(*values)]
    elif tuple(kit_table.variables) != ("related_pin_transition", "constrained_pin_transition"):
        raise RuntimeError(f"kit table axes {kit_table.variables}")
    records = kitcompare.compare(table, index_1, index_2, values, bound)
    return kitcompare.median_judge(records, bound)


def assemble(args):
    """Results file for one cell, corner and method, with the misses it found."""
    base = BUILD / "tables"
    delay = json.loads((base / "delay" / args.corner / f"{args.cell}.json").read_text())
    capacitance = json.loads((base / "capacitance" / args.corner / f"{args.cell}.json").read_text())
    view, corner = corner_view(args.corner)
    settings = cell_config(args.cell)
    constraints, left_out, figures = {}, [], []
    kit_bound = config("grids")["constraint"]["kit_median_pct"]
    for pin in settings["constrained"]:
        for timing_type, edge in TABLES:
            path = base / args.method / args.corner / args.cell / f"{pin}.{timing_type}.{edge}.json"
            part = json.loads(path.read_text())
            name = f"{pin} {timing_type} {edge}"
            failed = [state for state in part["states"] if "failed" in state]
            if failed:
                left_out.append({"item": name, "reason": f"characterisation failed: {failed[0]['failed']}"})
                continue
            if len(part["states"]) != 1:
                raise RuntimeError(f"{name}: the worst over several side states is not built yet")
            state = part["states"][0]
            figure = {"item": name, "unseen_worst_ps": state["unseen"]["worst_error"] / PS,
                      "runs_per_entry": state["runs_per_entry"], "grid": [len(state["index_1"]), len(state["index_2"])]}
            figures.append(figure)
            if not state["unseen"]["passed"]:
                left_out.append({"item": name, "reason": f"unseen-point error {figure['unseen_worst_ps']:+.2f} ps "
                                 f"over the {state['unseen']['limit'] / PS:.0f} ps bound"})
                continue
            table = Table(state["index_1"], state["index_2"], state["values"])
            if "kit_lib" in config("corners")[args.corner]:
                verdict = kit_median(view, args.cell, pin, timing_type, edge, table, kit_bound)
                figure["kit_median_pct"] = verdict.median
                # only method b shares the kit's definition, so only it is held to the kit
                if args.method == "b" and not verdict.passed:
                    left_out.append({"item": name, "reason": f"kit median error {verdict.median:.1f}% "
                                     f"over the {kit_bound:.0f}% bound"})
                    continue
            group = constraints.setdefault((pin, timing_type), {
                "pin": pin, "related_pin": settings["clock"], "timing_type": timing_type})
            group[edge] = {"index_1": state["index_1"], "index_2": state["index_2"],
                           "values": state["values"]}
    results = {"cell": args.cell, "corner": args.corner, "method": args.method,
               "capacitance": capacitance["capacitance"], "delay": delay["delay"],
               "constraints": list(constraints.values()), "left_out": left_out,
               "figures": figures}
    write_json(args.out, results)
    for item in left_out:
        print(f"left out: {args.cell} {args.corner} {args.method} {item['item']}: {item['reason']}")


def liberty_job(args):
    view, corner = corner_view(args.corner)
    results = json.loads(Path(args.results).read_text())
    results.pop("figures", None)
    liberty.write_cell(results, view, view.cell(results["cell"]), args.out)


def main(argv=None):
    commands = {
        "table": (table_job, ("cell", "corner", "method", "pin", "timing", "edge", "out")),
        "entry": (entry_job, ("cell", "corner", "method", "pin", "timing", "edge",
                              "data-slew", "clock-slew")),
        "delay": (delay_job, ("cell", "corner", "data-pin", "out")),
        "capacitance": (capacitance_job, ("cell", "corner", "out")),
        "assemble": (assemble, ("cell", "corner", "method", "out")),
        "liberty": (liberty_job, ("corner", "results", "out")),
    }
    parser = argparse.ArgumentParser(prog="ulhc")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for command, (_, options) in commands.items():
        subparser = subparsers.add_parser(command)
        for option in options:
            subparser.add_argument(f"--{option}", required=True)
    args = parser.parse_args(argv)
    commands[args.command][0](args)

if __name__ == "__main__":
    main()
