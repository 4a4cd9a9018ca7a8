"""Reader for the sky130_fd_sc_hd Liberty files of the PDK."""

import os
import re
import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np

LIBRARY = "sky130_fd_sc_hd"
CONFIG = Path(__file__).resolve().parent.parent / "config" / "corners.toml"

UNIT_BASES = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "f",
}
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
)
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STORAGE_KEYS = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    number: float
    symbol: str
    scale: float  # SI value of one unit


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass(frozen=True)
class Header:
    path: Path
    units: dict[str, Unit]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: OperatingConditions
    voltage_map: dict[str, float]
    templates: dict[str, tuple[str, ...]]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    clock: bool
    max_capacitance: float | None
    max_transition: float | None
    related_power_pin: str | None
    related_ground_pin: str | None


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass(frozen=True)
class Storage:
    kind: str
    variables: tuple[str, ...]
    attributes: dict[str, str]


@dataclass(frozen=True)
class DelayRange:
    transition: tuple[float, float]
    load: tuple[float, float]


@dataclass(frozen=True)
class ConstraintRange:
    related: tuple[float, float]
    constrained: tuple[float, float]


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    storage: Storage | None
    pins: dict[str, Pin]
    pg_pins: dict[str, PgPin]
    delay_ranges: dict[str, DelayRange]
    constraint_ranges: dict[str, ConstraintRange]


class ConstraintTable(NamedTuple):
    timing_type: str
    edge: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    variables: tuple[str, ...]


class DelayTable(NamedTuple):
    related_pin: str
    timing_type: str
    name: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    kit_path: Path
    header: Header

    def cell(self, name):
        return read_cell(self.kit_path, name)

    def constraint_tables(self, cell, pin):
        return constraint_tables(self.kit_path, cell, pin)

    def delay_tables(self, cell, pin):
        return delay_tables(self.kit_path, cell, pin)


def kit_root(library=LIBRARY):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set, so the sky130 Liberty files cannot be found")
    root = Path(pdk) / "sky130A" / "libs.ref" / library / "lib"
    if not root.is_dir():
        raise KitError(f"no Liberty files for library {library}: {root} does not exist")
    return root


# Text cutting

_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.M)


def group_end(text, brace):
    """Return the index just past the brace that closes the one at `brace`."""
    depth = 0
    for match in _TOKEN.finditer(text, brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError("unbalanced braces")


@lru_cache(maxsize=8)
def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None


def _parse(text, path):
    # The parser pulls in sympy, which costs half a second, so it is loaded
    # on the first parse to keep the command-line refusals quick.
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: Liberty syntax error: {error}") from None


@lru_cache(maxsize=None)
def _header_group(path):
    text = _text(path)
    first = _FIRST_CELL.search(text)
    return _parse(text[: first.start()] + "\n}\n" if first else text, path)


@lru_cache(maxsize=None)
def _cell_group(path, name):
    text = _text(path)
    head = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text, re.M)
    if not head:
        raise KitError(f"{path}: no cell {name}")
    body = text[head.start() : group_end(text, head.end() - 1)]
    return _parse("library (cut) {\n" + body + "\n}\n", path).get_group("cell")


# Attribute access


def _string(value):
    return value if isinstance(value, str) else getattr(value, "value", None)


def _required(group, name, path):
    values = group.get_attributes(name)
    if len(values) != 1:
        where = f"{group.group_name} {_string(group.args[0])}" if group.args else group.group_name
        problem = "missing" if not values else "given more than once"
        raise KitError(f"{path}: attribute {name} of {where} is {problem}")
    return values[0]


def _number(group, name, path):
    value = _required(group, name, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: attribute {name} is not a number: {value}")
    return float(value)


def _name(group, name, path):
    value = _string(_required(group, name, path))
    if not isinstance(value, str):
        raise KitError(f"{path}: attribute {name} is not a string")
    return value


def _unit(group, name, path):
    value = _required(group, name, path)
    if name == "capacitive_load_unit":
        if not (isinstance(value, list) and len(value) == 2 and isinstance(value[0], (int, float))):
            raise KitError(f"{path}: attribute {name} cannot be read: {value}")
        number, symbol = float(value[0]), _string(value[1]) or ""
    else:
        match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", _string(value) or "")
        if not match:
            raise KitError(f"{path}: attribute {name} cannot be read: {value}")
        number, symbol = float(match.group(1)), match.group(2)

    base = UNIT_BASES[name]
    prefix = symbol[: -len(base)] if symbol.lower().endswith(base.lower()) else None
    if prefix not in PREFIXES:
        raise KitError(f"{path}: attribute {name} has an unknown unit: {symbol}")
    return Unit(number, symbol, number * PREFIXES[prefix])


# Header


def read_header(path):
    path = Path(path)
    return _read_header(path)


@lru_cache(maxsize=None)
def _read_header(path):
    library = _header_group(path)
    units = {name: _unit(library, name, path) for name in UNIT_BASES}
    thresholds = {name: _number(library, name, path) for name in THRESHOLDS}

    default = _name(library, "default_operating_conditions", path)
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        raise KitError(f"{path}: operating_conditions {default} is missing")
    conditions = OperatingConditions(
        default, *(_number(groups[0], key, path) for key in ("process", "voltage", "temperature"))
    )

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not (len(entry) == 2 and isinstance(entry[1], (int, float))):
            raise KitError(f"{path}: attribute voltage_map cannot be read: {entry}")
        voltage_map[_string(entry[0])] = float(entry[1])
    if not voltage_map:
        raise KitError(f"{path}: attribute voltage_map is missing")

    templates = {}
    for template in library.get_groups("lu_table_template"):
        names = [f"variable_{i}" for i in (1, 2, 3) if f"variable_{i}" in template]
        templates[_string(template.args[0])] = tuple(_name(template, key, path) for key in names)

    return Header(
        path=path,
        units=units,
        thresholds=thresholds,
        slew_derate_from_library=_number(library, "slew_derate_from_library", path),
        nom_process=_number(library, "nom_process", path),
        nom_voltage=_number(library, "nom_voltage", path),
        nom_temperature=_number(library, "nom_temperature", path),
        operating_conditions=conditions,
        voltage_map=voltage_map,
        templates=templates,
    )


def check_agree(headers):
    """Raise KitError unless every header has the same units and thresholds."""
    headers = list(headers)
    first = headers[0] if headers else None
    for other in headers[1:]:
        pairs = [(name, first.units[name], other.units[name]) for name in UNIT_BASES]
        pairs += [(name, first.thresholds[name], other.thresholds[name]) for name in THRESHOLDS]
        pairs.append(("slew_derate_from_library", first.slew_derate_from_library, other.slew_derate_from_library))
        for name, mine, theirs in pairs:
            if mine != theirs:
                raise KitError(f"{name} differs: {mine} in {first.path}, {theirs} in {other.path}")


# Cell


def _axes(table, header, path):
    """Return {variable: index in SI} for one table, named by its template."""
    variables = header.templates.get(_string(table.args[0]) if table.args else None)
    if variables is None:
        raise KitError(f"{path}: {table.group_name} uses an unknown template")
    time = header.units["time_unit"].scale
    capacitance = header.units["capacitive_load_unit"].scale
    axes = {}
    for i, variable in enumerate(variables, 1):
        key = f"index_{i}"
        if key not in table:
            raise KitError(f"{path}: {table.group_name} has no {key}")
        scale = capacitance if variable.endswith("capacitance") else time
        axes[variable] = table.get_array(key).ravel() * scale
    return axes


def _span(arrays):
    values = np.concatenate(arrays)
    return float(values.min()), float(values.max())


def _pin(group, header, path):
    def optional(key, kind=None):
        if key not in group:
            return None
        if kind:
            return _number(group, key, path) * header.units[kind].scale
        return _name(group, key, path)

    return Pin(
        name=_string(group.args[0]),
        direction=_name(group, "direction", path),
        function=optional("function"),
        clock=optional("clock") == "true",
        max_capacitance=optional("max_capacitance", "capacitive_load_unit"),
        max_transition=optional("max_transition", "time_unit"),
        related_power_pin=optional("related_power_pin"),
        related_ground_pin=optional("related_ground_pin"),
    )


def read_cell(path, name):
    path = Path(path)
    return _read_cell(path, name)


@lru_cache(maxsize=None)
def _read_cell(path, name):
    header = read_header(path)
    cell = _cell_group(path, name)

    storage = None
    for kind, keys in STORAGE_KEYS.items():
        for group in cell.get_groups(kind):
            attributes = {key: _name(group, key, path) for key in keys if key in group}
            storage = Storage(kind, tuple(_string(arg) for arg in group.args), attributes)

    pg_pins = {}
    for group in cell.get_groups("pg_pin"):
        pin = PgPin(_string(group.args[0]), _name(group, "pg_type", path), _name(group, "voltage_name", path))
        pg_pins[pin.name] = pin

    pins, delay_ranges, constraint_ranges = {}, {}, {}
    for group in cell.get_groups("pin"):
        pin = _pin(group, header, path)
        pins[pin.name] = pin

        transitions, loads, related, constrained = [], [], [], []
        for timing in group.get_groups("timing"):
            kind = _string(timing.get("timing_type"))
            for table in timing.groups:
                if table.group_name in DELAY_TABLES:
                    axes = _axes(table, header, path)
                    transitions.append(axes["input_net_transition"])
                    loads.append(axes["total_output_net_capacitance"])
                elif kind in CONSTRAINT_TYPES and table.group_name in ("rise_constraint", "fall_constraint"):
                    axes = _axes(table, header, path)
                    related.append(axes["related_pin_transition"])
                    constrained.append(axes["constrained_pin_transition"])
        if transitions:
            delay_ranges[pin.name] = DelayRange(_span(transitions), _span(loads))
        if related:
            constraint_ranges[pin.name] = ConstraintRange(_span(related), _span(constrained))

    return KitCell(
        name=name,
        area=_number(cell, "area", path),
        storage=storage,
        pins=pins,
        pg_pins=pg_pins,
        delay_ranges=delay_ranges,
        constraint_ranges=constraint_ranges,
    )


def _timings(path, cell_name, pin_name):
    path = Path(path)
    header = read_header(path)
    pin = _cell_group(path, cell_name).get_groups("pin", pin_name)
    if not pin:
        raise KitError(f"{path}: cell {cell_name} has no pin {pin_name}")
    return path, header, header.units["time_unit"].scale, pin[0].get_groups("timing")


def _values(table, shape, time, what):
    try:
        return table.get_array("values").reshape(*shape) * time
    except (KeyError, ValueError, TypeError) as error:
        raise KitError(f"{what} values cannot be read: {error}") from None


def constraint_tables(path, cell_name, pin_name):
    """Return the kit's setup and hold tables of one pin, in seconds.

    These are for comparison with our own results only and are never
    written into a library of ours.
    """
    path, header, time, timings = _timings(path, cell_name, pin_name)
    tables = []
    for timing in timings:
        kind = _string(timing.get("timing_type"))
        if kind not in CONSTRAINT_TYPES:
            continue
        for edge in ("rise", "fall"):
            for table in timing.get_groups(f"{edge}_constraint"):
                axes = _axes(table, header, path)
                variables = header.templates[_string(table.args[0])]
                index_1, index_2 = (axes[variable] for variable in variables)
                values = _values(table, (len(index_1), len(index_2)), time,
                                 f"{path}: {cell_name} {pin_name} {kind} {edge}_constraint")
                tables.append(ConstraintTable(kind, edge, index_1, index_2, values, variables))
    return tables


def delay_tables(path, cell_name, pin_name):
    """Return the kit's delay and slew tables of one output pin, in seconds and farads.

    index_1 is always the input transition and index_2 the load, whatever the
    template's order. As with the constraint tables, they are for comparison only.
    """
    path, header, time, timings = _timings(path, cell_name, pin_name)
    tables = []
    for timing in timings:
        related = _string(timing.get("related_pin"))
        kind = _string(timing.get("timing_type")) if "timing_type" in timing else "combinational"
        for name in DELAY_TABLES:
            for table in timing.get_groups(name):
                axes = _axes(table, header, path)
                variables = header.templates[_string(table.args[0])]
                values = _values(table, tuple(len(axes[v]) for v in variables), time,
                                 f"{path}: {cell_name} {pin_name} {name}")
                if variables == ("total_output_net_capacitance", "input_net_transition"):
                    values = values.T
                elif variables != ("input_net_transition", "total_output_net_capacitance"):
                    raise KitError(f"{path}: {cell_name} {pin_name} {name} has axes {variables}")
                tables.append(DelayTable(related, kind, name, axes["input_net_transition"],
                                         axes["total_output_net_capacitance"], values))
    return tables


def timing_senses(path, cell_name, pin_name):
    """(related_pin, timing_sense) of each timing group of one pin, for comparing structure only."""
    _, _, _, timings = _timings(path, cell_name, pin_name)
    return [(_string(timing.get("related_pin")),
             _string(timing.get("timing_sense")) if "timing_sense" in timing else None)
            for timing in timings]


# Corners


def load_corner(name, config=CONFIG, library=LIBRARY):
    with open(config, "rb") as file:
        corners = tomllib.load(file)
    if name not in corners:
        raise KitError(f"{config}: no corner {name}")
    entry = corners[name]
    root = kit_root(library)

    # every kit corner's units and thresholds must agree, so a 125 C corner can take them from one
    try:
        kit_paths = {corner: root / other["kit_lib"] for corner, other in corners.items() if "kit_lib" in other}
    except TypeError as error:
        raise KitError(f"{config}: a kit_lib is garbled: {error}") from None
    for corner, path in kit_paths.items():
        if not path.is_file():
            raise KitError(f"{config}: corner {corner}: kit library {path} is missing")
    check_agree(read_header(path) for path in kit_paths.values())

    try:
        if "kit_lib" in entry:
            path = root / entry["kit_lib"]
            return Corner(name, entry["models"], path, read_header(path))

        # A 125 C corner keeps the source file's units and ranges but must
        # state its own conditions, so the rails are moved to its voltage.
        if "ranges_from" not in entry:
            raise KitError(f"{config}: corner {name} has neither a kit_lib nor a ranges_from corner")
        source = entry["ranges_from"]
        if source not in kit_paths:
            known = "is not a corner" if source not in corners else "has no kit library"
            raise KitError(f"{config}: corner {name} takes its index ranges from {source}, "
                           f"which {known} of this file")
        path = kit_paths[source]
        base = read_header(path)
        conditions = OperatingConditions(
            name, float(entry["process"]), float(entry["voltage"]), float(entry["temperature"])
        )
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{config}: corner {name} is incomplete or garbled: {error}") from None

    header = replace(
        base,
        nom_process=conditions.process,
        nom_voltage=conditions.voltage,
        nom_temperature=conditions.temperature,
        operating_conditions=conditions,
        voltage_map={rail: conditions.voltage if volts else 0.0 for rail, volts in base.voltage_map.items()},
    )
    return Corner(name, entry["models"], path, header)
