import copy
import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ulholdcontour import kit, liberty

CASES = Path(__file__).parent / "cases"
RESULTS = CASES / "results_dfxtp_1.json"
DFF = "sky130_fd_sc_hd__dfxtp_1"
DFF_2 = "sky130_fd_sc_hd__dfxtp_2"


@pytest.fixture(scope="module")
def typical():
    return kit.load_corner("tt_025C_1v80")


@pytest.fixture
def results():
    return json.loads(RESULTS.read_text())


def write(tmp_path, results, corner, name="part.lib"):
    return liberty.write_cell(results, corner, corner.cell(results["cell"]), tmp_path / name)


def read(path):
    return parse_liberty(Path(path).read_text())


def name(value):
    return getattr(value, "value", value)


def timings(cell, pin):
    return {name(group["timing_type"]): group for group in cell.get_group("pin", pin).get_groups("timing")}


def constraint(results, timing_type):
    return next(group for group in results["constraints"] if group["timing_type"] == timing_type)


def tool_messages(command):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    return run.returncode, complaints, output


def check_tools(tmp_path, lib_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_path}\n")
    code, complaints, output = tool_messages(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert code == 0 and not complaints, output

    code, complaints, output = tool_messages(["yosys", "-q", "-p", f"read_liberty -lib {lib_path}"])
    assert code == 0 and not complaints, output


# Written library


def test_written_library_values(tmp_path, typical, results):
    path = liberty.write_cell(RESULTS, typical, typical.cell(DFF), tmp_path / "dfxtp_1.lib")
    first_line = path.read_text().splitlines()[0]
    assert "ulholdcontour.liberty" in first_line and str(RESULTS) in first_line

    library = read(path)
    assert name(library.args[0]) == "ulholdcontour_b_tt_025C_1v80"
    assert name(library["delay_model"]) == "table_lookup"
    assert name(library["time_unit"]) == "1ns"
    assert [name(value) for value in library["capacitive_load_unit"]] == [1, "pf"]
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["nom_voltage"] == 1.8
    assert name(library["default_operating_conditions"]) == "tt_025C_1v80"
    assert library.get_group("operating_conditions", "tt_025C_1v80")["temperature"] == 25
    rails = {name(rail): volts for rail, volts in library.get_attributes("voltage_map")}
    assert rails == {"VGND": 0, "VNB": 0, "VPB": 1.8, "VPWR": 1.8}

    constraint_template = library.get_group("lu_table_template", "constraint_3x3")
    assert name(constraint_template["variable_1"]) == "constrained_pin_transition"
    assert name(constraint_template["variable_2"]) == "related_pin_transition"
    delay_template = library.get_group("lu_table_template", "delay_2x3")
    assert name(delay_template["variable_1"]) == "input_net_transition"
    assert name(delay_template["variable_2"]) == "total_output_net_capacitance"

    cell = library.get_group("cell", DFF)
    assert cell["area"] == pytest.approx(20.0192)
    ff = cell.get_group("ff")
    assert [name(arg) for arg in ff.args] == ["IQ", "IQ_N"]
    assert name(ff["next_state"]) == "D" and name(ff["clocked_on"]) == "CLK"
    assert not cell.get_groups("leakage_power") and "cell_leakage_power" not in cell
    assert not any(pin.get_groups("internal_power") for pin in cell.get_groups("pin"))

    clock = cell.get_group("pin", "CLK")
    assert name(clock["clock"]) == "true"
    assert clock["rise_capacitance"] == pytest.approx(0.00211)
    assert clock["fall_capacitance"] == pytest.approx(0.00193)
    assert clock["capacitance"] == pytest.approx(0.00202)
    assert name(clock["related_power_pin"]) == "VPWR"
    assert {name(group["pg_type"]) for group in cell.get_groups("pg_pin")} == {
        "primary_power",
        "primary_ground",
        "nwell",
        "pwell",
    }

    # Setup: rise and fall kept apart, axes in ns
    setup = timings(cell, "D")["setup_rising"]
    assert name(setup["related_pin"]) == "CLK"
    for edge in ("rise_constraint", "fall_constraint"):
        table = setup.get_group(edge)
        expected = constraint(results, "setup_rising")[edge]
        assert name(table.args[0]) == "constraint_3x3"
        assert table.get_array("index_1").ravel() == pytest.approx(np.array(expected["index_1"]) / 1e-9)
        assert table.get_array("index_2").ravel() == pytest.approx(np.array(expected["index_2"]) / 1e-9)
        assert table.get_array("values") == pytest.approx(np.array(expected["values"]) / 1e-9)
    assert not np.allclose(setup.get_group("rise_constraint").get_array("values"),
                           setup.get_group("fall_constraint").get_array("values"))

    # Hold: negative values kept, left-out table absent
    hold = timings(cell, "D")["hold_rising"]
    values = hold.get_group("rise_constraint").get_array("values")
    assert values[0, 0] == pytest.approx(-0.0317)
    assert values[2, 0] == pytest.approx(0.0236)
    assert not hold.get_groups("fall_constraint")

    # Clock to Q, loads in pF
    output = cell.get_group("pin", "Q")
    assert name(output["function"]) == "IQ"
    assert output["max_capacitance"] == pytest.approx(0.162058)
    arc = timings(cell, "Q")["rising_edge"]
    assert name(arc["related_pin"]) == "CLK"
    assert name(arc["timing_sense"]) == "non_unate"
    cell_rise = arc.get_group("cell_rise")
    assert cell_rise.get_array("index_1").ravel() == pytest.approx([0.02, 0.8])
    assert cell_rise.get_array("index_2").ravel() == pytest.approx([0.001, 0.01, 0.1])
    assert cell_rise.get_array("values") == pytest.approx(np.array(results["delay"][0]["cell_rise"]) / 1e-9)
    for table in ("cell_fall", "rise_transition", "fall_transition"):
        assert arc.get_group(table).get_array("values").shape == (2, 3)

    check_tools(tmp_path, path)


def test_numbers_keep_six_digits(tmp_path, typical, results):
    constraint(results, "setup_rising")["rise_constraint"]["values"][1][1] = 1.23456789e-10
    cell = read(write(tmp_path, results, typical)).get_group("cell", DFF)
    values = timings(cell, "D")["setup_rising"].get_group("rise_constraint").get_array("values")
    assert values[1, 1] == pytest.approx(0.123456789, rel=1e-7)


def test_units_follow_the_kit_header(tmp_path, typical, results):
    units = dict(typical.header.units)
    units["time_unit"] = kit.Unit(1.0, "ps", 1e-12)
    units["capacitive_load_unit"] = kit.Unit(1.0, "ff", 1e-15)
    corner = dataclasses.replace(typical, header=dataclasses.replace(typical.header, units=units))

    library = read(write(tmp_path, results, corner))
    assert name(library["time_unit"]) == "1ps"
    cell = library.get_group("cell", DFF)
    assert cell.get_group("pin", "CLK")["rise_capacitance"] == pytest.approx(2.11)
    hold = timings(cell, "D")["hold_rising"].get_group("rise_constraint")
    assert hold.get_array("values")[0, 0] == pytest.approx(-31.7)
    assert hold.get_array("index_1").ravel() == pytest.approx([20, 400, 1200])


def test_hot_corner_conditions(tmp_path, results):
    hot = kit.load_corner("ss_125C_1v60")
    results["corner"] = hot.name
    library = read(write(tmp_path, results, hot))
    assert name(library.args[0]) == "ulholdcontour_b_ss_125C_1v60"
    assert name(library["default_operating_conditions"]) == "ss_125C_1v60"
    assert library["nom_temperature"] == 125
    assert library.get_group("operating_conditions", "ss_125C_1v60")["voltage"] == 1.6
    rails = {name(rail): volts for rail, volts in library.get_attributes("voltage_map")}
    assert rails["VPWR"] == 1.6 and rails["VPB"] == 1.6 and rails["VNB"] == 0


def test_group_without_tables_is_not_written(tmp_path, typical, results):
    hold = constraint(results, "hold_rising")
    del hold["rise_constraint"]
    del results["delay"][0]["cell_fall"]
    cell = read(write(tmp_path, results, typical)).get_group("cell", DFF)
    assert set(timings(cell, "D")) == {"setup_rising"}
    arc = timings(cell, "Q")["rising_edge"]
    assert not arc.get_groups("cell_fall") and arc.get_groups("cell_rise")


def test_results_for_another_corner_are_refused(tmp_path, typical, results):
    results["corner"] = "ss_n40C_1v60"
    with pytest.raises(liberty.ResultsError, match="ss_n40C_1v60"):
        write(tmp_path, results, typical)


# Bad results


def drop(path):
    def edit(results):
        *parents, key = path
        target = results
        for step in parents:
            target = target[step]
        del target[key]

    return edit


def change(path, value):
    def edit(results):
        *parents, key = path
        target = results
        for step in parents:
            target = target[step]
        target[key] = value

    return edit


@pytest.mark.parametrize(
    "edit",
    [
        drop(["cell"]),
        drop(["capacitance"]),
        drop(["capacitance", "D", "fall"]),
        drop(["delay", 0, "index_2"]),
        drop(["constraints", 0, "rise_constraint", "values"]),
        drop(["constraints", 1, "timing_type"]),
        drop(["left_out"]),
        change(["capacitance", "CLK", "rise"], "2 fF"),
        change(["delay", 0, "cell_rise", 0, 1], "fast"),
        change(["constraints", 0, "fall_constraint", "values", 2], [1e-10, 2e-10]),
        change(["constraints", 0, "rise_constraint", "index_1"], []),
        change(["constraints", 1, "rise_constraint", "values", 0, 0], math.nan),
        change(["delay"], {"pin": "Q"}),
        change(["constraints", 0, "pin"], "E"),
    ],
)
def test_bad_results_raise(tmp_path, typical, results, edit):
    edit(results)
    with pytest.raises(liberty.ResultsError):
        liberty.write_cell(results, typical, typical.cell(DFF), tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_unreadable_results_file_raises(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text(RESULTS.read_text()[:200])
    with pytest.raises(liberty.ResultsError, match="broken.json"):
        liberty.load_results(path)


# Merging


def second_part(results):
    """The same results moved to dfxtp_2, with a smaller setup table."""
    results["cell"] = DFF_2
    setup = constraint(results, "setup_rising")
    for edge in ("rise_constraint", "fall_constraint"):
        table = setup[edge]
        table["index_1"], table["index_2"] = table["index_1"][:2], table["index_2"][:2]
        table["values"] = [row[:2] for row in table["values"][:2]]
    return results


def test_merge_equal_headers(tmp_path, typical, results):
    first = write(tmp_path, copy.deepcopy(results), typical, "first.lib")
    second = write(tmp_path, second_part(results), typical, "second.lib")
    merged = liberty.merge([first, second], tmp_path / "merged.lib")

    text = merged.read_text()
    assert "ulholdcontour.liberty" in text.splitlines()[0]
    library = read(merged)
    assert {name(cell.args[0]) for cell in library.get_groups("cell")} == {DFF, DFF_2}
    templates = [name(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert sorted(templates) == ["constraint_2x2", "constraint_3x3", "delay_2x3"]
    assert len(library.get_groups("operating_conditions")) == 1
    check_tools(tmp_path, merged)


@pytest.mark.parametrize("field, value", [("method", "a"), ("corner", "ss_125C_1v60")])
def test_merge_different_headers_raises(tmp_path, typical, results, field, value):
    first = write(tmp_path, copy.deepcopy(results), typical, "first.lib")
    other = second_part(results)
    other[field] = value
    corner = kit.load_corner(other["corner"])
    second = write(tmp_path, other, corner, "second.lib")
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([first, second], tmp_path / "merged.lib")


def test_merge_conflicting_templates_raises(tmp_path, typical, results):
    first = write(tmp_path, copy.deepcopy(results), typical, "first.lib")
    second = write(tmp_path, second_part(results), typical, "second.lib")
    second.write_text(second.read_text().replace("variable_2 : total_output_net_capacitance", "variable_2 : related_pin_transition"))
    with pytest.raises(liberty.LibertyError, match="delay_2x3"):
        liberty.merge([first, second], tmp_path / "merged.lib")


# Command line


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ulholdcontour.liberty", *map(str, arguments)], capture_output=True, text=True
    )


def test_command_line(tmp_path):
    part = tmp_path / "cli" / "part.lib"
    run = run_cli("write", RESULTS, part)
    assert run.returncode == 0, run.stderr
    assert read(part).get_group("cell", DFF)

    run = run_cli("merge", tmp_path / "merged.lib", part)
    assert run.returncode == 0, run.stderr

    broken = tmp_path / "broken.json"
    broken.write_text(RESULTS.read_text().replace('"method": "b"', '"method": 7'))
    run = run_cli("write", broken, tmp_path / "never.lib")
    assert run.returncode != 0 and "method" in run.stderr
    assert not (tmp_path / "never.lib").exists()

    run = run_cli("merge", tmp_path / "merged.lib", part, part)
    assert run.returncode != 0 and "error" in run.stderr


# Latch and clear cells

LATCH_RESULTS = CASES / "results_dlxtp_1.json"
RESET_RESULTS = CASES / "results_dfrtp_4.json"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
RESET_DFF = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture
def latch_results():
    return json.loads(LATCH_RESULTS.read_text())


@pytest.fixture
def reset_results():
    return json.loads(RESET_RESULTS.read_text())


def delay(results, related_pin):
    return next(group for group in results["delay"] if group["related_pin"] == related_pin)


def check_delay_tables(arc, group):
    for table_name in liberty.DELAY_TABLES:
        table = arc.get_group(table_name)
        assert table.get_array("index_1").ravel() == pytest.approx(np.array(group["index_1"]) / 1e-9)
        assert table.get_array("index_2").ravel() == pytest.approx(np.array(group["index_2"]) / 1e-12)
        assert table.get_array("values") == pytest.approx(np.array(group[table_name]) / 1e-9)


def test_latch_storage_group(tmp_path, typical, latch_results):
    cell = read(write(tmp_path, latch_results, typical)).get_group("cell", LATCH)
    latch = cell.get_group("latch")
    assert [name(arg) for arg in latch.args] == ["IQ", "IQ_N"]
    assert name(latch["enable"]) == "GATE" and name(latch["data_in"]) == "D"
    assert not cell.get_groups("ff")


def test_latch_timing(tmp_path, typical, latch_results):
    cell = read(write(tmp_path, latch_results, typical)).get_group("cell", LATCH)

    # Setup and hold to the closing edge of GATE
    checks = timings(cell, "D")
    assert set(checks) == {"setup_falling", "hold_falling"}
    for timing_type, group in checks.items():
        assert name(group["related_pin"]) == "GATE"
        for edge in ("rise_constraint", "fall_constraint"):
            table = group.get_group(edge)
            expected = constraint(latch_results, timing_type)[edge]
            assert name(table.args[0]) == "constraint_3x3"
            assert table.get_array("index_1").ravel() == pytest.approx(np.array(expected["index_1"]) / 1e-9)
            assert table.get_array("index_2").ravel() == pytest.approx(np.array(expected["index_2"]) / 1e-9)
            assert table.get_array("values") == pytest.approx(np.array(expected["values"]) / 1e-9)

    hold = checks["hold_falling"].get_group("fall_constraint").get_array("values")
    assert hold[0, 0] == pytest.approx(-0.068) and hold[0, 0] < 0

    # GATE opening and D passing through
    arcs = timings(cell, "Q")
    assert set(arcs) == {"rising_edge", "combinational"}
    assert name(arcs["rising_edge"]["related_pin"]) == "GATE"
    assert name(arcs["rising_edge"]["timing_sense"]) == "non_unate"
    assert name(arcs["combinational"]["related_pin"]) == "D"
    assert name(arcs["combinational"]["timing_sense"]) == "positive_unate"
    check_delay_tables(arcs["rising_edge"], delay(latch_results, "GATE"))
    check_delay_tables(arcs["combinational"], delay(latch_results, "D"))


def test_clear_arc(tmp_path, typical, reset_results):
    cell = read(write(tmp_path, reset_results, typical)).get_group("cell", RESET_DFF)
    arcs = timings(cell, "Q")
    assert set(arcs) == {"rising_edge", "clear"}
    check_delay_tables(arcs["rising_edge"], delay(reset_results, "CLK"))

    clears = {name(group["when"]): group for group in cell.get_group("pin", "Q").get_groups("timing")
              if name(group["timing_type"]) == "clear"}
    assert set(clears) == {"CLK", "!CLK"}
    for when, clear in clears.items():
        assert name(clear["related_pin"]) == "RESET_B"
        assert name(clear["timing_sense"]) == "positive_unate"
        assert not clear.get_groups("cell_rise") and not clear.get_groups("rise_transition")
        expected = next(group for group in reset_results["delay"] if group.get("when") == when)
        for table_name in ("cell_fall", "fall_transition"):
            table = clear.get_group(table_name)
            assert table.get_array("index_2").ravel() == pytest.approx([0.002, 0.04, 0.3])
            assert table.get_array("values") == pytest.approx(np.array(expected[table_name]) / 1e-9)

    assert set(timings(cell, "D")) == {"setup_rising", "hold_rising"}


@pytest.mark.parametrize(
    "path, pin",
    [
        (LATCH_RESULTS, "D"),
        (LATCH_RESULTS, "GATE"),
        (RESET_RESULTS, "CLK"),
        (RESET_RESULTS, "D"),
        (RESET_RESULTS, "RESET_B"),
    ],
)
def test_input_capacitance(tmp_path, typical, path, pin):
    results = json.loads(path.read_text())
    cell = read(write(tmp_path, results, typical)).get_group("cell", results["cell"])
    written = cell.get_group("pin", pin)
    rise, fall = (results["capacitance"][pin][edge] / 1e-12 for edge in ("rise", "fall"))
    assert written["rise_capacitance"] == pytest.approx(rise)
    assert written["fall_capacitance"] == pytest.approx(fall)
    assert written["capacitance"] == pytest.approx((rise + fall) / 2)


@pytest.mark.parametrize("path", [LATCH_RESULTS, RESET_RESULTS], ids=["dlxtp_1", "dfrtp_4"])
def test_latch_and_clear_read_by_tools(tmp_path, typical, path):
    results = json.loads(path.read_text())
    check_tools(tmp_path, write(tmp_path, results, typical))


def short_latch_table(results):
    constraint(results, "hold_falling")["fall_constraint"]["values"].pop()


def untyped_clear(results):
    del delay(results, "RESET_B")["timing_type"]


@pytest.mark.parametrize(
    "path, edit",
    [(LATCH_RESULTS, short_latch_table), (RESET_RESULTS, untyped_clear)],
    ids=["latch_table_short", "clear_untyped"],
)
def test_garbled_latch_and_clear_raise(tmp_path, typical, path, edit):
    results = json.loads(path.read_text())
    edit(results)
    with pytest.raises(liberty.ResultsError):
        write(tmp_path, results, typical, "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


@pytest.mark.parametrize("when", [3, ""])
def test_garbled_when_raises(tmp_path, typical, reset_results, when):
    clear = next(group for group in reset_results["delay"] if group["timing_type"] == "clear")
    clear["when"] = when
    with pytest.raises(liberty.ResultsError):
        write(tmp_path, reset_results, typical)
