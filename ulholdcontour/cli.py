"""Job entry points that the Makefile calls, one cell and corner at a time."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

# The simulator side and the Liberty writer are imported inside the jobs that
# use them, because InSpice brings in matplotlib and the Liberty parser brings
# in sympy. A refused command line would otherwise wait over a second for them.
from . import kit, kitcompare, states
from .gates import GateError, gate_cells
from .config import BUILD, ConfigError, cell_config, config, corner_view, least_load, storage_of
from .lookup import Table
from .slots import SlotError, Slots, job_count

NS = 1e-9
PS = 1e-12
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
METHODS = {"table": ("a", "b"), "entry": ("a", "b"), "probe": ("a", "b", "c"),
           "reenter": ("a", "b"), "assemble": ("a", "b", "c", "reference")}


class JobError(RuntimeError):
    pass


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def table_names(storage, kind, edge):
    if kind not in KINDS or edge not in EDGES:
        raise JobError(f"no table {kind} {edge}")
    return storage.timing_type(kind), f"{edge}_constraint"


def state_jobs(spec, worker=None):
    """Every side state's job of one table on a bench of its own (a worker's, where numbered)."""
    from . import methods
    from .bench import ConstraintBench, bench_for

    job = f"{spec['method']}-{spec['pin']}-{spec['kind']}-{spec['edge']}" + (f"-{worker}" if worker else "")
    view, kit_cell, bench = bench_for(ConstraintBench, spec["cell"], spec["corner"], job, moved=spec["pin"])
    names = table_names(bench.storage, spec["kind"], spec["edge"])
    return kit_cell, bench, methods.table_jobs(bench, kit_cell, spec["method"], spec["pin"], names)


def worker_state_jobs(spec, number):
    return state_jobs(spec, number)[2]


def table_job(args):
    """One constraint table by one method, the worst over the pin's side states.

    Where a pin has several side states, up to ULHC_WORKERS worker processes
    run the states' rounds side by side, every one beyond the first on a slot
    of make's.
    """
    from . import methods
    from .delay import geometric

    workers = job_count(os.environ.get("ULHC_WORKERS", "1"), "ULHC_WORKERS")
    held = Slots.from_environment(workers) if workers > 1 else None
    grids = config("grids")["constraint"]
    started = time.time()
    spec = {"cell": args.cell, "corner": args.corner, "method": args.method, "pin": args.pin,
            "kind": args.kind, "edge": args.edge}
    kit_cell, bench, jobs = state_jobs(spec)
    timing_type, which = jobs[0].table
    span = kit_cell.constraint_ranges[args.pin]
    data_slews = geometric(*span.constrained, grids["points"])
    clock_slews = geometric(*span.related, grids["points"])
    result = {"cell": args.cell, "corner": args.corner, "method": args.method, "pin": args.pin,
              "timing_type": timing_type, "edge": which,
              "states": [job.state for job in jobs],
              "labels": [states.label(job.state) for job in jobs],
              "outcomes": ["edge" if job.edge else "stay" for job in jobs]}
    pooled = workers > 1 and len(jobs) > 1
    if held is not None and not pooled:
        held.close()
    runner = methods.StateRunner(jobs, worker_state_jobs, spec, min(workers, len(jobs)), held) if pooled else None
    # where the states run in a pool, every run is counted there
    counted = runner if pooled else bench
    try:
        table, records, verdict, entries = methods.characterise(
            methods.PooledStates(jobs, runner) if pooled else methods.WorstOverStates(jobs),
            data_slews, clock_slews, grids["unseen_limit_ps"] * PS, grids["refine_rounds"])
        keys = [(x, y) for x in table.index_1 for y in table.index_2]
        grid = [[entries[(x, y)] for y in table.index_2] for x in table.index_1]
        runs = sum(entry.runs for entry in entries.values())
        result.update({
            "index_1": list(map(float, table.index_1)), "index_2": list(map(float, table.index_2)),
            "values": [list(map(float, row)) for row in table.values],
            "set_by": [[entry.state for entry in row] for row in grid],
            "per_state": [[[float(entry.entries[k].value) for entry in row] for row in grid]
                          for k in range(len(jobs))],
            "measured": [[[float(x), float(y), float(entry.entries[k].value)]
                          for (x, y), entry in sorted(entries.items())] for k in range(len(jobs))],
            "greatest_set_by": entries[max(keys, key=lambda key: entries[key].value)].state,
            "unseen": {"passed": verdict.passed, "worst_error": verdict.worst.error,
                       "worst_at": [verdict.worst.x, verdict.worst.y],
                       "limit": verdict.limit, "points": len(records), "rounds": verdict.rounds,
                       "errors": unseen_errors(records)},
            "entries": len(entries),
            "runs_per_entry": runs / (len(entries) * len(jobs)),
            "transients_per_entry": counted.simulations / (len(entries) * len(jobs)),
            "simulations": counted.simulations, "cache_hits": counted.hits,
            "time_points": counted.time_points, "transients_by": dict(counted.ledger),
            "workers": min(workers, len(jobs)) if pooled else 1})
    except methods.EntryFailed as error:
        result["failed"] = str(error)
        result.update(simulations=counted.simulations, cache_hits=counted.hits)
    finally:
        if pooled:
            runner.close()
            held.close()
    result["seconds"] = round(time.time() - started, 1)
    write_json(args.out, result)
    print(f"{args.out}: {summary(result)}")


def unseen_errors(records):
    """Each unseen centre's signed error (lookup less measured), as [data slew, clock slew, error]."""
    return [[record.x, record.y, float(record.error)] for record in records]


def opposite(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def b_tables(cell, corner, pin, edge, count):
    """Method b's own tables per state for the pair, (setup, hold), None where not built,
    and every value that its job measured, grid and unseen centres, as (setup, hold) dicts."""
    found, measured = [], []
    for kind, which in (("setup", edge), ("hold", opposite(edge))):
        path = part_path(BUILD / "tables", "b", corner, cell, pin, kind, which)
        part = json.loads(path.read_text()) if path.exists() else {}
        if "per_state" in part and len(part["per_state"]) != count:
            raise JobError(f"{path} has {len(part['per_state'])} states, the pin has {count}")
        found.append([Table(part["index_1"], part["index_2"], values) for values in part["per_state"]]
                     if "per_state" in part else [None] * count)
        measured.append([{(x, y): value for x, y, value in points} for points in part["measured"]]
                        if "measured" in part else [{}] * count)
    return list(zip(*found)), list(zip(*measured))


def contour_tracer(spec, worker=None):
    """Method c's tracer of one pin and captured value on a bench of its own."""
    from . import contour, methods
    from .bench import ConstraintBench, bench_for

    job = f"c-{spec['pin']}-{spec['edge']}" + (f"-{worker}" if worker else "")
    view, kit_cell, bench = bench_for(ConstraintBench, spec["cell"], spec["corner"], job, moved=spec["pin"])
    setup_names = table_names(bench.storage, "setup", spec["edge"])
    hold_names = table_names(bench.storage, "hold", opposite(spec["edge"]))
    output = cell_config(spec["cell"])["output"]
    jobs = [contour.PairJob(bench, spec["pin"], setup_names, hold_names, state,
                            least_load(kit_cell, output), methods.search_settings())
            for state in methods.pin_states(kit_cell, spec["pin"])]
    tables, measured = b_tables(spec["cell"], spec["corner"], spec["pin"], spec["edge"], len(jobs))
    return contour.ContourTable(jobs, tables, measured)


def start_grid(cell, corner, pin, edge):
    """Method c's start grid: the union of the index points of the two method b tables that its pair joins."""
    from .contour import ContourError

    index_1, index_2 = set(), set()
    for kind, which in (("setup", edge), ("hold", opposite(edge))):
        path = part_path(BUILD / "tables", "b", corner, cell, pin, kind, which)
        part = json.loads(path.read_text()) if path.exists() else {}
        if "failed" in part or "index_1" not in part or "index_2" not in part:
            raise ContourError(f"method b's {kind} {which} table ({path}) has no grid: "
                               f"{part.get('failed', 'missing')}")
        index_1 |= set(map(float, part["index_1"]))
        index_2 |= set(map(float, part["index_2"]))
    return sorted(index_1), sorted(index_2)


def worker_tracer(spec, number):
    return contour_tracer(spec, number)


def contour_job(args):
    """Method c for one captured value of one pin: setup EDGE paired with hold of the other edge.

    Up to ULHC_WORKERS worker processes, one session each, share the rows
    and centres of each round, every one beyond the first on a slot of make's.
    """
    from . import contour, methods

    workers = job_count(os.environ.get("ULHC_WORKERS", "1"), "ULHC_WORKERS")
    held = Slots.from_environment(workers)
    grids = config("grids")["constraint"]
    started = time.time()
    spec = {"cell": args.cell, "corner": args.corner, "pin": args.pin, "edge": args.edge}
    tracer = contour_tracer(spec)
    jobs = tracer.jobs
    setup_names, hold_names = jobs[0].setup_job.table, jobs[0].hold_job.table
    runner = contour.Runner(tracer, worker_tracer, spec, workers, held)
    result = {"cell": args.cell, "corner": args.corner, "method": "c", "pin": args.pin,
              "setup": {"timing_type": setup_names[0], "edge": setup_names[1]},
              "hold": {"timing_type": hold_names[0], "edge": hold_names[1]},
              "states": [job.state for job in jobs],
              "labels": [states.label(job.state) for job in jobs],
              "outcomes": ["edge" if job.setup_job.edge else "stay" for job in jobs]}
    try:
        data_slews, clock_slews = start_grid(args.cell, args.corner, args.pin, args.edge)
        setup, hold, records, verdicts, contours = contour.characterise(
            runner, data_slews, clock_slews, grids["unseen_limit_ps"] * PS, grids["refine_rounds"])
        grid = {(x, y) for x in setup.index_1 for y in setup.index_2}
        ordered = sorted(contours, key=lambda key: (key not in grid, key))
        written = [contours[key] for key in ordered]
        on_grid = [contours[key] for key in ordered if key in grid]
        at, state, optimism = contour.worst_pair(on_grid)
        result.update({
            "index_1": list(map(float, setup.index_1)), "index_2": list(map(float, setup.index_2)),
            "setup_values": [list(map(float, row)) for row in setup.values],
            "hold_values": [list(map(float, row)) for row in hold.values],
            "unseen": {name: {"passed": verdict.passed, "worst_error": verdict.worst.error,
                              "worst_at": [verdict.worst.x, verdict.worst.y],
                              "limit": verdict.limit, "points": len(found), "rounds": verdict.rounds,
                              "errors": unseen_errors(found)}
                       for name, verdict, found in zip(("setup", "hold"), verdicts, records)},
            "contours": [item.as_json(key in grid) for key, item in zip(ordered, written)],
            "worst_pair": {"data_slew": on_grid[at].data_slew, "clock_slew": on_grid[at].clock_slew,
                           "state": state, "label": None if state is None else result["labels"][state],
                           "optimism": optimism, "ray_length": on_grid[at].length},
            "plotted": [[item.data_slew, item.clock_slew] for item in written if item.plotted],
            "collapsed": sum(item.collapsed for item in written),
            # method b's searches at method c's own entries are counted in
            "runs_per_contour": sum(item.runs + item.limit_runs for item in written) / len(written),
            "runs_per_unplotted": (sum(item.runs + item.limit_runs for item in written if not item.plotted)
                                   / max(1, sum(not item.plotted for item in written))),
            "entries": len(written), "workers": workers,
            "simulations": runner.simulations, "cache_hits": runner.hits,
            "time_points": runner.time_points, "transients_by": dict(runner.ledger)})
    except (methods.EntryFailed, contour.ContourError) as error:
        result["failed"] = str(error)
        result.update(simulations=runner.simulations, cache_hits=runner.hits)
    finally:
        runner.close()
        held.close()
    result["seconds"] = round(time.time() - started, 1)
    write_json(args.out, result)
    if "failed" in result:
        print(f"{args.out}: failed: {result['failed']}")
    else:
        worst = result["worst_pair"]
        print(f"{args.out}: {len(result['index_1'])}x{len(result['index_2'])}, unseen worst setup "
              f"{result['unseen']['setup']['worst_error'] / PS:+.2f} ps, hold "
              f"{result['unseen']['hold']['worst_error'] / PS:+.2f} ps, "
              f"{result['runs_per_contour']:.1f} runs per contour, greatest optimism "
              f"{worst['optimism'] / PS:.1f} ps")


def summary(result):
    if "failed" in result:
        return f"failed: {result['failed']}"
    worst = result["unseen"]["worst_error"] / PS
    return (f"{len(result['index_1'])}x{len(result['index_2'])} over {len(result['states'])} "
            f"state(s), unseen worst {worst:+.2f} ps, {result['runs_per_entry']:.1f} runs per entry")


def reenter_job(args):
    """Characterises one grid entry of a written table again and puts it in the results.

    A planted netlist fault needs only the entry that its check reads, so the
    fault build redoes that one and not the whole table.
    """
    path = Path(args.results)
    results = read_results(path)
    view, _ = corner_view(results["corner"])
    kit_cell = view.cell(results["cell"])
    span = kit_cell.constraint_ranges.get(args.pin)
    if span is None:
        raise JobError(f"{results['cell']} has no setup or hold on {args.pin} in the kit")
    data_slew = slew_in_range(args.data_slew, span.constrained, "data")
    clock_slew = slew_in_range(args.clock_slew, span.related, "clock")
    timing_type, which = table_names(storage_of(kit_cell), args.kind, args.edge)
    groups = [group for group in results["constraints"]
              if group["pin"] == args.pin and group["timing_type"] == timing_type and which in group]
    if len(groups) != 1:
        raise JobError(f"{path} has no written {args.pin} {timing_type} {which}")
    table = groups[0][which]
    rows = [i for i, x in enumerate(table["index_1"]) if abs(x - data_slew) <= 1e-9 * data_slew]
    columns = [j for j, y in enumerate(table["index_2"]) if abs(y - clock_slew) <= 1e-9 * clock_slew]
    if len(rows) != 1 or len(columns) != 1:
        raise JobError(f"({args.data_slew}, {args.clock_slew}) ns is not a grid point of {timing_type} {which}")
    i, j = rows[0], columns[0]

    from . import methods
    from .bench import ConstraintBench, bench_for

    job = f"reenter-{args.method}-{args.pin}-{args.kind}-{args.edge}"
    _, kit_cell, bench = bench_for(ConstraintBench, results["cell"], results["corner"], job, moved=args.pin)
    worst = methods.WorstOverStates(methods.table_jobs(bench, kit_cell, args.method, args.pin, (timing_type, which)))
    try:
        found = worst.entry(table["index_1"][i], table["index_2"][j], table["values"][i][j], "plane")
    except methods.EntryFailed as error:
        raise JobError(f"entry failed: {error}") from error
    before = table["values"][i][j]
    table["values"][i][j] = float(found.value)
    write_json(path, results)
    print(f"{path}: {args.pin} {timing_type} {which} at ({args.data_slew}, {args.clock_slew}) ns: "
          f"{before / PS:.2f} ps, now {found.value / PS:.2f} ps")


def slew_in_range(value, span, what):
    """A slew given in ns on the command line, checked against the kit's range before any run."""
    try:
        slew = float(value) * NS
    except ValueError:
        raise JobError(f"{what} slew {value!r} is not a number of ns") from None
    low, high = span
    if not (low * (1 - 1e-9) <= slew <= high * (1 + 1e-9)):
        raise JobError(f"{what} slew {value} ns lies outside the kit's range "
                       f"{low / NS:g} to {high / NS:g} ns (slews are given in ns)")
    return slew


def entry_job(args):
    """One table entry in every side state, printed as JSON lines; for spot checks."""
    view, _ = corner_view(args.corner)
    kit_cell = view.cell(args.cell)
    span = kit_cell.constraint_ranges.get(args.pin)
    if span is None:
        raise JobError(f"{args.cell} has no setup or hold on {args.pin} in the kit")
    data_slew = slew_in_range(args.data_slew, span.constrained, "data")
    clock_slew = slew_in_range(args.clock_slew, span.related, "clock")

    from . import methods
    from .bench import ConstraintBench, bench_for

    job = f"{args.method}-{args.pin}-{args.kind}-{args.edge}"
    _, kit_cell, bench = bench_for(ConstraintBench, args.cell, args.corner, job, moved=args.pin)
    names = table_names(bench.storage, args.kind, args.edge)
    for table in methods.table_jobs(bench, kit_cell, args.method, args.pin, names):
        entry = table.entry(data_slew, clock_slew)
        print(json.dumps({"state": table.state, "outcome": "edge" if table.edge else "stay",
                          "value": entry.value, "reference": entry.reference, "runs": entry.runs}))


def probe_job(args):
    """Every table of one pin in every side state, at the kit's least slews; bench tests."""
    from . import methods
    from .bench import ConstraintBench, bench_for

    job = f"probe-{args.method}-{args.pin}"
    view, kit_cell, bench = bench_for(ConstraintBench, args.cell, args.corner, job, moved=args.pin)
    span = kit_cell.constraint_ranges[args.pin]
    if args.method == "c":
        return probe_contours(bench, kit_cell, args.pin, span)
    for kind in KINDS:
        for edge in EDGES:
            names = table_names(bench.storage, kind, edge)
            for table in methods.table_jobs(bench, kit_cell, args.method, args.pin, names):
                line = {"pin": args.pin, "timing_type": names[0], "edge": names[1],
                        "state": table.state, "outcome": "edge" if table.edge else "stay",
                        "stored": table.test.stored, "prior": table.test.prior,
                        "preamble": table.test.preamble}
                try:
                    entry = table.entry(span.constrained[0], span.related[0])
                    line.update(value=entry.value, reference=entry.reference, runs=entry.runs)
                except methods.EntryFailed as error:
                    line["failed"] = str(error)
                print(json.dumps(line), flush=True)


def probe_contours(bench, kit_cell, pin, span):
    """Each state's own contour of the rising setup's pair at the kit's least slews."""
    from . import contour, methods

    output = cell_config(kit_cell.name)["output"]
    setup_names = table_names(bench.storage, "setup", "rise")
    hold_names = table_names(bench.storage, "hold", "fall")
    for state in methods.pin_states(kit_cell, pin):
        pair = contour.PairJob(bench, pin, setup_names, hold_names, state,
                               least_load(kit_cell, output), methods.search_settings())
        line = {"pin": pin, "setup": setup_names, "hold": hold_names, "state": state,
                "outcome": "edge" if pair.setup_job.edge else "stay"}
        try:
            found = contour.ContourTable([pair]).entry(span.constrained[0], span.related[0])
            line.update(found.as_json(True))
        except (methods.EntryFailed, contour.ContourError) as error:
            line["failed"] = str(error)
        print(json.dumps(line), flush=True)


def delay_groups(args, view, kit_cell, bench):
    """Liberty timing groups of one arc kind, from the bench's split grid."""
    from .delay import FF, geometric, split_grid

    grids = config("grids")["delay"]
    output = cell_config(args.cell)["output"]
    span = kit_cell.delay_ranges[output]
    slews = geometric(*span.transition, grids["transitions"])
    loads = geometric(grids["least_load_ff"] * FF, kit_cell.pins[output].max_capacitance,
                      grids["loads"])
    tables, worst = split_grid(bench, slews, loads, grids["split_limit_pct"],
                               grids["split_limit_ps"])
    first = next(iter(tables.values()))
    axes = {"index_1": list(first.index_1), "index_2": list(first.index_2)}

    def values(prefix):
        return {name[len(prefix):]: [list(map(float, row)) for row in table.values]
                for name, table in tables.items() if name.startswith(prefix) and "." not in name[len(prefix):]}

    storage = bench.storage
    edge = "rising_edge" if storage.clock_high else "falling_edge"
    if args.arc == "clock":
        groups = [{"pin": output, "related_pin": storage.clock, "timing_type": edge,
                   "timing_sense": "non_unate", **axes, **values("")}]
    elif args.arc == "clear":
        groups = [{"pin": output, "related_pin": bench.clear_pin, "timing_type": "clear",
                   "timing_sense": bench.timing_sense(), "when": bench.when, **axes, **values("")}]
    else:
        sense = states.polarity(storage, bench.data_pin, bench.inputs)
        groups = [{"pin": output, "related_pin": storage.clock, "timing_type": edge,
                   "timing_sense": "non_unate", **axes, **values("")},
                  {"pin": output, "related_pin": bench.data_pin, "timing_type": "combinational",
                   "timing_sense": f"{sense}_unate", **axes, **values("data.")}]
    return groups, worst


def delay_job(args):
    view, corner = corner_view(args.corner)
    kit_cell = view.cell(args.cell)
    storage = storage_of(kit_cell)
    output = cell_config(args.cell)["output"]
    least = kit_cell.delay_ranges[output].transition[0]
    if args.arc == "clear":
        pins = states.names(storage.clear)
        if len(pins) != 1:
            raise JobError(f"{args.cell}: clear {storage.clear!r} is not one pin")
    elif args.arc not in ("clock", "latch"):
        raise JobError(f"no delay arc {args.arc!r}")

    from .bench import bench_for
    from .delay import ClearBench, DelayBench, LatchDelayBench

    if args.arc == "clock":
        kind, extra = DelayBench, {"data_slew": least}
    elif args.arc == "clear":
        kind, extra = ClearBench, {"clear_pin": pins[0], "fixed_slew": least}
    else:
        kind, extra = LatchDelayBench, {"data_pin": states.names(storage.function)[0]}
    _, _, bench = bench_for(kind, args.cell, args.corner, f"delay-{args.arc}", **extra)
    every = list(bench.delay_states)
    parts = bench.by_clock_level() if args.arc == "clear" else [(None, every)]
    groups, splits = [], []
    for when, part in parts:
        bench.delay_states, bench.when = part, when
        found, worst = delay_groups(args, view, kit_cell, bench)
        groups += found
        splits.append({"ratio": worst[0], "at": list(worst[1]) if worst[1] else None})
    result = {"delay": groups, "states": [str(state) for state in every], "split_worst": splits,
              "simulations": bench.simulations}
    write_json(args.out, result)
    grids = ", ".join(f"{len(group['index_1'])}x{len(group['index_2'])}" for group in groups)
    centres = ", ".join(f"{split['ratio']:.2f}" for split in splits)
    print(f"{args.out}: delay grids {grids}, worst centre {centres} of the split bound")


def capacitance_job(args):
    """Pin capacitance at the kit's third input transition, other pins at a side state."""
    from . import methods
    from .bench import bench_for
    from .delay import CapacitanceBench, geometric

    grids = config("grids")["delay"]
    view, _ = corner_view(args.corner)
    kit_cell = view.cell(args.cell)
    settings = cell_config(args.cell)
    side = methods.pin_states(kit_cell, settings["constrained"][0])[0]
    side = {pin: level for pin, level in side.items() if pin != states.STORED}
    span = kit_cell.delay_ranges[settings["output"]]
    slew = geometric(*span.transition, grids["transitions"])[2]
    _, _, bench = bench_for(CapacitanceBench, args.cell, args.corner, "capacitance",
                            slew=slew, side_levels=side)
    result = {"slew": bench.slew, "side_levels": side,
              "capacitance": {pin: {edge: float(value) for edge, value in values.items()}
                              for pin, values in bench.measure_pins().items()}}
    write_json(args.out, result)


def kit_median(view, cell, pin, timing_type, edge, table, bound):
    """Our table against the kit's at the kit's own index points."""
    kit_tables = [t for t in view.constraint_tables(cell, pin)
                  if t.timing_type == timing_type and t.edge == edge.split("_")[0]]
    if len(kit_tables) != 1:
        raise JobError(f"kit has {len(kit_tables)} tables for {pin} {timing_type} {edge}")
    kit_table = kit_tables[0]
    index_1, index_2, values = kit_table.index_1, kit_table.index_2, kit_table.values
    if tuple(kit_table.variables) == ("constrained_pin_transition", "related_pin_transition"):
        index_1, index_2 = index_2, index_1
        values = [list(column) for column in zip(*values)]
    elif tuple(kit_table.variables) != ("related_pin_transition", "constrained_pin_transition"):
        raise JobError(f"kit table axes {kit_table.variables}")
    records = kitcompare.compare(table, index_1, index_2, values, bound)
    return kitcompare.median_judge(records, bound), records


def part_path(base, method, corner, cell, pin, kind, edge):
    return base / method / corner / cell / f"{pin}.{kind}.{edge}.json"


def constraint_parts(base, method, corner, cell, pin):
    """The pin's four tables; method c's come two to a contour file."""
    if method != "c":
        for kind in KINDS:
            for edge in EDGES:
                yield json.loads(part_path(base, method, corner, cell, pin, kind, edge).read_text())
        return
    for edge in EDGES:
        path = base / "c" / corner / cell / f"{pin}.contour.{edge}.json"
        found = json.loads(path.read_text())
        for kind in KINDS:
            part = {"timing_type": found[kind]["timing_type"], "edge": found[kind]["edge"],
                    "labels": found["labels"]}
            if "failed" in found:
                part["failed"] = found["failed"]
            else:
                part.update({"index_1": found["index_1"], "index_2": found["index_2"],
                             "values": found[f"{kind}_values"], "unseen": found["unseen"][kind],
                             "runs_per_entry": found["runs_per_contour"],
                             "worst_pair": found["worst_pair"]})
            yield part


def assemble(args):
    """Results file for one cell, corner and method, with the misses it found."""
    base = BUILD / "tables"
    settings = cell_config(args.cell)
    delay = []
    for arc in settings.get("delay", ["clock"]):
        delay += json.loads((base / "delay" / args.corner / f"{args.cell}.{arc}.json").read_text())["delay"]
    capacitance = json.loads((base / "capacitance" / args.corner / f"{args.cell}.json").read_text())
    view, corner = corner_view(args.corner)
    clock = storage_of(view.cell(args.cell)).clock
    constraints, left_out, figures = {}, [], []
    kit_bound = config("grids")["constraint"]["kit_median_pct"]
    # The reference library holds delay, slew and capacitance only, for signoff's
    # reference check at a corner whose constraint tables are not built.
    pins = [] if args.method == "reference" else settings["constrained"]
    for pin in pins:
        for part in constraint_parts(base, args.method, args.corner, args.cell, pin):
                timing_type, which = part["timing_type"], part["edge"]
                name = f"{pin} {timing_type} {which}"
                if "failed" in part:
                    left_out.append({"item": name, "reason": f"characterisation failed: {part['failed']}"})
                    continue
                figure = {"item": name, "unseen_worst_ps": part["unseen"]["worst_error"] / PS,
                          "runs_per_entry": part["runs_per_entry"],
                          "grid": [len(part["index_1"]), len(part["index_2"])], "states": part["labels"],
                          # the round that judged the table; results made before it was recorded have none
                          "rounds": part["unseen"].get("rounds"),
                          "unseen_errors": part["unseen"].get("errors")}
                if "greatest_set_by" in part:
                    figure["greatest_set_by"] = part["labels"][part["greatest_set_by"]]
                if "worst_pair" in part:
                    figure["worst_pair"] = part["worst_pair"]
                figures.append(figure)
                table = Table(part["index_1"], part["index_2"], part["values"])
                verdict = None
                if "kit_lib" in config("corners")[args.corner]:
                    verdict, kit_points = kit_median(view, args.cell, pin, timing_type, which, table, kit_bound)
                    figure["kit_median_pct"] = verdict.median
                    figure["kit_errors_pct"] = [point.score for point in kit_points]
                if not part["unseen"]["passed"]:
                    rounds = figure["rounds"]
                    after = "" if rounds is None else f" after {rounds} round{'s' * (rounds != 1)} of splits"
                    left_out.append({"item": name, "reason": f"unseen-point error {figure['unseen_worst_ps']:+.2f} ps "
                                     f"over the {part['unseen']['limit'] / PS:.0f} ps bound{after}"})
                    continue
                if verdict is not None:
                    # only method b shares the kit's definition, so only it is held to the kit
                    if args.method == "b" and not verdict.passed:
                        left_out.append({"item": name, "reason": f"kit median error {verdict.median:.1f}% "
                                         f"over the {kit_bound:.0f}% bound"})
                        continue
                group = constraints.setdefault((pin, timing_type), {
                    "pin": pin, "related_pin": clock, "timing_type": timing_type})
                group[which] = {"index_1": part["index_1"], "index_2": part["index_2"],
                                "values": part["values"]}
    results = {"cell": args.cell, "corner": args.corner, "method": args.method,
               "capacitance": capacitance["capacitance"], "delay": delay,
               "constraints": list(constraints.values()), "left_out": left_out,
               "figures": figures}
    write_json(args.out, results)
    for item in left_out:
        print(f"left out: {args.cell} {args.corner} {args.method} {item['item']}: {item['reason']}")


def gate_command(args):
    """Delay, slew and pin capacitance of one of the design's gates at one corner."""
    from . import gates
    from .bench import BenchError

    try:
        results = gates.gate_job(args.cell, args.corner, args.out, write_json)
    except BenchError as error:
        raise JobError(str(error)) from None
    groups = ", ".join(f"{item['item']} {item['grid'][0]}x{item['grid'][1]}" for item in results["groups"])
    print(f"{args.out}: {groups}; {results['simulations']} transients, {results['seconds']} s")
    for item in results["left_out"]:
        print(f"left out: {args.cell} {args.corner} {item['item']}: {item['reason']}")


def liberty_job(args):
    from . import liberty

    view, corner = corner_view(args.corner)
    results = read_results(args.results)
    results.pop("figures", None)
    liberty.write_cell(results, view, view.cell(results["cell"]), args.out)


def read_results(path):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise JobError(f"{path} cannot be read: {error}") from None
    if not isinstance(results, dict) or "cell" not in results or "corner" not in results:
        raise JobError(f"{path} names no cell and corner")
    return results


def check_names(args):
    """Refuses a cell, corner, pin or delay arc that the configuration lacks, before any run."""
    named = vars(args)
    if "results" in named:
        results = read_results(args.results)
        named = {"cell": results["cell"], "corner": results["corner"], **named}

    if "corner" in named and named["corner"] not in config("corners"):
        raise JobError(f"no corner {named['corner']} in config/corners.toml")
    if "cell" not in named:
        return
    cell = named["cell"]
    cells = config("cells")
    if args.command == "gate" or (args.command == "liberty" and cell in gate_cells()):
        if cell not in gate_cells():
            raise JobError(f"{cell} is not in config/gates.toml")
        return
    if cell not in cells:
        raise JobError(f"{cell} is not in config/cells.toml")

    settings = cells[cell]
    if "pin" in named and named["pin"] not in settings["constrained"]:
        raise JobError(f"{cell} has no setup or hold on {named['pin']} in config/cells.toml, "
                       f"which constrains {', '.join(settings['constrained'])}")
    arcs = settings.get("delay", ["clock"])
    if "arc" in named and named["arc"] not in arcs:
        raise JobError(f"{cell} has no delay arc {named['arc']} in config/cells.toml, "
                       f"which lists {', '.join(arcs)}")


class Parser(argparse.ArgumentParser):
    """Refuses a bad command line in one line on stderr, as the jobs refuse theirs."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["speed"]:
        from . import speed
        return speed.main(argv[1:])
    commands = {
        "table": (table_job, ("cell", "corner", "method", "pin", "kind", "edge", "out")),
        "entry": (entry_job, ("cell", "corner", "method", "pin", "kind", "edge",
                              "data-slew", "clock-slew")),
        "probe": (probe_job, ("cell", "corner", "method", "pin")),
        "contour": (contour_job, ("cell", "corner", "pin", "edge", "out")),
        "reenter": (reenter_job, ("results", "method", "pin", "kind", "edge", "data-slew", "clock-slew")),
        "delay": (delay_job, ("cell", "corner", "arc", "out")),
        "capacitance": (capacitance_job, ("cell", "corner", "out")),
        "assemble": (assemble, ("cell", "corner", "method", "out")),
        "liberty": (liberty_job, ("corner", "results", "out")),
        "gate": (gate_command, ("cell", "corner", "out")),
    }
    parser = Parser(prog="ulhc")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for command, (_, options) in commands.items():
        subparser = subparsers.add_parser(command)
        fixed = {"method": METHODS.get(command), "kind": KINDS, "edge": EDGES}
        for option in options:
            help_text = "ns" if option.endswith("slew") else None
            subparser.add_argument(f"--{option}", required=True, choices=fixed.get(option),
                                   help=help_text)
    args = parser.parse_args(argv)
    try:
        check_names(args)
        commands[args.command][0](args)
    except (JobError, ConfigError, states.StateError, kit.KitError, SlotError, GateError) as error:
        print(f"ulhc {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
