"""Slack of the small design per method and corner, from OpenSTA, at the union of the complete methods' worst endpoints."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .gates import GateError, state_spread

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
CHECKS = {"setup": "max", "hold": "min"}
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# endpoints a method gives for each check
COUNT = 5
STA_SECONDS = 300
NS = 1e-9

HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$|^Required\s+Actual$|"
                    r"^Endpoint\s+Delay\s+Delay\s+Slack$|^-+$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s", re.M)
LEFT_OUT = re.compile(r"/\* left out: (.*?) \*/")


class SlackError(RuntimeError):
    pass


# OpenSTA's reports


def parse_end(text, what, check):
    """Rows (pin, cell, required, arrival, slack) of a `report_checks -format end`, in ns.

    A line that is neither a header nor an endpoint row fails, and so does a
    report of the other check type or with no row.
    """
    rows, header = [], CHECKS[check] + ("_delay/setup" if check == "setup" else "_delay/hold")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if HEADER.match(line):
            if line.startswith(("max_delay", "min_delay")) and not line.startswith(header):
                raise SlackError(f"{what}:{number}: a {check} report holds {line!r}")
            continue
        found = ENDPOINT.match(line)
        if not found:
            raise SlackError(f"{what}:{number}: line can't be read: {line!r}")
        pin, cell, required, arrival, slack, verdict = found.groups()
        if (float(slack) < 0) != (verdict == "VIOLATED"):
            raise SlackError(f"{what}:{number}: slack {slack} is marked {verdict}")
        rows.append((pin, cell, float(required), float(arrival), float(slack)))
    if not rows:
        raise SlackError(f"{what}: no endpoint in the report")
    return rows


def read_report(path, check, count=None, pins=None):
    """The rows of one report file; the worst report must hold count rows, the union report one row a pin, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SlackError(f"{path} cannot be read: {error}") from None
    rows = parse_end(text, str(path), check)
    if count is not None and len(rows) != count:
        raise SlackError(f"{path}: {len(rows)} endpoints, {count} asked for")
    if pins is not None and [row[0] for row in rows] != list(pins):
        raise SlackError(f"{path}: the endpoints are not the {len(pins)} pins asked for")
    return rows


def read_totals(path):
    totals = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SlackError(f"{path} cannot be read: {error}") from None
    for line in lines:
        try:
            name, value = line.split()
            totals[name] = float(value)
        except ValueError:
            raise SlackError(f"{path}: line can't be read: {line!r}") from None
    wanted = {"wns_max", "wns_min", "tns_max", "tns_min"}
    if set(totals) != wanted:
        raise SlackError(f"{path}: gives {sorted(totals)}, not {sorted(wanted)}")
    # OpenSTA gives an infinite worst slack where a check has no path
    return {name: value if abs(value) < 1e6 else None for name, value in totals.items()}


def run_sta(script, environment, log):
    """One OpenSTA run; any error or warning in its output fails it."""
    env = dict(os.environ, **{key: str(value) for key, value in environment.items()})
    try:
        run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], env=env, capture_output=True,
                             text=True, timeout=STA_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SlackError(f"OpenSTA did not run {script}: {error}") from None
    output = run.stdout + run.stderr
    Path(log).write_text(output)
    bad = [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    if run.returncode != 0 or bad:
        raise SlackError(f"OpenSTA {script} (log {log}): exit {run.returncode}; "
                         + "; ".join(bad[:3] or output.splitlines()[-3:]))
    return output


# What a library holds


def _groups(library):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(Path(library).read_text())
    except Exception as error:
        raise SlackError(f"{library} does not parse: {error}") from None


def _name(value):
    return str(value).strip('"')


def library_cells(library):
    """{cell: {pin: [(related_pin, timing_type, {table names})]}} and the cells' left-out notes."""
    cells = {}
    for cell in _groups(library).get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            timings = []
            for timing in pin.get_groups("timing"):
                kind = _name(timing["timing_type"]) if "timing_type" in timing else "combinational"
                timings.append((_name(timing["related_pin"]), kind, {group.group_name for group in timing.groups}))
            pins[_name(pin.args[0])] = timings
        cells[_name(cell.args[0])] = pins
    notes = {}
    text = Path(library).read_text()
    for match in re.finditer(r'cell \("([^"]+)"\)', text):
        end = text.find("cell (", match.end())
        notes[match.group(1)] = LEFT_OUT.findall(text[match.end():end if end > 0 else len(text)])
    return cells, notes


def netlist_cells(netlist):
    try:
        return sorted(set(CELL.findall(Path(netlist).read_text())))
    except OSError as error:
        raise SlackError(f"{netlist} cannot be read: {error}") from None


def completeness(flops_library, gates_library, cells):
    """For setup and hold apart: whether the two libraries hold every arc of the cells used, and what is missing.

    A flip-flop needs its clock-to-Q tables and, for each check, the rise and
    fall constraint of every constrained pin; a gate needs its four delay
    tables for every input.
    """
    flops, notes = library_cells(flops_library)
    gates, _ = library_cells(gates_library)
    missing = {"setup": [], "hold": []}
    for cell in cells:
        pins = flops.get(cell) or gates.get(cell)
        if pins is None:
            for check in missing:
                missing[check].append(f"{cell}: not in either library")
            continue
        delays = [(related, pin) for pin, timings in pins.items() for related, kind, tables in timings
                  if kind in ("rising_edge", "combinational") and set(DELAY_TABLES) <= tables]
        if cell in flops:
            if not any(related == "CLK" for related, _ in delays):
                for check in missing:
                    missing[check].append(f"{cell}: no clock-to-Q tables")
            for check, timing_type in TIMING_TYPES.items():
                for pin in ("D",):
                    held = set().union(*[tables for related, kind, tables in pins.get(pin, [])
                                         if kind == timing_type])
                    for table in CONSTRAINT_TABLES:
                        if table not in held:
                            note = next((note for note in notes.get(cell, [])
                                         if note.startswith(f"{pin} {timing_type} {table}")), None)
                            missing[check].append(f"{cell} {pin} {timing_type} {table}"
                                                  + (f": left out, {note.split('(', 1)[-1].rstrip(')')}"
                                                     if note else ": not in the library"))
        else:
            inputs = {related for related, _ in delays}
            wanted = {pin for pin, timings in pins.items() if not timings and pin not in ("VPWR", "VGND", "VPB", "VNB")}
            for pin in sorted(wanted - inputs):
                for check in missing:
                    missing[check].append(f"{cell}: no delay tables from {pin}")
    return missing


# The study table


def reference_method(slacks, complete):
    """Method c where it is complete, else the complete method with the least slack at any endpoint."""
    if "c" in complete:
        return "c", "method c"
    if not complete:
        return None, "no method is complete"
    least = min(complete, key=lambda method: (min(slacks[method].values()), method))
    return least, "the most pessimistic complete method"


def union(worst, complete):
    """The worst endpoints of every complete method, in the order first met, each once."""
    pins = []
    for method in complete:
        for pin in worst[method]:
            if pin not in pins:
                pins.append(pin)
    return pins


def check_table(check, worst, slacks, missing, methods):
    """One check type at one corner: endpoints, slack of each complete method, differences against the reference."""
    complete = [method for method in methods if not missing[method][check]]
    pins = union(worst, complete)
    reference, why = reference_method(slacks, complete)
    table = {"endpoints": pins, "complete": complete, "reference": reference, "reference_is": why,
             "slack": {method: {pin: slacks[method][pin] for pin in pins} for method in complete},
             "difference": {method: {pin: round(slacks[method][pin] - slacks[reference][pin], 4) for pin in pins}
                            for method in complete} if reference else {},
             "no_figure": {method: missing[method][check] for method in methods if method not in complete}}
    return table


def corner_slack(corner, gates_library, libraries, netlist, out, count=COUNT):
    """Times the netlist with each method's library at one corner, in two passes, and writes the corner's record."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells = netlist_cells(netlist)
    methods = sorted(libraries)
    missing, worst, totals = {}, {}, {}
    for method in methods:
        folder = out / method
        folder.mkdir(exist_ok=True)
        environment = {"CORNER": corner, "GATES_LIB": gates_library, "FLOPS_LIB": libraries[method],
                       "NETLIST": netlist, "OUT": folder, "COUNT": count}
        run_sta(DESIGN / "sta.tcl", environment, folder / "sta.log")
        missing[method] = completeness(libraries[method], gates_library, cells)
        # a method that lacks a check's arcs has no paths of that check to read
        worst[method] = {check: [row[0] for row in read_report(folder / f"worst_{kind}.txt", check, count)]
                         for check, kind in CHECKS.items() if not missing[method][check]}
        totals[method] = read_totals(folder / "totals.txt")
        read_back(folder / "design.sdf", gates_library, libraries[method], netlist, folder / "sdf.log",
                  [check for check in CHECKS if not missing[method][check]])

    record = {"corner": corner, "gates": str(gates_library), "netlist": str(netlist), "cells": cells,
              "libraries": {method: str(path) for method, path in libraries.items()},
              "checks": {}}
    for check, kind in CHECKS.items():
        complete = [method for method in methods if not missing[method][check]]
        pins = union({method: worst[method][check] for method in complete}, complete)
        slacks = {}
        for method in complete:
            folder = out / method
            (folder / f"pins_{check}.txt").write_text("\n".join(pins) + "\n")
            environment = {"CORNER": corner, "GATES_LIB": gates_library, "FLOPS_LIB": libraries[method],
                           "NETLIST": netlist, "OUT": folder, "PINS": folder / f"pins_{check}.txt", "CHECK": kind}
            run_sta(DESIGN / "sta.tcl", environment, folder / f"sta_{check}.log")
            rows = read_report(folder / f"at_{kind}.txt", check, pins=pins)
            slacks[method] = {row[0]: row[4] for row in rows}
        table = check_table(check, {method: worst[method][check] for method in complete}, slacks, missing, methods)
        table["wns"] = {method: totals[method][f"wns_{kind}"] for method in complete}
        table["tns"] = {method: totals[method][f"tns_{kind}"] for method in complete}
        record["checks"][check] = table
    reference = record["checks"]["hold"]["reference"]
    record["multi_state"] = (multi_state_paths((out / reference / "paths_min.txt").read_text())
                             if reference else {})
    (out / "slack.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


def read_back(sdf, gates_library, flops_library, netlist, log, checks=("setup", "hold")):
    """A fresh OpenSTA reads the SDF back onto the netlist; an error or warning fails, and so does a cell
    arc, or a setup or hold arc of a check that the library holds, left without its annotation."""
    if not Path(sdf).is_file() or Path(sdf).stat().st_size == 0:
        raise SlackError(f"{sdf} is missing or empty")
    output = run_sta(DESIGN / "sdf.tcl", {"GATES_LIB": gates_library, "FLOPS_LIB": flops_library,
                                          "NETLIST": netlist, "SDF": sdf}, log)
    found = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)$", output, re.M)
    if not found or int(found.group(1)) == 0 or int(found.group(3)) != 0:
        raise SlackError(f"{sdf}: not every cell arc was annotated (log {log})")
    for check in checks:
        found = re.search(rf"^cell {check} arcs\s+(\d+)\s+(\d+)\s+(\d+)$", output, re.M)
        if not found or int(found.group(1)) == 0 or int(found.group(3)) != 0:
            raise SlackError(f"{sdf}: not every {check} arc was annotated (log {log})")


# Registers, multi-state gates and the record of every corner

MULTI_STATE = {("a21oi_1", "B1"), ("o21ai_1", "B1"), ("mux2_1", "A0"), ("mux2_1", "A1")}
PATH_PIN = re.compile(r"\s(\S+)/(\w+) \((sky130_fd_sc_hd__\w+)\)")


def registers(netlist):
    """{instance: the net on its Q}, so that an endpoint reads as the register it belongs to."""
    text = Path(netlist).read_text()
    found = {}
    for match in re.finditer(r"sky130_fd_sc_hd__df\w+\s+(\S+)\s*\((.*?)\);", text, re.S):
        q = re.search(r"\.Q\(([^)]*)\)", match.group(2))
        if q:
            found[match.group(1)] = q.group(1).strip()
    return found


def multi_state_paths(paths_text):
    """{endpoint: [instance/pin (gate)]} of each path whose data part passes a gate input with several states."""
    found = {}
    for block in paths_text.split("Startpoint:")[1:]:
        endpoint = re.search(r"Endpoint: (\S+)", block)
        data = block.split("data arrival time")[0]
        passed = [f"{instance}/{pin} ({cell.split('__')[-1]})" for instance, pin, cell in PATH_PIN.findall(data)
                  if (cell.split("__")[-1], pin) in MULTI_STATE]
        if endpoint and passed:
            found[endpoint.group(1)] = passed
    return found


def spreads(results_folder):
    """The state spread of each gate group with several states, rise and fall, in ns."""
    found = {}
    for path in sorted(Path(results_folder).glob("*.json")):
        results = json.loads(path.read_text())
        for group in results["groups"]:
            widths = state_spread(group)
            if widths is not None:
                found[f"{results['cell'].split('__')[-1]} {group['related_pin']} {group['sense']}"] = {
                    name: width / NS for name, width in widths.items()}
    return found


LEFT_OUT_CORNER = ("ff_n40C_1v95", "no figure: the kit's ff tables follow the older per-corner models, so "
                   "dfxtp_1's delay and slew tables there are 16.9% and the gates' 19.0% from the kit's at the "
                   "median (over the 10% bound), and neither library is signed at this corner")


def report(records, out_markdown, out_json, run, gate_results=None, paths=()):
    """The study table of every corner, in Markdown and JSON, generated from the corners' records."""
    corners = []
    data = {"generated": f"by ulholdcontour.slack from {run}; not edited by hand", "corners": corners,
            "left_out": {LEFT_OUT_CORNER[0]: LEFT_OUT_CORNER[1]}}
    text = [f"# Slack of the small design", "",
            f"Generated by ulholdcontour.slack from {run}. Not edited by hand.", "",
            "Each figure is OpenSTA's slack at one endpoint, in ns, with the clock propagated through "
            "the shift register's buf_1 chains. The endpoints of a check are the union of the worst "
            f"{COUNT} endpoints of every method whose library holds all the arcs that the check needs. "
            "A difference is a method's slack less the reference method's at the same pin, so a positive "
            "difference is slack that the method claims and the reference does not.", ""]
    for path in records:
        record = json.loads(Path(path).read_text())
        names = registers(record["netlist"])
        corners.append(record)
        text += [f"## {record['corner']}", ""]
        for check in ("setup", "hold"):
            table = record["checks"][check]
            methods = table["complete"]
            if not methods:
                text += [f"{check.capitalize()}: no method is complete.", ""]
            else:
                against = table["reference"] + ("" if table["reference"] == "c" else f", {table['reference_is']}")
                others = [m for m in methods if m != table["reference"]]
                columns = ["endpoint", "register", *(f"{m} slack" for m in methods),
                           *(f"{m} - {table['reference']}" for m in others)]
                text += [f"{check.capitalize()}, against method {against}:", "",
                         "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
                for pin in table["endpoints"]:
                    cells = [pin, names.get(pin.split("/")[0], ""),
                             *(f"{table['slack'][m][pin]:+.4f}" for m in methods),
                             *(f"{table['difference'][m][pin]:+.4f}" for m in others)]
                    text.append("| " + " | ".join(cells) + " |")
                text += ["", "WNS " + ", ".join(f"{m} {table['wns'][m]:+.4f}" for m in methods)
                         + "; TNS " + ", ".join(f"{m} {table['tns'][m]:+.4f}" for m in methods) + " (ns).", ""]
            for method, reasons in table["no_figure"].items():
                text.append(f"Method {method} has no {check} figure here, because its library lacks "
                            + "; ".join(reasons) + ".")
            if table["no_figure"]:
                text.append("")
        if record.get("multi_state"):
            text += ["Hold paths through a gate input whose table holds the slowest of several states:", ""]
            text += [f"- the path to {endpoint} ({names.get(endpoint, 'no register')}) passes {', '.join(passed)}"
                     for endpoint, passed in record["multi_state"].items()]
            text.append("")
    if paths:
        data["paths"] = []
        text += ["## Timed paths", "",
                 "The worst setup and the worst hold path of each corner, from the reference method's report, "
                 "rebuilt at transistor level with their clock paths and fanout and run in ngspice. Both "
                 "arrivals are measured from the clock source's 50% crossing and must lie within 10% of the "
                 "path's data arrival of OpenSTA's (ns).", "",
                 "| corner | check | endpoint | cells in the deck | OpenSTA arrival | deck arrival | OpenSTA clock "
                 "| deck clock | error (% of the path) | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
        for path in paths:
            found = json.loads(Path(path).read_text())
            data["paths"].append(found)
            for item in found["paths"]:
                shown = {name: f"{round(item[name], 4) + 0.0:.4f}"
                         for name in ("sta_arrival", "deck_arrival", "sta_clock", "deck_clock")}
                text.append(f"| {found['corner']} | {item['check']} | {item['endpoint']} ({item['register']}) "
                            f"| {len(item['cells'])} | {shown['sta_arrival']} | {shown['deck_arrival']} "
                            f"| {shown['sta_clock']} | {shown['deck_clock']} | {item['error_pct']:.1f} "
                            f"| {'within' if item['passed'] else 'over'} |")
        text.append("")
    text += [f"## {LEFT_OUT_CORNER[0]}", "", LEFT_OUT_CORNER[1][0].upper() + LEFT_OUT_CORNER[1][1:] + ".", ""]
    if gate_results:
        data["spreads"] = {}
        text += ["## Gate groups with several states", "",
                 "Each delay entry of such a group is the slowest state's, so a hold path through one is "
                 "optimistic by up to the spread below (ns, the greatest over the table).", "",
                 "| corner | group | rise spread | fall spread |", "|---|---|---|---|"]
        for folder in gate_results:
            corner = Path(folder).name
            data["spreads"][corner] = spreads(folder)
            for group, widths in data["spreads"][corner].items():
                text.append(f"| {corner} | {group} | {widths['cell_rise']:.4f} | {widths['cell_fall']:.4f} |")
        text.append("")
    Path(out_markdown).write_text("\n".join(text))
    Path(out_json).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


# Command line


def report_main(argv):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.slack report")
    parser.add_argument("--run", required=True)
    parser.add_argument("--md", required=True)
    parser.add_argument("--json", required=True)
    parser.add_argument("--gate-results", action="append", default=[])
    parser.add_argument("--paths", action="append", default=[])
    parser.add_argument("records", nargs="+")
    args = parser.parse_args(argv)
    try:
        report(args.records, args.md, args.json, args.run, args.gate_results, args.paths)
    except (OSError, ValueError, KeyError, GateError) as error:
        print(f"slack report: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["report"]:
        return report_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.slack")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--gates", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--method", action="append", required=True, help="METHOD=LIBRARY")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        libraries = {}
        for item in args.method:
            method, _, library = item.partition("=")
            if not library or method in libraries:
                raise SlackError(f"--method {item!r}: give METHOD=LIBRARY, once a method")
            libraries[method] = library
        record = corner_slack(args.corner, args.gates, libraries, args.netlist, args.out)
    except SlackError as error:
        print(f"slack: {error}", file=sys.stderr)
        return 1
    for check, table in record["checks"].items():
        print(f"{args.corner} {check}: reference {table['reference']}, endpoints {len(table['endpoints'])}, "
              f"no figure for {', '.join(table['no_figure']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
