"""Writes the run summary (Markdown) from the tables, results and signoff reports of a build."""

import json
import subprocess
import sys
from datetime import date
from pathlib import Path

from .gates import state_spread
from .pending import miss_key

PS = 1e-12


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except OSError:
        return "unknown"
    return next((line.strip("* ").split(":")[0].strip() for line in output.splitlines() if "ngspice-" in line),
                "unknown")


def part_file(build, results, pin, timing_type, edge):
    """The job's file of one table; method c's holds a setup table and its paired hold table."""
    folder = build / "tables" / results["method"] / results["corner"] / results["cell"]
    kind, which = timing_type.split("_")[0], edge.split("_")[0]
    if results["method"] != "c":
        return folder / f"{pin}.{kind}.{which}.json"
    if kind == "hold":
        which = {"rise": "fall", "fall": "rise"}[which]
    return folder / f"{pin}.contour.{which}.json"


def pair_name(part):
    return f"{part['pin']} {part['setup']['edge'].split('_')[0]} setup, {part['hold']['edge'].split('_')[0]} hold"


def contour_rows(build):
    rows = []
    for path in sorted(build.glob("tables/c/*/*/*.contour.*.json")):
        part = json.loads(path.read_text())
        if "failed" in part:
            rows.append(f"| {part['cell'].split('__')[-1]} | {part['corner']} | {pair_name(part)} | | | | | | "
                        f"failed: {part['failed']} |")
            continue
        worst = part["worst_pair"]
        state = f" {worst['label']}" if len(part["labels"]) > 1 and worst["label"] else ""
        rounds = part["unseen"]["setup"].get("rounds")
        rows.append(f"| {part['cell'].split('__')[-1]} | {part['corner']} | {pair_name(part)} "
                    f"| {len(part['index_1'])}x{len(part['index_2'])} | {'' if rounds is None else rounds} "
                    f"| {part['runs_per_contour']:.1f} "
                    f"| {part['runs_per_unplotted']:.1f} | {part['collapsed']} of {part['entries']} "
                    f"| {worst['optimism'] / PS:.1f} at ({worst['data_slew'] * 1e9:.4g}, "
                    f"{worst['clock_slew'] * 1e9:.4g}) ns{state} |")
    return rows


def knee_rows(build):
    """The written 45 degree pair against the knee at the plotted entries: least slews, greatest slews, worst pair."""
    rows = []
    for path in sorted(build.glob("tables/c/*/*/*.contour.*.json")):
        part = json.loads(path.read_text())
        if "failed" in part:
            continue
        grid = [entry for entry in part["contours"] if entry["grid"]]
        worst = part["worst_pair"]
        keys = {"least slews": min(grid, key=lambda entry: (entry["data_slew"], entry["clock_slew"])),
                "greatest slews": max(grid, key=lambda entry: (entry["data_slew"], entry["clock_slew"])),
                "worst pair": next(entry for entry in grid if (entry["data_slew"], entry["clock_slew"])
                                   == (worst["data_slew"], worst["clock_slew"]))}
        names = {}
        for name, entry in keys.items():
            names.setdefault(id(entry), (entry, []))[1].append(name)
        for entry, shown in names.values():
            name = " and ".join(shown)
            if not entry.get("plotted"):
                raise ValueError(f"{path}: the {name} entry was not traced whole")
            lead = (f"| {part['cell'].split('__')[-1]} | {part['corner']} | {pair_name(part)} | {name} "
                    f"| ({entry['data_slew'] * 1e9:.4g}, {entry['clock_slew'] * 1e9:.4g}) "
                    f"| ({entry['pair'][0] / PS:.1f}, {entry['pair'][1] / PS:.1f}) ")
            if entry.get("knee_failed"):
                rows.append(lead + f"| knee not found: {entry['knee_failed']} | | |")
                continue
            knee = entry.get("knee")
            if knee is None:
                raise ValueError(f"{path}: no knee at the {name}")
            written = entry["pair"][0] + entry["pair"][1]
            if knee["angle"] is None:
                angle = "collapsed"
            else:
                angle = f"{'bound at ' if knee['bound'] else ''}{knee['angle']:.2f}"
            rows.append(lead + f"| ({knee['pair'][0] / PS:.1f}, {knee['pair'][1] / PS:.1f}) | {angle} "
                        f"| {(written - knee['sum']) / PS:.1f} |")
    return rows


def runs_per_entry(method, recorded, states):
    """Search runs per entry and state, and per entry over all its states. Methods a and b record
    the first (every state is searched at every entry), method c's contour the second."""
    if states < 1:
        raise ValueError(f"a table over {states} states")
    if method == "c":
        return recorded / states, recorded
    return recorded, recorded * states


def table_rows(build):
    rows, simulations, hits, counted = [], 0, 0, set()
    for path in sorted(build.glob("results/*/*/*.json")):
        if path.parent.parent.name == "gates":
            continue
        results = json.loads(path.read_text())
        for figure in results["figures"]:
            left = next((item["reason"] for item in results["left_out"]
                         if item["item"] == figure["item"]), "written")
            pin, timing_type, edge = figure["item"].split()
            path = part_file(build, results, pin, timing_type, edge)
            if path not in counted:
                counted.add(path)
                part = json.loads(path.read_text())
                simulations += part["simulations"]
                hits += part["cache_hits"]
            kit = figure.get("kit_median_pct")
            states = len(figure["states"])
            # method c records its setters per entry, not one state for the greatest value
            worst_state = figure.get("greatest_set_by", "") if states > 1 else ""
            rounds = figure.get("rounds")
            per_state, every_state = runs_per_entry(results["method"], figure["runs_per_entry"], states)
            rows.append(f"| {results['cell'].split('__')[-1]} | {results['corner']} | {results['method']} "
                        f"| {pin} {timing_type} {edge.split('_')[0]} | {figure['grid'][0]}x{figure['grid'][1]} "
                        f"| {'' if rounds is None else rounds} | {states} | {worst_state} "
                        f"| {figure['unseen_worst_ps']:+.2f} | {per_state:.1f} | {every_state:.1f} "
                        f"| {'' if kit is None else f'{kit:.1f}'} | {left} |")
        for item in results["left_out"]:
            if not any(figure["item"] == item["item"] for figure in results["figures"]):
                rows.append(f"| {results['cell'].split('__')[-1]} | {results['corner']} | {results['method']} "
                            f"| {item['item']} | | | | | | | | | {item['reason']} |")
    return rows, simulations, hits


def setters(group):
    """Which state set how many entries of the delay tables, where a group has more than one state."""
    if len(group["states"]) < 2:
        return ""
    counts = {}
    for name in ("cell_rise", "cell_fall"):
        for row in group["set_by"][name]:
            for label in row:
                counts.setdefault(name, {}).setdefault(label, 0)
                counts[name][label] += 1
    return "; ".join(f"{name.split('_')[1]}: " + ", ".join(f"{label} {count}" for label, count in found.items())
                     for name, found in counts.items())


def spread(group):
    """The state spread of a group's delay tables in ps, where it has more than one state."""
    widths = state_spread(group)
    if widths is None:
        return ""
    return ", ".join(f"{name.split('_')[1]} {width / PS:.1f}" for name, width in widths.items())


def gate_rows(build):
    """One row a timing group of each gate and corner, and the cost of each corner."""
    rows, cost = [], {}
    for path in sorted(build.glob("results/gates/*/*.json")):
        results = json.loads(path.read_text())
        name, corner = results["cell"].split("__")[-1], results["corner"]
        spent = cost.setdefault(corner, [0, 0, 0.0, 0])
        spent[0] += results["simulations"]
        spent[1] += results["cache_hits"]
        spent[2] += results["seconds"]
        spent[3] += 1
        for group in results["groups"]:
            rows.append(f"| {name} | {corner} | {group['related_pin']} | {group['sense']} "
                        f"| {', '.join(group['states'])} | {group['grid'][0]}x{group['grid'][1]} "
                        f"| {group['split_worst']['ratio']:.2f} | {setters(group)} | {spread(group)} | written |")
        for item in results["left_out"]:
            rows.append(f"| {name} | {corner} | {item['item']} | | | | | | | {item['reason']} |")
        capacitance = ", ".join(f"{pin} {values['rise'] / 1e-15:.3f}/{values['fall'] / 1e-15:.3f}"
                                for pin, values in results["capacitance"].items())
        rows.append(f"| {name} | {corner} | capacitance (fF, rise/fall) | | {capacitance} | | | | | written |")
    costs = [f"| {corner} | {gates} | {transients} | {hits} | {seconds / 60:.1f} |"
             for corner, (transients, hits, seconds, gates) in sorted(cost.items())]
    return rows, costs


def replay_rows(build):
    rows = []
    for path in sorted(build.glob("replay/*/*/report.json")):
        report = json.loads(path.read_text())
        if "tables" not in report:
            method, corner = path.parent.parent.name, path.parent.name
            reasons = "; ".join(report.get("failed") or ["no tables in the report"])
            rows.append(f"| | {corner} | {method} | failed: {reasons} | | | | | | |")
            continue
        for table in report["tables"]:
            # a table whose decks failed has no verdicts, only its reasons
            held = f"failed: {'; '.join(table['failed'])} | " if "failed" in table else \
                f"{table['passed']} | {table['missed']}"
            rows.append(f"| {table['cell'].split('__')[-1]} | {report['corner']} | {report['method']} "
                        f"| {table['table']} | {len(table['states'])} | {table['decks']} | {table['points']} "
                        f"| {held} | {table['runs']} |")
    return rows


def signoff_rows(build):
    rows = []
    for report in sorted((build / "signoff").glob("*/report.json")):
        data = json.loads(report.read_text())
        figures = data.get("figures", {})
        medians = ", ".join(f"{name} {value:.2f}" for name, value in sorted(figures.items())
                            if isinstance(value, (int, float)))
        rows.append(f"| {report.parent.name} | {data.get('verdict', 'missing')} | {medians} |")
    return rows


def study_record(build, revision_name):
    """The misses and built units of a study run, for the pending guard."""
    misses, built = {}, []
    for path in sorted(build.glob("results/*/*/*.json")):
        results = json.loads(path.read_text())
        built.append(f"{results['method']}/{results['corner']}/{results['cell']}")
        for item in results["left_out"]:
            misses[miss_key(results, item["item"])] = item["reason"]
    return {"generated": f"by ulholdcontour.summary from the study build of {revision_name}; not edited by hand",
            "built": built, "misses": misses}


def section(introduction, columns, rows):
    if not rows:
        return []
    return [introduction, "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns), *rows, ""]


def main(build="build", out=None, record=None, note=None):
    build = Path(build)
    rows, simulations, hits = table_rows(build)
    gates, costs = gate_rows(build)
    if not rows and not gates:
        raise SystemExit(f"summary: no results under {build}")
    run = f"{date.today()} at revision {revision()}"
    text = ["# Run summary", "",
            f"Generated by ulholdcontour.summary from the build of {run}, with {ngspice_version()}. "
            "Not edited by hand.", "", *([note, ""] if note else [])]
    if rows:
        text += [f"Constraint tables took {simulations} transients and {hits} cache hits.", "",
                 "| cell | corner | method | table | grid | rounds | states | state of the greatest entry "
                 "| unseen worst (ps) | runs per entry and state | runs per entry, all states | kit median (%) "
                 "| library |",
                 "|---|---|---|---|---|---|---|---|---|---|---|---|---|", *rows, ""]
    text += section("The design's gates: one timing group a related pin and sense, each delay entry the "
                    "slowest state's and each transition entry that state's slew. The worst centre is "
                    "the greatest error of linear interpolation at a cell centre over the split bound "
                    "(4% or 1.5 ps) after the last split. Where a group has several states, the report "
                    "counts the entries that each state set and gives the greatest spread between "
                    "the states' delays at one entry.",
                    ["gate", "corner", "related pin", "sense", "states", "grid", "worst centre",
                     "entries set by (rise; fall)", "spread (ps)", "library"], gates)
    text += section("The gates' cost: transients, cache hits and the sum of the jobs' wall times, one job "
                    "a gate.",
                    ["corner", "gates", "transients", "cache hits", "job minutes"], costs)
    text += section("Method c writes the 45 degree point of the contour at every table entry. The optimism "
                    "is the margin that this pair adds to both method b's setup and its hold. Runs per "
                    "contour count method b's searches at method c's own entries.",
                    ["cell", "corner", "pair", "grid", "rounds", "runs per contour", "runs per entry not plotted",
                     "collapsed", "greatest optimism (ps)"],
                    contour_rows(build))
    text += section("At the plotted entries the whole contour is traced, and the knee is the least s + h on "
                    "a spline through its rays (a bound where it stays on the last ray). The last column is "
                    "the written pair's s + h less the knee's.",
                    ["cell", "corner", "pair", "entry", "slews (ns)", "written pair (ps)", "knee (ps)",
                     "knee angle", "s + h over the knee (ps)"],
                    knee_rows(build))
    text += section("The replay runs every written grid value, and each of method c's contour points off its "
                    "45 degree ray (the written pair is the point on it), 1 ps beyond and 1 ps short in plain "
                    "ngspice on the netlist that signoff extracts. A table's entries in one side state can be "
                    "split over several decks, so the states column counts the distinct side states and the "
                    "decks column counts the ngspice processes that ran them.",
                    ["cell", "corner", "method", "table", "states", "decks", "points", "passed", "missed",
                     "transients"],
                    replay_rows(build))
    signoff = signoff_rows(build)
    if signoff:
        text += ["| signoff run | verdict | figures |", "|---|---|---|", *signoff, ""]
    output = "\n".join(text)
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(output)
    if record:
        Path(record).write_text(json.dumps(study_record(build, run), indent=1, sort_keys=True) + "\n")
    print(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
