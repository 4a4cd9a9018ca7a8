import re
from pathlib import Path

import numpy as np
import pytest

from ulholdcontour import kit

CASES = Path(__file__).parent / "cases"
SMALL_HEADER = CASES / "kit_header.lib"
DFF = "sky130_fd_sc_hd__dfxtp_1"


def variant(tmp_path, name, edit):
    path = tmp_path / f"{name}.lib"
    path.write_text(edit(SMALL_HEADER.read_text()))
    return path


def without(attribute):
    line = re.compile(rf"^\s*{attribute}\s*[:(].*\n", re.M)
    return lambda text: line.sub("", text)


# Kit corners


def test_typical_header():
    header = kit.load_corner("tt_025C_1v80").header
    assert header.units["time_unit"].scale == pytest.approx(1e-9)
    assert header.units["capacitive_load_unit"].scale == pytest.approx(1e-12)
    assert header.units["voltage_unit"].scale == 1.0
    assert header.units["current_unit"].scale == pytest.approx(1e-3)
    assert header.units["leakage_power_unit"].scale == pytest.approx(1e-9)
    assert header.units["pulling_resistance_unit"].scale == pytest.approx(1e3)
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.operating_conditions == kit.OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0)
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0


def test_constraint_template_axes_come_from_the_kit():
    header = kit.load_corner("tt_025C_1v80").header
    assert header.templates["vio_3_3_1"] == ("related_pin_transition", "constrained_pin_transition")


def test_flip_flop_cell():
    cell = kit.load_corner("tt_025C_1v80").cell(DFF)
    assert cell.area == pytest.approx(20.0192)
    assert cell.storage.kind == "ff"
    assert cell.storage.variables == ("IQ", "IQ_N")
    assert cell.storage.attributes == {"clocked_on": "CLK", "next_state": "D"}

    assert cell.pins["CLK"].clock and not cell.pins["D"].clock
    assert cell.pins["Q"].direction == "output"
    assert cell.pins["Q"].function == "IQ"
    assert cell.pins["Q"].max_capacitance == pytest.approx(0.162058e-12)
    assert cell.pins["D"].related_power_pin == "VPWR"
    assert cell.pins["D"].related_ground_pin == "VGND"
    assert {name: pin.pg_type for name, pin in cell.pg_pins.items()} == {
        "VGND": "primary_ground",
        "VNB": "pwell",
        "VPB": "nwell",
        "VPWR": "primary_power",
    }

    delay = cell.delay_ranges["Q"]
    assert delay.transition == pytest.approx((0.01e-9, 1.5e-9))
    assert delay.load == pytest.approx((0.0005e-12, 0.162058e-12))
    constraint = cell.constraint_ranges["D"]
    assert constraint.related == pytest.approx((0.01e-9, 1.5e-9))
    assert constraint.constrained == pytest.approx((0.01e-9, 1.5e-9))


def test_kit_constraint_tables():
    tables = kit.load_corner("tt_025C_1v80").constraint_tables(DFF, "D")
    kinds = {(table.timing_type, table.edge) for table in tables}
    assert kinds == {(kind, edge) for kind in ("setup_rising", "hold_rising") for edge in ("rise", "fall")}
    for table in tables:
        assert table.variables == ("related_pin_transition", "constrained_pin_transition")
        assert table.values.shape == (len(table.index_1), len(table.index_2))
        assert np.all(np.abs(table.values) < 5e-9)


def test_hot_corner_takes_ranges_from_cold_corner():
    hot = kit.load_corner("ss_125C_1v60")
    cold = kit.load_corner("ss_n40C_1v60")
    assert hot.kit_path == cold.kit_path
    assert hot.header.units == cold.header.units
    assert hot.header.thresholds == cold.header.thresholds
    assert hot.cell(DFF).constraint_ranges == cold.cell(DFF).constraint_ranges
    assert hot.cell(DFF).delay_ranges == cold.cell(DFF).delay_ranges

    assert hot.header.operating_conditions == kit.OperatingConditions("ss_125C_1v60", 1.0, 1.6, 125.0)
    assert (hot.header.nom_voltage, hot.header.nom_temperature, hot.header.nom_process) == (1.6, 125.0, 1.0)
    assert cold.header.nom_temperature == -40.0


def test_kit_corners_agree():
    kit.check_agree(kit.load_corner(name).header for name in ("tt_025C_1v80", "ss_n40C_1v60", "ff_125C_1v95"))


def small_kit(tmp_path, monkeypatch, edit_cold=lambda text: text, cold=True):
    """A PDK folder with two kit corners made from the small header, and its corners file."""
    folder = tmp_path / "sky130A" / "libs.ref" / "smallkit" / "lib"
    folder.mkdir(parents=True)
    (folder / "small_typical.lib").write_text(SMALL_HEADER.read_text())
    if cold:
        (folder / "small_cold.lib").write_text(edit_cold(SMALL_HEADER.read_text()))
    corners = tmp_path / "corners.toml"
    corners.write_text('[typical]\nmodels = "tt"\nkit_lib = "small_typical.lib"\n'
                       '[cold]\nmodels = "ss"\nkit_lib = "small_cold.lib"\n'
                       '[hot]\nmodels = "ss"\nranges_from = "cold"\nvoltage = 1.6\n'
                       'temperature = 125.0\nprocess = 1.0\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return corners


def test_small_kit_corners_read(tmp_path, monkeypatch):
    corners = small_kit(tmp_path, monkeypatch)
    hot = kit.load_corner("hot", config=corners, library="smallkit")
    assert hot.header.operating_conditions == kit.OperatingConditions("hot", 1.0, 1.6, 125.0)
    assert hot.kit_path.name == "small_cold.lib"


@pytest.mark.parametrize("name", ["typical", "cold", "hot"])
def test_missing_kit_library_of_any_corner_fails(tmp_path, monkeypatch, name):
    corners = small_kit(tmp_path, monkeypatch, cold=False)
    with pytest.raises(kit.KitError, match=r"corner cold: kit library .*small_cold\.lib is missing"):
        kit.load_corner(name, config=corners, library="smallkit")


@pytest.mark.parametrize("hot_entry, message", [
    ('ranges_from = "warm"', r"corner hot takes its index ranges from warm, which is not a corner of"),
    ('ranges_from = "hotter"', r"corner hot takes its index ranges from hotter, which has no kit library"),
    ("", r"corner hot has neither a kit_lib nor a ranges_from corner"),
    ("ranges_from = 7", r"corner hot takes its index ranges from 7, which is not a corner of"),
])
def test_hot_corner_without_its_range_source_fails(tmp_path, monkeypatch, hot_entry, message):
    corners = small_kit(tmp_path, monkeypatch)
    text = corners.read_text().replace('ranges_from = "cold"', hot_entry)
    corners.write_text(text + '[hotter]\nmodels = "ss"\nranges_from = "cold"\nvoltage = 1.6\n'
                       'temperature = 150.0\nprocess = 1.0\n')
    with pytest.raises(kit.KitError, match=message):
        kit.load_corner("hot", config=corners, library="smallkit")
    assert kit.load_corner("hotter", config=corners, library="smallkit").kit_path.name == "small_cold.lib"


def test_hot_corner_of_the_project_names_its_range_source(tmp_path):
    text = kit.CONFIG.read_text().replace('ranges_from = "ss_n40C_1v60"', 'ranges_from = "ss_n40C_1v70"')
    corners = tmp_path / "corners.toml"
    corners.write_text(text)
    with pytest.raises(kit.KitError, match="ss_125C_1v60 takes its index ranges from ss_n40C_1v70, which is not"):
        kit.load_corner("ss_125C_1v60", config=corners)


def test_corner_whose_header_disagrees_with_another_fails(tmp_path, monkeypatch):
    corners = small_kit(tmp_path, monkeypatch, lambda text: text.replace(
        "input_threshold_pct_fall : 50.000000000", "input_threshold_pct_fall : 40.000000000"))
    with pytest.raises(kit.KitError, match="input_threshold_pct_fall differs"):
        kit.load_corner("typical", config=corners, library="smallkit")


# Small headers


def test_small_header_reads():
    header = kit.read_header(SMALL_HEADER)
    assert header.operating_conditions == kit.OperatingConditions("small_corner", 1.0, 1.7, 30.0)
    assert header.voltage_map == {"VGND": 0.0, "VPWR": 1.7}


@pytest.mark.parametrize(
    "attribute",
    list(kit.UNIT_BASES)
    + list(kit.THRESHOLDS)
    + ["slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"]
    + ["default_operating_conditions", "voltage_map", "temperature"],
)
def test_missing_attribute_is_named(tmp_path, attribute):
    path = variant(tmp_path, f"no_{attribute}", without(attribute))
    with pytest.raises(kit.KitError) as error:
        kit.read_header(path)
    assert attribute in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "attribute, garbled",
    [
        ("time_unit", 'time_unit : "1fortnight";'),
        ("current_unit", 'current_unit : "lots";'),
        ("capacitive_load_unit", 'capacitive_load_unit(1.0, "pint");'),
        ("nom_voltage", 'nom_voltage : "high";'),
        ("input_threshold_pct_rise", "input_threshold_pct_rise : fifty;"),
        ("slew_derate_from_library", "slew_derate_from_library : 1.0.0;"),
        ("voltage_map", 'voltage_map("VPWR", high);'),
    ],
)
def test_garbled_attribute_is_named(tmp_path, attribute, garbled):
    def edit(text):
        return re.sub(r"\}\s*$", f"    {garbled}\n}}\n", without(attribute)(text))

    path = variant(tmp_path, f"garbled_{attribute}", edit)
    with pytest.raises(kit.KitError) as error:
        kit.read_header(path)
    assert attribute in str(error.value)
    assert str(path) in str(error.value)


def test_disagreeing_headers_raise(tmp_path):
    other = variant(
        tmp_path,
        "other_thresholds",
        lambda text: text.replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 70.0"),
    )
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_rise"):
        kit.check_agree([kit.read_header(SMALL_HEADER), kit.read_header(other)])

    other = variant(tmp_path, "other_time", lambda text: text.replace('"1ns"', '"1ps"'))
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.check_agree([kit.read_header(SMALL_HEADER), kit.read_header(other)])


# Missing kit


def test_unknown_library_fails_clearly():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load_corner("tt_025C_1v80", library="nokit")


def test_unset_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_cell_fails_clearly():
    with pytest.raises(kit.KitError, match="no_such_cell"):
        kit.load_corner("tt_025C_1v80").cell("no_such_cell")


def test_kit_delay_tables_read_transition_then_load():
    corner = kit.load_corner("tt_025C_1v80")
    tables = kit.delay_tables(corner.kit_path, DFF, "Q")
    names = sorted({table.name for table in tables})
    assert names == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    rise = next(table for table in tables if table.name == "cell_rise")
    assert rise.values.shape == (len(rise.index_1), len(rise.index_2))
    assert rise.index_1[0] < 1e-10 and rise.index_2[-1] < 1e-12


def test_garbled_kit_delay_values_raise(tmp_path):
    text = kit.load_corner("tt_025C_1v80").kit_path.read_text()
    start = text.index(f'cell ("{DFF}")')
    at = text.index("cell_rise", start)
    values = text.index("values(", at)
    garbled = text[:values] + 'values("0.1, 0.2, soon"); /* garbled */ ' + text[text.index(";", values) + 1:]
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(kit.KitError, match="cell_rise values cannot be read"):
        kit.delay_tables(path, DFF, "Q")
