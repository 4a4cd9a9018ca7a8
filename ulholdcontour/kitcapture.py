"""Kit capture: does the cell store the right value at each of the kit's own constraint values?"""

import argparse
import json
import multiprocessing
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import asdict, dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

from . import kit, states
from .config import ROOT, ConfigError, cell_config, config, corner_view, storage_of

NS = 1e-9
PS = 1e-12
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
AXES = ("constrained_pin_transition", "related_pin_transition")
# only these decide what a run gives, so a change elsewhere leaves the revision clean
SOURCES = ("ulholdcontour", "decks", "config", "netlists")


class CaptureError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitEntry:
    pin: str
    timing_type: str
    edge: str
    data_slew: float
    clock_slew: float
    value: float

    @property
    def table(self):
        return f"{self.timing_type} {self.edge}_constraint"


@dataclass
class StateCapture:
    state: str
    stored: int
    final: float
    stores: bool
    reference: float


@dataclass
class Verdict:
    entry: KitEntry
    states: list = field(default_factory=list)

    @property
    def stores(self):
        if not self.states:
            raise CaptureError(f"{self.entry.table} at {slews(self.entry)} has no simulated state")
        found = [state.stores for state in self.states]
        if not all(isinstance(value, bool) for value in found):
            raise CaptureError(f"{self.entry.table} at {slews(self.entry)} has no verdict: {found}")
        return all(found)

    @property
    def worst(self):
        """The state whose Q ended farthest from its rail."""
        return max(self.states, key=lambda state: abs(state.final - state.stored))


def slews(entry):
    return f"({entry.data_slew / NS:g}, {entry.clock_slew / NS:g}) ns"


def wanted_tables(storage):
    return [(storage.timing_type(kind), edge) for kind in KINDS for edge in EDGES]


def kit_entries(pin, tables, wanted):
    """Every entry of the wanted kit tables of one pin, with data and clock slews named by the template.

    The kit's constraint template puts the clock on index_1, the other way round
    from our own tables, so the axes are taken from the variable names only.
    """
    found = {}
    for table in tables:
        key = (table.timing_type, table.edge)
        if key not in wanted:
            continue
        if key in found:
            raise CaptureError(f"kit has two {pin} {key[0]} {key[1]}_constraint tables")
        found[key] = table
    missing = [f"{timing_type} {edge}_constraint" for timing_type, edge in wanted if (timing_type, edge) not in found]
    if missing:
        raise CaptureError(f"kit has no {pin} {', '.join(missing)} table")

    entries = []
    for key in wanted:
        table = found[key]
        name = f"{pin} {key[0]} {key[1]}_constraint"
        if sorted(table.variables) != sorted(AXES):
            raise CaptureError(f"kit table {name} has axes {table.variables}")
        try:
            index_1 = np.asarray(table.index_1, dtype=float)
            index_2 = np.asarray(table.index_2, dtype=float)
            values = np.asarray(table.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise CaptureError(f"kit table {name} cannot be read: {error}") from None
        if index_1.ndim != 1 or index_2.ndim != 1 or values.shape != (len(index_1), len(index_2)):
            raise CaptureError(f"kit table {name} has {values.shape} values on "
                               f"{index_1.shape} by {index_2.shape} index points")
        if values.size == 0:
            raise CaptureError(f"kit table {name} is empty")
        if not (np.isfinite(values).all() and np.isfinite(index_1).all() and np.isfinite(index_2).all()):
            raise CaptureError(f"kit table {name} holds a value that is not a number")
        if (index_1 <= 0).any() or (index_2 <= 0).any():
            raise CaptureError(f"kit table {name} has a transition of zero or less")
        for i, first in enumerate(index_1):
            for j, second in enumerate(index_2):
                slew = dict(zip(table.variables, (float(first), float(second))))
                entries.append(KitEntry(pin, key[0], key[1], slew["constrained_pin_transition"],
                                        slew["related_pin_transition"], float(values[i, j])))
    return entries


def capture_state(job, entry):
    """One run at the kit's value with the other constraint far, judged by method a."""
    reference, far, layout = job.reference(entry.data_slew, entry.clock_slew)
    # the layout leaves room for values up to twice the far value and no more
    if not abs(entry.value) < 2 * far:
        raise CaptureError(f"{entry.table} at {slews(entry)}: kit value {entry.value / PS:.1f} ps "
                           f"lies beyond the bench's reach of {2 * far / PS:.1f} ps")
    outcome = job.trial(entry.data_slew, entry.clock_slew, entry.value, far, layout)
    stores, _ = job.judge(outcome, reference)
    return StateCapture(states.label(job.state), int(job.rail), float(outcome.final), bool(stores), float(reference))


def capture(jobs, entry):
    if not jobs:
        raise CaptureError(f"no side state to simulate for {entry.table}")
    return Verdict(entry, [capture_state(job, entry) for job in jobs])


def share(verdicts):
    """Share of the entries at which the cell does not store the right value."""
    verdicts = list(verdicts)
    if not verdicts:
        raise CaptureError("no entries to count")
    return sum(not verdict.stores for verdict in verdicts) / len(verdicts)


# Runs


def check_corner(name):
    corners = config("corners")
    if name not in corners:
        raise CaptureError(f"no corner {name} in config/corners.toml")
    if "kit_lib" not in corners[name]:
        raise CaptureError(f"corner {name} has no kit Liberty of its own, so there is no kit value to capture")


def select(entries, wanted):
    """The entries named on the command line (timing_type, edge, data and clock slew in ns)."""
    if not wanted:
        return entries
    chosen = []
    for timing_type, edge, data, clock in wanted:
        try:
            data_slew, clock_slew = float(data) * NS, float(clock) * NS
        except ValueError:
            raise CaptureError(f"--entry slews {data} {clock} are not numbers of ns") from None
        hits = [entry for entry in entries
                if (entry.timing_type, entry.edge) == (timing_type, edge)
                and abs(entry.data_slew - data_slew) <= 1e-6 * data_slew
                and abs(entry.clock_slew - clock_slew) <= 1e-6 * clock_slew]
        if not hits:
            raise CaptureError(f"the kit has no {timing_type} {edge}_constraint entry at ({data}, {clock}) ns")
        chosen += hits
    return chosen


def corner_capture(cell, corner_name, library, wanted=None):
    from . import methods
    from .bench import BenchError, ConstraintBench, bench_for

    view, corner = corner_view(corner_name, library)
    kit_cell = view.cell(cell)
    storage = storage_of(kit_cell)
    found = {"corner": corner_name, "vdd": corner.vdd, "entries": [],
             "simulations": 0, "cache_hits": 0, "transients_by": {}}
    entries = []
    for pin in cell_config(cell)["constrained"]:
        entries += kit_entries(pin, view.constraint_tables(cell, pin), wanted_tables(storage))
    entries = select(entries, wanted)

    for pin in dict.fromkeys(entry.pin for entry in entries):
        _, _, bench = bench_for(ConstraintBench, cell, corner_name, f"kit-capture-{pin}", library, moved=pin)
        jobs = {}
        for entry in (entry for entry in entries if entry.pin == pin):
            names = (entry.timing_type, f"{entry.edge}_constraint")
            if names not in jobs:
                jobs[names] = methods.table_jobs(bench, kit_cell, "a", pin, names)
            try:
                with bench.charged("kit capture"):
                    verdict = capture(jobs[names], entry)
            except (methods.EntryFailed, BenchError) as error:
                raise CaptureError(f"{corner_name} {entry.table} at {slews(entry)}: {error}") from error
            worst = verdict.worst
            print(f"{corner_name} {entry.table} at {slews(entry)}, kit {entry.value / PS:+.1f} ps: Q ends at "
                  f"{worst.final:.3f} of the supply for {worst.stored}, "
                  f"{'stores' if verdict.stores else 'does not store'}", file=sys.stderr, flush=True)
            found["entries"].append(verdict)
        found["simulations"] += bench.simulations
        found["cache_hits"] += bench.hits
        for purpose, count in bench.ledger.items():
            found["transients_by"][purpose] = found["transients_by"].get(purpose, 0) + count
    if not found["entries"]:
        raise CaptureError(f"{cell} has no kit constraint entry to capture at {corner_name}")
    found["share"] = share(found["entries"])
    return found


def corner_task(task):
    cell, corner, library, wanted = task
    return as_json(corner_capture(cell, corner, library, wanted))


def run_corners(cell, corners, library, wanted):
    """Each corner in a fresh process of its own, one after the other.

    libngspice allows one session a process and a session keeps the corner's
    models, so a second corner can't reuse the first one's process.
    """
    context = multiprocessing.get_context("spawn")
    tasks = [(cell, corner, library, wanted) for corner in corners]
    try:
        with ProcessPoolExecutor(1, mp_context=context, max_tasks_per_child=1) as pool:
            return list(pool.map(corner_task, tasks))
    except BrokenProcessPool as error:
        raise CaptureError(f"a corner's simulator process ended without a result: {error}") from None


def as_json(result):
    entries = []
    for verdict in result["entries"]:
        entries.append({**asdict(verdict.entry), "stores": verdict.stores,
                        "states": [asdict(state) for state in verdict.states]})
    return {**result, "entries": entries,
            "failing": sum(not entry["stores"] for entry in entries), "count": len(entries)}


# Report


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changed else head


def level(fraction, vdd):
    # adding 0.0 drops the sign of a rounded -0.000
    return f"{round(fraction * vdd, 3) + 0.0:.3f}"


def markdown(record):
    run = record["run"]
    corners = record["corners"]
    lines = [f"Generated by `make kit-capture` from the run of {run['date']} at revision {run['revision']}. "
             "Not edited by hand.", "",
             f"# Kit capture of {record['cell']}", "",
             "Every setup and hold entry of the kit's Liberty was simulated once on our own bench, at the kit's "
             "value and its own index point, with the other constraint held far as in method a's search. "
             "The cell captures an entry when Q ends within 10% of the swing of the rail that should be "
             "stored. This is a study figure and no check reads it. The transients below count the far "
             "reference runs, their self-checks and the prior-state runs as well as the one run at each "
             "kit value, and the cache hits are reference runs that two tables share.", "",
             "| corner | entries | not stored | share | transients | cache hits |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['corner']} | {corner['count']} | {corner['failing']} | "
                     f"{corner['share']:.1%} | {corner['simulations']} | {corner['cache_hits']} |")
    lines.append("")

    tables = list(dict.fromkeys(f"{entry['timing_type']} {entry['edge']}_constraint"
                                for corner in corners for entry in corner["entries"]))
    lines += ["Entries not stored, by table:", "",
              "| table | " + " | ".join(corner["corner"] for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for name in tables:
        cells = []
        for corner in corners:
            found = [entry for entry in corner["entries"]
                     if f"{entry['timing_type']} {entry['edge']}_constraint" == name]
            cells.append(f"{sum(not entry['stores'] for entry in found)} of {len(found)}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")

    for corner in corners:
        if corner["failing"] == 0:
            lines += [f"At {corner['corner']} the cell stored the right value at every kit entry.", ""]
    failing = [(corner, entry) for corner in corners for entry in corner["entries"] if not entry["stores"]]
    if not failing:
        return "\n".join(lines)

    def worst(entry):
        return max(entry["states"], key=lambda state: abs(state["final"] - state["stored"]))

    if all(abs(worst(entry)["final"] - worst(entry)["stored"]) >= 0.9 for _, entry in failing):
        lines += ["At every entry that was not stored, Q ended within 10% of the swing of the other rail, "
                  "where the old value had left it.", ""]
    lines += ["The entries that were not stored are listed below. The slews are the kit's index points (data "
              "on the constrained pin, clock on the related pin), and Q's level is taken at the end of the run.",
              "",
              "| corner | table | data slew (ns) | clock slew (ns) | kit value (ps) | stored | Q at the end (V) |",
              "|---|---|---|---|---|---|---|"]
    for corner, entry in failing:
        state = worst(entry)
        lines.append(f"| {corner['corner']} | {entry['timing_type']} {entry['edge']}_constraint | "
                     f"{entry['data_slew'] / NS:g} | {entry['clock_slew'] / NS:g} | {entry['value'] / PS:.1f} | "
                     f"{state['stored']} | {level(state['final'], corner['vdd'])} |")
    lines += ["", f"Every entry with its Q level is in `{record['out']}`, which is not committed.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kitcapture")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--kit", default=kit.LIBRARY, help="the PDK's standard cell library")
    parser.add_argument("--out", required=True)
    parser.add_argument("--report")
    parser.add_argument("--entry", nargs=4, action="append", metavar=("TIMING_TYPE", "EDGE", "DATA", "CLOCK"),
                        help="one kit entry only, slews in ns (for spot checks)")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        cell_config(args.cell)
        for corner in args.corner:
            check_corner(corner)
        kit.kit_root(args.kit)
        run = {"date": str(date.today()), "revision": revision()}
        corners = run_corners(args.cell, args.corner, args.kit, args.entry)
    except (CaptureError, ConfigError, kit.KitError, states.StateError) as error:
        print(f"kitcapture: {error}", file=sys.stderr)
        return 2

    record = {"cell": args.cell, "kit": args.kit, "run": run, "out": args.out, "corners": corners,
              "seconds": round(time.time() - started, 1)}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    if args.report:
        Path(args.report).write_text(markdown(record))
    for corner in corners:
        print(f"{corner['corner']}: {corner['failing']} of {corner['count']} entries not stored "
              f"({corner['share']:.1%})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
