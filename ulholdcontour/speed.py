"""The speed list: a fixed set of entries on dfxtp_1, counted from an empty cache."""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import config, contour, methods, states
from .bench import NS, PS, ConstraintBench
from .cache import Cache
from .delay import geometric

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PIN = "D"
TABLES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


class SpeedError(RuntimeError):
    pass


def speed_points(span, count):
    """Least, middle and greatest point of the start grid, as (data, clock) slews."""
    data = geometric(*span.constrained, count)
    clock = geometric(*span.related, count)
    return [(data[0], clock[0]), (data[len(data) // 2], clock[len(clock) // 2]), (data[-1], clock[-1])]


def bench_for(folder, prior, corner_name=CORNER):
    view, corner = config.corner_view(corner_name)
    kit_cell = view.cell(CELL)
    if folder.exists():
        shutil.rmtree(folder)
    cache = Cache(folder / "cache", "speed")
    if cache.records:
        raise SpeedError(f"{folder / 'cache'} is not empty")
    output = config.cell_config(CELL)["output"]
    bench = ConstraintBench(CELL, corner, config.netlist(CELL, config.ROOT / "netlists"), config.models(),
                            cache, config.storage_of(kit_cell), output, moved=PIN, prior=prior)
    return kit_cell, bench, config.least_load(kit_cell, output)


def settings():
    grid = config.config("grids")["search"]
    return methods.Settings(resolution=grid["resolution_ps"] * PS, bracket_steps=grid["bracket_steps"],
                            narrow_steps=grid["narrow_steps"], pushout=grid["pushout"],
                            settle_fraction=grid["settle_fraction"])


class Meter:
    """Transients, time points and seconds of one item of the list."""

    def __init__(self, bench):
        self.bench = bench

    def __enter__(self):
        self.start = (self.bench.simulations, self.bench.time_points, time.perf_counter())
        return self

    def __exit__(self, *exc):
        simulations, points, started = self.start
        self.transients = self.bench.simulations - simulations
        self.points = self.bench.time_points - points
        self.seconds = time.perf_counter() - started

    def figures(self):
        return {"transients": self.transients,
                "points_per_transient": self.points / self.transients if self.transients else None,
                "seconds_per_transient": self.seconds / self.transients if self.transients else None}


def run_list(folder, prior, corner_name=CORNER):
    kit_cell, bench, cload = bench_for(folder, prior, corner_name)
    grids = config.config("grids")["constraint"]
    points = speed_points(kit_cell.constraint_ranges[PIN], grids["points"])
    storage = bench.storage
    state = states.side_states(storage, PIN, config.kit_inputs(kit_cell))[0]
    items = []

    # session load first, so that no item carries it
    started = time.perf_counter()
    bench._session()
    load_seconds = time.perf_counter() - started

    for method in ("a", "b"):
        for kind, edge in TABLES:
            names = (storage.timing_type(kind), f"{edge}_constraint")
            job = methods.TableJob(bench, method, PIN, names, state, cload, settings())
            guess = None
            for data_slew, clock_slew in points:
                with Meter(bench) as meter:
                    entry = job.entry(data_slew, clock_slew, guess, "near")
                items.append({"item": f"{method} {kind} {edge}", "data_slew": data_slew,
                              "clock_slew": clock_slew, "value": entry.value, "runs": entry.runs,
                              **meter.figures()})
                guess = entry.value

    for edge in ("rise", "fall"):
        pair = contour.PairJob(bench, PIN, (storage.timing_type("setup"), f"{edge}_constraint"),
                               (storage.timing_type("hold"), f"{'fall' if edge == 'rise' else 'rise'}_constraint"),
                               state, cload, settings())
        data_slew, clock_slew = points[0]
        with Meter(bench) as meter:
            found = contour.ContourTable([pair]).entry(data_slew, clock_slew)
        items.append({"item": f"c captures {1 if edge == 'rise' else 0}", "data_slew": data_slew,
                      "clock_slew": clock_slew, "value": found.optimism, "runs": found.runs,
                      "limit_runs": found.limit_runs, "pair": list(found.pair), **meter.figures()})

    return {"cell": CELL, "corner": corner_name, "prior": prior, "session_version": bench.session.version,
            "load_seconds": load_seconds, "items": items, "ledger": dict(bench.ledger),
            "transients": bench.simulations, "cache_hits": bench.hits,
            "time_points": bench.time_points, "profile": profile(bench, kit_cell, state, cload, points[0])}


def profile(bench, kit_cell, state, cload, point):
    """Time points of one method b setup run, split into the parts of its layout."""
    storage = bench.storage
    job = methods.TableJob(bench, "b", PIN, (storage.timing_type("setup"), "rise_constraint"), state,
                           cload, settings())
    data_slew, clock_slew = point
    reference, far, layout = job.reference(data_slew, clock_slew)
    entry = job.entry(data_slew, clock_slew, None)
    setup = entry.value + 1 * PS
    params = bench.stimulus(job.test, data_slew, clock_slew, setup, far, cload, layout)
    session = bench._session()
    started = time.perf_counter()
    stop = layout.stop_after(layout.t_c, far)
    run = session.transient(params, 1 * PS, stop, bench.max_step, [bench.output.lower()])
    seconds = time.perf_counter() - started
    if not run.converged:
        raise SpeedError("profile run did not converge: " + "; ".join(run.messages))
    time_axis = run.vectors["time"]
    t_c = layout.t_c
    edges = {"prior state": (0.0, layout.ready),
             "lead-in": (layout.ready, t_c - setup - 0.1 * NS),
             "measured edge": (t_c - setup - 0.1 * NS, t_c + 2 * reference),
             "window after it": (t_c + 2 * reference, stop + 1 * PS)}
    parts = {name: int(((time_axis >= low) & (time_axis < high)).sum()) for name, (low, high) in edges.items()}
    if sum(parts.values()) != len(time_axis):
        raise SpeedError(f"profile parts hold {sum(parts.values())} of {len(time_axis)} time points")
    return {"data_slew": data_slew, "clock_slew": clock_slew, "setup": setup, "points": len(time_axis),
            "seconds": seconds, "parts": parts}


def render(report):
    lines = [f"speed list, {report['cell']} at {report['corner']}, prior state by {report['prior']}, "
             f"{report['session_version']}",
             "| item | data slew (ns) | clock slew (ns) | value (ps) | search runs | transients | "
             "time points per transient | seconds per transient |",
             "|---|---|---|---|---|---|---|---|"]
    for item in report["items"]:
        lines.append(f"| {item['item']} | {item['data_slew'] / NS:.4g} | {item['clock_slew'] / NS:.4g} | "
                     f"{item['value'] / PS:.2f} | {item['runs']} | {item['transients']} | "
                     f"{item['points_per_transient']:.0f} | {item['seconds_per_transient']:.3f} |")
    totals = report["transients"]
    lines.append(f"transients {totals}, cache hits {report['cache_hits']}, time points per transient "
                 f"{report['time_points'] / totals:.0f}, session load {report['load_seconds']:.1f} s")
    lines.append("transients by purpose: " + ", ".join(f"{name} {count}" for name, count in sorted(report["ledger"].items())))
    profile = report["profile"]
    lines.append(f"one run at the least slews: {profile['points']} time points in {profile['seconds']:.3f} s, "
                 + ", ".join(f"{name} {count}" for name, count in profile["parts"].items()))
    return "\n".join(lines)


def seconds_per_transient(report):
    seconds = sum(item["seconds_per_transient"] * item["transients"] for item in report["items"]
                  if item["transients"])
    transients = sum(item["transients"] for item in report["items"])
    if not transients:
        raise SpeedError(f"the list at {report['corner']} ran no transient")
    return seconds / transients


def compare(reports):
    """Seconds per transient of each corner's list against the first corner's."""
    base = seconds_per_transient(reports[0])
    lines = ["| corner | transients | time points per transient | seconds per transient | against "
             f"{reports[0]['corner']} |", "|---|---|---|---|---|"]
    for report in reports:
        transients = sum(item["transients"] for item in report["items"])
        points = sum(item["points_per_transient"] * item["transients"] for item in report["items"]
                     if item["transients"])
        own = seconds_per_transient(report)
        lines.append(f"| {report['corner']} | {transients} | {points / transients:.0f} | {own:.3f} | "
                     f"{own / base:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ulhc speed")
    parser.add_argument("--prior", choices=("state", "cycle"), default="state")
    parser.add_argument("--corner", action="append", dest="corners",
                        help="run the list at each corner named, one after the other (default tt_025C_1v80)")
    parser.add_argument("--out", default=str(config.BUILD / "speed"))
    args = parser.parse_args(argv)
    corners = args.corners or [CORNER]
    for name in corners:
        if name not in config.config("corners"):
            parser.exit(2, f"ulhc speed: no corner {name} in config/corners.toml\n")
    folder = Path(args.out)
    if len(corners) == 1:
        return run_one(folder / args.prior if corners[0] == CORNER else folder / corners[0] / args.prior,
                       args.prior, corners[0])

    # libngspice allows one session a process, so each corner's list runs in a process of its own
    reports = []
    for name in corners:
        place = folder / name / args.prior
        run = subprocess.run([sys.executable, "-m", "ulholdcontour.speed", "--one", str(place), args.prior, name])
        if run.returncode != 0:
            print(f"ulhc speed: the list at {name} failed", file=sys.stderr)
            return 2
        reports.append(json.loads((place / "report.json").read_text()))
    print(compare(reports))
    return 0


def run_one(place, prior, name):
    try:
        report = run_list(place, prior, name)
    except (SpeedError, methods.EntryFailed, contour.ContourError) as error:
        print(f"ulhc speed: {name}: {error}", file=sys.stderr)
        return 2
    (place / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    print(render(report))
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--one"]:
        sys.exit(run_one(Path(sys.argv[2]), sys.argv[3], sys.argv[4]))
    sys.exit(main())
