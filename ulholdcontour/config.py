"""Project settings, kit corners and netlists, shared by the characteriser and the replay."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, states, waveform

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
BUILD = Path(os.environ.get("ULHC_BUILD", ROOT / "build"))


class ConfigError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    thresholds: waveform.Thresholds
    # seconds that the far setup and hold lie beyond the half ramps of both edges
    far_margin: float


def config(name):
    with open(CONFIG / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise kit.KitError("PDK_ROOT is not set")

    # ULHC_MODELS=ngspice picks the older per-corner models for the model probe. Their runs
    # must never reach a library, so they are refused in the product's build folder.
    folder = os.environ.get("ULHC_MODELS", "combined")
    if folder not in ("combined", "ngspice"):
        raise kit.KitError(f"ULHC_MODELS={folder!r}: the models are combined or ngspice")
    if folder != "combined" and BUILD.resolve() == (ROOT / "build").resolve():
        raise kit.KitError(f"ULHC_MODELS={folder} needs a build folder of its own (ULHC_BUILD)")
    path = Path(root) / "sky130A" / "libs.tech" / folder / "sky130.lib.spice"
    if not path.exists():
        raise kit.KitError(f"{path} is missing")
    return path


def corner_view(name, library=kit.LIBRARY):
    view = kit.load_corner(name, library=library)
    header = view.header
    t = header.thresholds
    thresholds = waveform.Thresholds(
        t["input_threshold_pct_rise"] / 100, t["input_threshold_pct_fall"] / 100,
        t["output_threshold_pct_rise"] / 100, t["output_threshold_pct_fall"] / 100,
        t["slew_lower_threshold_pct_rise"] / 100, t["slew_upper_threshold_pct_rise"] / 100,
        t["slew_lower_threshold_pct_fall"] / 100, t["slew_upper_threshold_pct_fall"] / 100,
        header.slew_derate_from_library)
    conditions = header.operating_conditions
    return view, Corner(name, view.models, conditions.voltage, conditions.temperature, thresholds,
                        far_margin(name))


def far_margin(name):
    """The far values' margin in seconds: the corner's far_margin_ns, else the search section's."""
    value = config("corners")[name].get("far_margin_ns", config("grids")["search"].get("far_margin_ns"))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ConfigError(f"corner {name}: far_margin_ns {value!r} is not a positive number")
    return value * 1e-9


def netlist(cell, source):
    path = Path(source) / f"{cell}.spice"
    if not path.is_file():
        raise ConfigError(f"{path}: netlist is missing")
    return path


def cell_config(cell):
    cells = config("cells")
    if cell not in cells:
        raise ConfigError(f"{cell} is not in config/cells.toml")
    return cells[cell]


def storage_of(kit_cell):
    return states.Storage.from_kit(kit_cell.storage)


def kit_inputs(kit_cell):
    return [pin.name for pin in kit_cell.pins.values() if pin.direction == "input"]


def least_load(kit_cell, output):
    return kit_cell.delay_ranges[output].load[0]
