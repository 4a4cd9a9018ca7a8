"""The worst setup and hold paths of the small design rebuilt at transistor level and held to OpenSTA's arrivals."""

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import states
from .config import ROOT, corner_view, models, storage_of

NS = 1e-9
# most cells a path deck holds, path and fanout together
CELL_LIMIT = 60
BOUND_PCT = 10.0
NGSPICE_SECONDS = 600
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

NUMBER = r"-?\d+\.\d+"
POINT = re.compile(rf"^(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
EDGE = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)$")
STEP = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+(clock source latency|clock reconvergence pessimism|"
                  rf"library (setup|hold) time)$")
TOTAL = re.compile(rf"^({NUMBER})\s+(data arrival time|data required time)$")
SLACK = re.compile(rf"^({NUMBER})\s+slack \((MET|VIOLATED)\)$")
SKIP = re.compile(r"^(Path Group: \S+|Cap\s+Slew\s+Delay\s+Time\s+Description|-+)$")


class PathError(RuntimeError):
    pass


@dataclass
class Point:
    cap: float | None
    slew: float
    delay: float
    time: float
    rising: bool
    pin: str
    cell: str

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else None

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1] if "/" in self.pin else self.pin


@dataclass
class PathReport:
    startpoint: str
    endpoint: str
    kind: str
    launch: list = field(default_factory=list)
    capture: list = field(default_factory=list)
    launch_edge: float | None = None
    capture_edge: float | None = None
    arrival: float | None = None
    required: float | None = None
    slack: float | None = None

    @property
    def capture_clock(self):
        """OpenSTA's clock arrival at the capture flop's clock pin, from its clock edge (ns)."""
        return self.capture[-1].time - self.capture_edge


def parse_paths(text, what="report"):
    """Every path of a `report_checks -format full_clock_expanded` with input pins, slews and caps.

    A line that fits none of the report's forms fails, and so does a path
    without its arrival, required time or slack.
    """
    paths, current, section = [], None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or SKIP.match(line):
            continue
        where = f"{what}:{number}"
        if line.startswith("Startpoint: "):
            if current is not None:
                paths.append(_finished(current, where))
            current, section = PathReport(line.split()[1], "", ""), "launch"
            continue
        if current is None:
            raise PathError(f"{where}: line before any path: {line!r}")
        if line.startswith("Endpoint: "):
            current.endpoint = line.split()[1]
        elif line.startswith("Path Type: "):
            current.kind = line.split()[2]
            if current.kind not in ("max", "min"):
                raise PathError(f"{where}: path type {current.kind!r}")
        elif found := EDGE.match(line):
            if found.group(4) != "rise":
                raise PathError(f"{where}: a falling clock edge is not set up by the deck")
            if section == "launch" and current.launch_edge is None:
                current.launch_edge = float(found.group(2))
            elif section == "capture" and current.capture_edge is None:
                current.capture_edge = float(found.group(2))
            else:
                raise PathError(f"{where}: a third clock edge")
        elif found := POINT.match(line):
            cap, slew, delay, time, edge, pin, cell = found.groups()
            point = Point(float(cap) if cap else None, float(slew), float(delay), float(time), edge == "^", pin, cell)
            (current.launch if section == "launch" else current.capture).append(point)
        elif STEP.match(line):
            continue
        elif found := TOTAL.match(line):
            value = abs(float(found.group(1)))
            if found.group(2) == "data arrival time" and section == "launch":
                current.arrival, section = value, "capture"
            elif found.group(2) == "data required time":
                current.required = float(found.group(1))
        elif found := SLACK.match(line):
            current.slack = float(found.group(1))
        else:
            raise PathError(f"{where}: line can't be read: {line!r}")
    if current is None:
        raise PathError(f"{what}: no path in the report")
    paths.append(_finished(current, what))
    return paths


def _finished(path, where):
    missing = [name for name in ("launch_edge", "capture_edge", "arrival", "required", "slack")
               if getattr(path, name) is None]
    if missing or not path.launch or not path.capture or path.kind not in ("max", "min"):
        raise PathError(f"{where}: the path to {path.endpoint or '?'} is cut short ({', '.join(missing) or 'points'})")
    return path


# The mapped netlist


INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+);", re.M)


def _net(name):
    return name.strip().lstrip("\\").strip()


def read_netlist(path):
    """{instance: (cell, {pin: net})}, with the nets that yosys joins by `assign` given one name."""
    text = Path(path).read_text()
    alias = {}
    for left, right in ASSIGN.findall(text):
        alias[_net(left)] = _net(right)

    def root(net):
        seen = set()
        while net in alias and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    instances = {}
    for cell, name, body in INSTANCE.findall(text):
        instances[_net(name)] = (cell, {pin: root(_net(net)) for pin, net in CONNECTION.findall(body) if net})
    if not instances:
        raise PathError(f"{path}: no cell instance")
    return instances


def loads(instances, net):
    """(instance, pin) of every input pin on a net."""
    return [(name, pin) for name, (cell, pins) in instances.items() for pin, found in pins.items()
            if found == net and pin not in ("X", "Y", "Q")]


# The deck


@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    rising_in: bool
    rising_out: bool


def stages(points):
    """Each cell that a part of a path passes, from its input point to its output point."""
    found = []
    for before, after in zip(points, points[1:]):
        if before.instance is not None and before.instance == after.instance:
            found.append(Stage(before.instance, before.cell, before.port, after.port, before.rising, after.rising))
    return found


class Kit:
    """The kit cells that a deck needs, read once a corner."""

    def __init__(self, corner):
        self.view, self.corner = corner_view(corner)
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = self.view.cell(name)
        return self.cells[name]

    def inputs(self, name):
        return [pin.name for pin in self.cell(name).pins.values() if pin.direction == "input"]

    def output(self, name):
        return next(pin.name for pin in self.cell(name).pins.values() if pin.direction == "output")


def gate_side(kit, gate_results, stage, slew, load):
    """Levels of a path gate's other inputs: a state of the group with the path's sense, the slowest one
    (the one that set the table entry nearest the path's slew and load) where there are several."""
    from .gates import timing_groups

    cell = kit.cell(stage.cell)
    function = next(pin.function for pin in cell.pins.values() if pin.direction == "output")
    sense = "positive_unate" if stage.rising_in == stage.rising_out else "negative_unate"
    groups = [group for group in timing_groups(function, kit.inputs(stage.cell))
              if group.pin == stage.pin and group.sense == sense]
    if not groups:
        raise PathError(f"{stage.instance}: {stage.cell} has no {sense} arc from {stage.pin}")
    choices = groups[0].states
    if len(choices) == 1:
        return dict(choices[0])
    return dict(choices[slowest_state(gate_results, stage, sense, slew, load, len(choices))])


def slowest_state(gate_results, stage, sense, slew, load, count):
    """Index of the state that set the delay entry nearest (slew, load) in the gate's results."""
    if gate_results is None:
        raise PathError(f"{stage.instance}: no gate results to choose among {count} states")
    results = json.loads((Path(gate_results) / f"{stage.cell}.json").read_text())
    name = "cell_rise" if stage.rising_out else "cell_fall"
    for group, table in zip(results["groups"], results["delay"]):
        if group["related_pin"] == stage.pin and group["sense"] == sense:
            i = min(range(len(table["index_1"])), key=lambda k: abs(table["index_1"][k] - slew))
            j = min(range(len(table["index_2"])), key=lambda k: abs(table["index_2"][k] - load))
            return group["states"].index(group["set_by"][name][i][j])
    raise PathError(f"{stage.cell}: the results have no {stage.pin} {sense} group")


def capacitance_side(kit, gate_results, cell, pin):
    """Levels of a fanout cell's other inputs while the pin's capacitance was measured; an input
    that the capacitance bench leaves out idles at 0 there, as here."""
    kit_cell = kit.cell(cell)
    if kit_cell.storage is not None:
        storage = storage_of(kit_cell)
        inputs = kit.inputs(cell)
        data = next(name for name in storage.read_pins(inputs) if name != storage.clock)
        side = states.side_states(storage, data, inputs)[0]
        return {name: level for name, level in side.items() if name not in (states.STORED, pin)}
    if gate_results is None:
        raise PathError(f"no gate results for the capacitance state of {cell} {pin}")
    results = json.loads((Path(gate_results) / f"{cell}.json").read_text())
    return dict(results["capacitance_sides"][pin])


@dataclass
class Deck:
    text: str
    instances: list
    measures: dict


def build_deck(path, instances, kit, gate_results, period, transition, netlists):
    """A deck of the path: its clock paths from an ideal clock source, each cell on it, every other
    pin that its nets drive, and the launch flop loaded so that Q makes the reported edge."""
    th, vdd = kit.corner.thresholds, kit.corner.vdd
    launch_cells = [point for point in path.launch if point.instance is not None]
    if not launch_cells or not launch_cells[-1].pin.endswith("/D"):
        raise PathError(f"the path to {path.endpoint} does not end at a D pin")
    clock_port = path.launch[0].pin
    if path.launch[0].instance is not None or path.capture[0].pin != clock_port:
        raise PathError(f"the path to {path.endpoint} does not start at a clock port")

    # the launch flop is the stage that leaves the clock tree
    launch_stages, capture_stages = stages(path.launch), stages(path.capture)
    flops = [stage for stage in launch_stages if stage.pin == "CLK"]
    if len(flops) != 1:
        raise PathError(f"the path to {path.endpoint} passes {len(flops)} flip-flops")
    launch = flops[0]
    capture = launch_cells[-1].instance
    if path.capture[-1].instance != capture or path.capture[-1].port != "CLK":
        raise PathError(f"the capture clock does not reach {capture}/CLK")

    # nets that the path drives, and the path's cells with the pins they take on the path
    path_nets, chosen, on_path = {clock_port}, {}, {}
    points = {point.pin: point for point in path.launch + path.capture}
    for stage in launch_stages + capture_stages:
        cell, pins = instances.get(stage.instance, (None, None))
        if cell != stage.cell:
            raise PathError(f"{stage.instance} is not a {stage.cell} in the netlist")
        path_nets.add(pins[stage.output])
        on_path.setdefault(stage.instance, set()).update({stage.pin, stage.output})
        if stage.instance in chosen:
            continue
        if stage.pin == "CLK":
            chosen[stage.instance] = {}
            continue
        out_point = points[f"{stage.instance}/{stage.output}"]
        chosen[stage.instance] = gate_side(kit, gate_results, stage, points[f"{stage.instance}/{stage.pin}"].slew * NS,
                                           (out_point.cap or 0) * 1e-12)
    chosen.setdefault(capture, {})
    on_path.setdefault(capture, set()).update({"D", "CLK"})

    # every other pin on a path net is a load of its own: a copy of its cell with the other inputs
    # where that pin's capacitance was measured
    members = {name: (name, levels, on_path[name]) for name, levels in chosen.items()}
    # the clock port is an ideal source, in OpenSTA as here, so its own loads change nothing
    for net in sorted(path_nets - {clock_port}):
        for name, pin in loads(instances, net):
            if name in chosen and pin in on_path[name]:
                continue
            cell = instances[name][0]
            others = {other: 0 for other in kit.inputs(cell) if other != pin}
            others.update(capacitance_side(kit, gate_results, cell, pin))
            others.pop(pin, None)
            members[f"{name}__{pin}"] = (name, others, {pin})
    if len(members) > CELL_LIMIT:
        raise PathError(f"the deck of the path to {path.endpoint} needs {len(members)} cells, over {CELL_LIMIT}")

    # timing of the clock source and the launch flop's data
    ramp = th.ramp(transition * NS, True)
    first = 1 * NS
    gap = max(4 * NS, 2 * path.arrival * NS)
    launch_at = first + gap
    capture_at = launch_at + (period * NS if path.kind == "max" else 0.0)
    stop = capture_at + max(4 * NS, 2 * path.arrival * NS)
    high = period * NS / 2
    clock = [(0.0, 0.0)]
    for edge in sorted({first, launch_at, capture_at}):
        start = edge - th.input_rise * ramp
        clock += [(start, 0.0), (start + ramp, vdd), (start + high, vdd), (start + high + ramp, 0.0)]
    old = 0.0 if path.launch[[p.pin for p in path.launch].index(f"{launch.instance}/Q")].rising else vdd
    data_switch = first + gap / 2 + ramp
    launch_data = [(0.0, old), (data_switch, old), (data_switch + ramp, vdd - old)]

    lines, sources = [], []
    for member, (name, levels, connected) in members.items():
        cell, pins = instances[name]
        ports = []
        for port in _ports(netlists, cell):
            net = pins.get(port)
            if port in SUPPLIES:
                ports.append(SUPPLIES[port])
            elif name == launch.instance and port == "D" and member == name:
                ports.append("launch_d")
            elif port in connected and net in path_nets:
                ports.append(_node(net))
            elif port in levels:
                tie = f"tie_{_node(member)}_{port.lower()}"
                sources.append(f"v{tie} {tie} 0 {levels[port] * vdd:.6g}")
                ports.append(tie)
            elif port == kit.output(cell):
                ports.append(f"open_{_node(member)}_{port.lower()}")
            else:
                raise PathError(f"{name}/{port} of {cell} has no level in the deck")
        lines.append(f"x{_node(member)} {' '.join(ports)} {cell}")

    endpoint_net = _node(instances[capture][1]["D"])
    capture_clock = _node(instances[capture][1]["CLK"])
    data_rising = launch_cells[-1].rising
    # each crossing is looked for from the start of its source edge's ramp
    measures = {"arrival": (endpoint_net, data_rising, launch_at), "clock": (capture_clock, True, capture_at)}
    opening = th.input_rise * ramp
    template = jinja2.Template((ROOT / "decks" / "path.sp").read_text(), undefined=jinja2.StrictUndefined)
    text = template.render(
        endpoint=path.endpoint, kind=path.kind, corner=kit.corner.name, models=models(),
        section=kit.corner.section, netlists=[netlists / f"{cell}.spice" for cell in
                                             sorted({instances[name][0] for name, _, _ in members.values()})],
        temperature=kit.corner.temperature, vdd=vdd, clock_node=_node(clock_port),
        clock=" ".join(f"{time:.6g} {level:.6g}" for time, level in clock),
        launch_data=" ".join(f"{time:.6g} {level:.6g}" for time, level in launch_data),
        sources=sources, cells=lines, stop=stop, threshold=vdd * th.output_rise,
        measures=[{"name": name, "node": node, "edge": "RISE" if rising else "FALL", "after": after - opening}
                  for name, (node, rising, after) in measures.items()])
    return Deck(text, sorted(members), {name: after for name, (_, _, after) in measures.items()})


def _ports(netlists, cell):
    path = Path(netlists) / f"{cell}.spice"
    if not path.is_file():
        raise PathError(f"{path}: the netlist of {cell} is missing")
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", path.read_text(), re.M | re.I)
    if not found:
        raise PathError(f"{path}: no .subckt {cell}")
    return found.group(1).split()


def _node(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


# Running and judging


def run_deck(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.sp").write_text(deck.text)
    try:
        run = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=NGSPICE_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PathError(f"ngspice did not run {folder}/path.sp: {error}") from None
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    found = {}
    for line in run.stdout.splitlines():
        if line.startswith("result "):
            parts = line.split()
            if len(parts) != 3:
                raise PathError(f"{folder}/ngspice.log: line can't be read: {line!r}")
            try:
                found[parts[1]] = float(parts[2])
            except ValueError:
                raise PathError(f"{folder}/ngspice.log: {parts[1]} was not measured: {parts[2]!r}") from None
    if run.returncode != 0 or set(found) != set(deck.measures):
        raise PathError(f"{folder}/path.sp: ngspice exit {run.returncode}, measured {sorted(found)}")
    return {name: (found[name] - deck.measures[name]) / NS for name in deck.measures}


def judge(path, measured, bound_pct=BOUND_PCT):
    """Both arrivals against OpenSTA's, each within bound_pct of the path's data arrival."""
    limit = bound_pct / 100 * path.arrival
    errors = {"arrival": measured["arrival"] - path.arrival, "clock": measured["clock"] - path.capture_clock}
    worst = max(abs(value) for value in errors.values())
    return {"endpoint": path.endpoint, "kind": path.kind, "sta_arrival": path.arrival,
            "deck_arrival": measured["arrival"], "sta_clock": path.capture_clock, "deck_clock": measured["clock"],
            "errors": errors, "error_pct": 100 * worst / path.arrival, "limit": limit, "passed": worst <= limit}


def corner_paths(corner, slack_folder, netlist, gate_results, out, netlists=ROOT / "netlists"):
    """The worst setup and hold paths of one corner's slack run, each rebuilt and judged."""
    record = json.loads((Path(slack_folder) / "slack.json").read_text())
    instances = read_netlist(netlist)
    kit = Kit(corner)
    period, transition = design_settings(corner)
    report = {"corner": corner, "paths": []}
    for check, kind in (("setup", "max"), ("hold", "min")):
        method = record["checks"][check]["reference"] or next(iter(record["libraries"]))
        text = (Path(slack_folder) / method / f"paths_{kind}.txt").read_text()
        path = parse_paths(text, f"{slack_folder}/{method}/paths_{kind}.txt")[0]
        deck = build_deck(path, instances, kit, gate_results, period, transition, Path(netlists))
        measured = run_deck(deck, Path(out) / check)
        verdict = judge(path, measured)
        verdict.update({"check": check, "method": method, "cells": deck.instances,
                        "register": instances[path.endpoint][1].get("Q", ""),
                        "stages": [f"{point.pin} {'^' if point.rising else 'v'}" for point in path.launch]})
        report["paths"].append(verdict)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "paths.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report


def design_settings(corner):
    """The corner's clock period and the input transition, as design/sta.tcl sets them (ns)."""
    text = (ROOT / "design" / "sta.tcl").read_text()
    periods = re.search(r"set periods \{(.*?)\}", text, re.S)
    transition = re.search(r"^set transition (\S+)$", text, re.M)
    if not periods or not transition:
        raise PathError("design/sta.tcl sets no periods or transition")
    table = dict(zip(periods.group(1).split()[::2], periods.group(1).split()[1::2]))
    if corner not in table:
        raise PathError(f"design/sta.tcl has no period at {corner}")
    return float(table[corner]), float(transition.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.paths")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--slack", required=True, help="the corner's slack folder")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--gates", required=True, help="the corner's gate results folder")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        report = corner_paths(args.corner, args.slack, args.netlist, args.gates, args.out)
    except (PathError, OSError, ValueError, KeyError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 1
    failed = False
    for item in report["paths"]:
        print(f"{args.corner} {item['check']}: {item['endpoint']} arrival {item['deck_arrival']:.4f} ns against "
              f"{item['sta_arrival']:.4f}, clock {item['deck_clock']:.4f} against {item['sta_clock']:.4f}, "
              f"{item['error_pct']:.1f}% of the path ({'within' if item['passed'] else 'over'} {BOUND_PCT:g}%)")
        failed |= not item["passed"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
