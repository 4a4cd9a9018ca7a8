"""Liberty writer and merger for our characterisation results."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from . import kit

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
DELAY_TABLES = kit.DELAY_TABLES
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# Constraint axes follow "Timing abstraction of custom macros", section 2.1.
# The kit's own vio templates use the opposite order, which is legal Liberty.
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


class ResultsError(LibertyError):
    pass


def number(value):
    return f"{value:.8g}"


# Results checking


def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ResultsError(f"{where}: missing key {key}")
    return mapping[key]


def _text(mapping, key, where):
    value = _need(mapping, key, where)
    if not isinstance(value, str) or not value:
        raise ResultsError(f"{where}: {key} is not a name: {value!r}")
    return value


def _mapping(mapping, key, where):
    value = _need(mapping, key, where)
    if not isinstance(value, dict):
        raise ResultsError(f"{where}: {key} is not a mapping")
    return value


def _list(mapping, key, where):
    value = _need(mapping, key, where)
    if not isinstance(value, list):
        raise ResultsError(f"{where}: {key} is not a list")
    return value


def _float(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where}: not a finite number: {value!r}")
    return float(value)


def _vector(value, where):
    if not isinstance(value, list) or not value:
        raise ResultsError(f"{where}: not a list of numbers: {value!r}")
    return [_float(item, where) for item in value]


def _matrix(value, rows, columns, where):
    if not isinstance(value, list) or len(value) != rows:
        raise ResultsError(f"{where}: expected {rows} rows of {columns}")
    matrix = [_vector(row, where) for row in value]
    if any(len(row) != columns for row in matrix):
        raise ResultsError(f"{where}: expected {rows} rows of {columns}")
    return matrix


def check_results(results, where="results"):
    """Return a checked copy of a results dictionary, or raise ResultsError."""
    checked = {key: _text(results, key, where) for key in ("cell", "corner", "method")}

    checked["capacitance"] = {}
    for pin, edges in _mapping(results, "capacitance", where).items():
        checked["capacitance"][pin] = {
            edge: _float(_need(edges, edge, f"{where} capacitance {pin}"), f"{where} capacitance {pin} {edge}")
            for edge in ("rise", "fall")
        }

    checked["delay"] = []
    for group in _list(results, "delay", where):
        label = f"{where} delay {group.get('pin') if isinstance(group, dict) else group}"
        entry = {key: _text(group, key, label) for key in ("pin", "related_pin", "timing_type", "timing_sense")}
        entry["when"] = _text(group, "when", label) if "when" in group else None
        index_1 = _vector(_need(group, "index_1", label), f"{label} index_1")
        index_2 = _vector(_need(group, "index_2", label), f"{label} index_2")
        entry["tables"] = {
            name: (index_1, index_2, _matrix(group[name], len(index_1), len(index_2), f"{label} {name}"))
            for name in DELAY_TABLES
            if name in group
        }
        checked["delay"].append(entry)

    checked["constraints"] = []
    for group in _list(results, "constraints", where):
        label = f"{where} constraint {group.get('pin') if isinstance(group, dict) else group}"
        entry = {key: _text(group, key, label) for key in ("pin", "related_pin", "timing_type")}
        entry["tables"] = {}
        for name in CONSTRAINT_TABLES:
            if name in group:
                table = group[name]
                index_1 = _vector(_need(table, "index_1", f"{label} {name}"), f"{label} {name} index_1")
                index_2 = _vector(_need(table, "index_2", f"{label} {name}"), f"{label} {name} index_2")
                values = _matrix(_need(table, "values", f"{label} {name}"), len(index_1), len(index_2), f"{label} {name}")
                entry["tables"][name] = (index_1, index_2, values)
        checked["constraints"].append(entry)

    checked["left_out"] = [
        f"{_text(item, 'item', where)} ({_text(item, 'reason', where)})" for item in _list(results, "left_out", where)
    ]
    return checked


def load_results(path):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    return check_results(results, str(path))


# Writing


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        undefined=jinja2.StrictUndefined,
    )


def _template_name(kind, index_1, index_2):
    return f"{kind}_{len(index_1)}x{len(index_2)}"


def _table(name, kind, axes, scales, value_scale):
    index_1, index_2, values = axes
    rows = [", ".join(number(value / value_scale) for value in row) for row in values]
    return {
        "name": name,
        "template": _template_name(kind, index_1, index_2),
        "index_1": ", ".join(number(value / scales[0]) for value in index_1),
        "index_2": ", ".join(number(value / scales[1]) for value in index_2),
        "rows": ", \\\n            ".join(f'"{row}"' for row in rows),
    }


def _rail_voltage(pg_pin, voltage):
    grounded = "ground" in pg_pin.pg_type or pg_pin.pg_type == "pwell"
    return 0.0 if grounded else voltage


def write_cell(results, corner, kit_cell, out_path):
    """Write one cell's results as a complete one-cell library in the kit's units."""
    if isinstance(results, (str, Path)):
        source = str(results)
        results = load_results(results)
    else:
        results = check_results(results)
        source = f"build/results/{results['method']}/{results['corner']}/{results['cell']}.json"
    if results["corner"] != corner.name or results["cell"] != kit_cell.name:
        raise ResultsError(
            f"{source}: results are for {results['cell']} at {results['corner']}, "
            f"not {kit_cell.name} at {corner.name}"
        )

    header = corner.header
    time = header.units["time_unit"].scale
    capacitance = header.units["capacitive_load_unit"].scale
    templates = {}
    timings = {pin: [] for pin in kit_cell.pins}

    def place(group, tables):
        for pin in (group["pin"], group["related_pin"]):
            if pin not in kit_cell.pins:
                raise ResultsError(f"{source}: {kit_cell.name} has no pin {pin}")
        if tables:
            timings[group["pin"]].append({**group, "tables": tables})

    # Delay groups
    for group in results["delay"]:
        tables = []
        for name, axes in group["tables"].items():
            tables.append(_table(name, "delay", axes, (time, capacitance), time))
            templates[tables[-1]["template"]] = DELAY_AXES, axes
        place(group, tables)

    # Setup and hold groups
    for group in results["constraints"]:
        tables = []
        for name, axes in group["tables"].items():
            tables.append(_table(name, "constraint", axes, (time, time), time))
            templates[tables[-1]["template"]] = CONSTRAINT_AXES, axes
        place({**group, "timing_sense": None, "when": None}, tables)

    # Pins
    pins = []
    for pin in kit_cell.pins.values():
        entry = {
            "name": pin.name,
            "direction": pin.direction,
            "clock": pin.clock,
            "function": pin.function,
            "capacitance": None,
            "max_capacitance": None,
            "related_power_pin": pin.related_power_pin,
            "related_ground_pin": pin.related_ground_pin,
            "timings": timings[pin.name],
        }
        if pin.direction in ("input", "inout"):
            if pin.name not in results["capacitance"]:
                raise ResultsError(f"{source}: no capacitance for pin {pin.name}")
            rise, fall = (results["capacitance"][pin.name][edge] for edge in ("rise", "fall"))
            entry["capacitance"] = {
                "mean": number((rise + fall) / 2 / capacitance),
                "rise": number(rise / capacitance),
                "fall": number(fall / capacitance),
            }
        if pin.direction in ("output", "inout") and pin.max_capacitance is not None:
            entry["max_capacitance"] = number(pin.max_capacitance / capacitance)
        pins.append(entry)

    environment = _environment()
    cell_text = environment.get_template("cell.lib.j2").render(
        name=kit_cell.name,
        area=number(kit_cell.area),
        left_out=[item.replace("*/", "* /") for item in results["left_out"]],
        storage=kit_cell.storage,
        pg_pins=list(kit_cell.pg_pins.values()),
        pins=pins,
    )

    conditions = header.operating_conditions
    library_text = environment.get_template("header.lib.j2").render(
        source=source,
        name=f"ulholdcontour_{results['method']}_{corner.name}",
        units=[
            {"name": name, "text": f"{number(unit.number)}{unit.symbol}"}
            for name, unit in header.units.items()
            if name != "capacitive_load_unit"
        ],
        capacitance_unit={
            "number": number(header.units["capacitive_load_unit"].number),
            "symbol": header.units["capacitive_load_unit"].symbol,
        },
        thresholds=[{"name": name, "value": number(value)} for name, value in header.thresholds.items()],
        slew_derate=number(header.slew_derate_from_library),
        conditions={
            "name": conditions.name,
            "process": number(conditions.process),
            "voltage": number(conditions.voltage),
            "temperature": number(conditions.temperature),
        },
        voltage_map=[
            {"name": pg_pin.voltage_name, "voltage": number(_rail_voltage(pg_pin, conditions.voltage))}
            for pg_pin in kit_cell.pg_pins.values()
        ],
        templates=[
            {
                "name": name,
                "variables": variables,
                "indices": [", ".join(str(i + 1) for i in range(len(axis))) for axis in axes[:2]],
            }
            for name, (variables, axes) in sorted(templates.items())
        ],
        cells=[cell_text],
    )

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(library_text)
    return out_path


# Merging

_LIBRARY = re.compile(r"^\s*library\s*\(", re.M)
_GROUP = re.compile(r'^[ \t]*(lu_table_template|cell)\s*\(\s*"?([^")]*)"?\s*\)\s*\{', re.M)


def _lines(text):
    return [line.rstrip() for line in text.splitlines() if line.strip()]


def _split(path):
    """Cut one of our libraries into header lines, templates and cells."""
    text = Path(path).read_text()
    start = _LIBRARY.search(text)
    if not start:
        raise LibertyError(f"{path}: no library group")
    brace = text.index("{", start.start())
    end = kit.group_end(text, brace)
    head = text[start.start() : brace + 1].strip()
    body = text[brace + 1 : end - 1]

    header, templates, cells = [head], {}, {}
    position = 0
    for match in _GROUP.finditer(body):
        if match.start() < position:
            continue
        close = kit.group_end(body, match.end() - 1)
        header += _lines(body[position : match.start()])
        kind, name = match.groups()
        group = body[match.start() : close]
        if kind == "cell" and name in cells:
            raise LibertyError(f"{path}: cell {name} appears twice")
        (templates if kind == "lu_table_template" else cells)[name] = group
        position = close
    header += _lines(body[position:])
    return header, templates, cells


def merge(parts, out_path):
    """Merge one-cell libraries of one method and corner under one header."""
    parts = [Path(part) for part in parts]
    if not parts:
        raise LibertyError("nothing to merge")

    header, templates, cells = None, {}, {}
    for part in parts:
        part_header, part_templates, part_cells = _split(part)
        if header is None:
            header = part_header
        elif part_header != header:
            difference = next(
                (f"{mine!r} against {theirs!r}" for mine, theirs in zip(header, part_header) if mine != theirs),
                "a different number of lines",
            )
            raise LibertyError(f"{part}: header differs from {parts[0]}: {difference}")

        for name, text in part_templates.items():
            if name in templates and _lines(templates[name]) != _lines(text):
                raise LibertyError(f"{part}: template {name} differs from an earlier part")
            templates[name] = text
        for name, text in part_cells.items():
            if name in cells:
                raise LibertyError(f"{part}: cell {name} is already in an earlier part")
            cells[name] = text

    names = ", ".join(part.name for part in parts)
    text = "\n".join(
        [f"/* Generated by ulholdcontour.liberty by merging {names}. Do not edit by hand. */"]
        + header
        + [templates[name].rstrip() for name in sorted(templates)]
        + [cells[name].rstrip() for name in cells]
        + ["}", ""]
    )
    try:
        parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"merged library does not parse: {error}") from None

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


# Command line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write one results file as a one-cell library")
    write.add_argument("results")
    write.add_argument("out")
    join = commands.add_parser("merge", help="merge one-cell libraries of one method and corner")
    join.add_argument("out")
    join.add_argument("parts", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            results = load_results(arguments.results)
            corner = kit.load_corner(results["corner"])
            write_cell(arguments.results, corner, corner.cell(results["cell"]), arguments.out)
        else:
            merge(arguments.parts, arguments.out)
    except (LibertyError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
