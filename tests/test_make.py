import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUITE = ('<?xml version="1.0" encoding="utf-8"?><testsuites name="pytest tests">'
         '<testsuite name="pytest" errors="{errors}" failures="{failures}" skipped="{skipped}" '
         'tests="{tests}" time="0.5" hostname="here"><testcase classname="x" name="y" time="0.1" />'
         '</testsuite></testsuites>')


def tally(folder, suites):
    """`make pytest` on made-up result files, one per test file."""
    (folder / "tests").mkdir()
    (folder / "build" / "pytest").mkdir(parents=True)
    # the Makefile reads the cell list when it starts, and each test file's job wants the venv
    (folder / "config").mkdir()
    (folder / "config" / "cells.toml").write_text((ROOT / "config" / "cells.toml").read_text())
    (folder / "pyproject.toml").write_text("")
    (folder / ".venv").mkdir()
    (folder / ".venv" / ".installed").write_text("")
    names = []
    for name, counts in suites.items():
        (folder / "tests" / f"{name}.py").write_text("")
        if counts is not None:
            (folder / "build" / "pytest" / f"{name}.xml").write_text(SUITE.format(**counts))
        names.append(f"build/pytest/{name}.ok")
    for name in names:
        (folder / name).write_text("")
    env = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    return subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "pytest", f"PYTESTS={' '.join(names)}"],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=60)


def counts(tests, failures=0, errors=0, skipped=0):
    return {"tests": tests, "failures": failures, "errors": errors, "skipped": skipped}


def test_results_of_every_file_are_added_up(tmp_path):
    run = tally(tmp_path, {"test_one": counts(16, skipped=1), "test_two": counts(4)})
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines()[-1] == "pytest: 19 passed, 0 failed"


@pytest.mark.parametrize("failures, errors", [(1, 0), (0, 1)])
def test_a_failure_or_an_error_fails(tmp_path, failures, errors):
    run = tally(tmp_path, {"test_one": counts(16), "test_two": counts(4, failures, errors)})
    assert run.returncode != 0
    assert "pytest: 19 passed, 1 failed" in run.stdout


def test_a_missing_result_file_fails(tmp_path):
    run = tally(tmp_path, {"test_one": counts(16), "test_two": None})
    assert run.returncode != 0
    assert "passed" not in run.stdout


def variables(*settings):
    """The Makefile's expanded lists, read by make -p in question mode, which runs no recipe."""
    # Under `make test` the sample's settings are in the environment, and make would take them.
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("MAKE") and key not in ("HOT", "METHODS", "CORNERS", "CELLS", "GATE_CORNERS")}
    run = subprocess.run(["make", "-pq", "-f", str(ROOT / "Makefile"), "libs", *settings],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    found = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" := ")
        if name in ("LIBS", "REPLAYS", "SIGNOFFS", "SAMPLE_GATE_CORNERS", "SIGNED_GATE_CORNERS", "GATES", "MAPS",
                    "GATE_MAPS", "SLACKS", "CELL_GOALS", "COLD_CELLS", "HOT_CONFIGS"):
            found[name] = value.split()
    assert {"LIBS", "REPLAYS", "SIGNOFFS", "GATES"} <= set(found), run.stderr
    return found


def test_sample_holds_method_b_at_the_hot_corner():
    found = variables("HOT=ss_125C_1v60")
    assert "build/lib/b/ss_125C_1v60.lib" in found["LIBS"]
    assert "build/replay/b/ss_125C_1v60/report.json" in found["REPLAYS"]
    assert "build/signoff-hot.ok" in found["SIGNOFFS"]
    assert not [name for name in found["LIBS"] if "ss_125C" in name and "/b/" not in name]


@pytest.mark.parametrize("settings", [(), ("HOT=ss_125C_1v60", "METHODS=a c")])
def test_other_builds_hold_no_hot_library(settings):
    found = variables(*settings)
    built = found["LIBS"] + found["REPLAYS"] + found["SIGNOFFS"]
    assert not [name for name in built if "ss_125C" in name or "hot" in name]


def test_sample_holds_the_gates_at_its_corners_with_their_signoff_run():
    found = variables("GATE_CORNERS=tt_025C_1v80 ss_125C_1v60")
    assert {"build/lib/gates/tt_025C_1v80.lib", "build/lib/gates/ss_125C_1v60.lib"} <= set(found["LIBS"])
    assert "build/signoff-gates.ok" in found["SIGNOFFS"]


def test_other_builds_hold_no_gates_library():
    found = variables()
    built = found["LIBS"] + found["REPLAYS"] + found["SIGNOFFS"]
    assert not [name for name in built if "/gates/" in name or "signoff-gates" in name]


def corners_and_cells(config):
    text = tomllib.loads((ROOT / "signoff" / config).read_text())
    return [corner["name"] for corner in text["corner"]], text["library"]["cells"]


def test_gates_signoff_configurations_name_what_make_builds():
    found = variables()
    gates = tomllib.loads((ROOT / "config" / "gates.toml").read_text())["cells"]
    assert found["GATES"] == gates
    for config, corners in (("ci-gates.toml", found["SAMPLE_GATE_CORNERS"]),
                            ("gates.toml", found["SIGNED_GATE_CORNERS"])):
        named, cells = corners_and_cells(config)
        assert named == corners and cells == gates, config


def test_sample_maps_the_design_against_every_library_it_writes_and_times_it_where_gates_are():
    found = variables("HOT=ss_125C_1v60", "GATE_CORNERS=tt_025C_1v80 ss_125C_1v60")
    assert found["MAPS"] == ["a-tt_025C_1v80", "b-tt_025C_1v80", "c-tt_025C_1v80", "b-ss_125C_1v60"]
    assert found["GATE_MAPS"] == ["gates-ss_125C_1v60"]
    assert found["SLACKS"] == ["build/slack/tt_025C_1v80/slack.json", "build/slack/ss_125C_1v60/slack.json"]


def test_a_build_without_gates_times_nothing():
    found = variables()
    assert not found.get("SLACKS") and not found.get("GATE_MAPS")


COLD_ORDER = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1",
              "sky130_fd_sc_hd__sdfxtp_2", "sky130_fd_sc_hd__dlxtp_1"]


def test_cold_builds_all_five_cells_in_the_plans_order():
    assert variables()["COLD_CELLS"] == COLD_ORDER


@pytest.mark.parametrize("order", [COLD_ORDER, COLD_ORDER[::-1]])
def test_each_cells_goals_come_before_the_next_cells(order):
    goals = variables(f"CELLS={' '.join(order)}", "CORNERS=ss_n40C_1v60", "METHODS=a b c")["CELL_GOALS"]
    owners = [next(cell for cell in order if f"/{cell}/" in goal or goal.endswith(f"/{cell}.lib")) for goal in goals]
    # one run of goals a cell, in the order given
    assert [cell for k, cell in enumerate(owners) if k == 0 or owners[k - 1] != cell] == order
    first = [goal for goal, cell in zip(goals, owners) if cell == order[0]]
    # within a cell: method b's pair tables, then the contours, then the one-cell libraries c, b, a
    assert [goal.split("/")[2] for goal in first] == ["b"] * 4 + ["c"] * 2 + ["c", "b", "a"]
    assert first[-3:] == [f"build/cells/{m}/ss_n40C_1v60/{order[0]}.lib" for m in "cba"]


@pytest.mark.parametrize("name", ["cold", "cold-c"])
def test_cold_signoff_configurations_name_the_cells_that_make_cold_builds(name):
    # every cell of make cold that a configuration leaves out is named on the corner's pending row,
    # and no cell that it names is
    settings = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    cells, built = settings["library"]["cells"], variables()["COLD_CELLS"]
    assert cells and cells == [cell for cell in built if cell in cells]
    row = next(line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("ulhc:corner:ss_n40C_1v60 "))
    for cell in built:
        short = cell.split("__")[-1]
        phrases = [f"{short} is not built at this corner", f"{short} is left out at this corner"]
        if name == "cold-c":
            phrases.append(f"{short} is not built by method c")
        # edfxtp_1's phrase holds dfxtp_1's, so a name counts only where no letter comes before it
        assert (cell in cells) != any(re.search(rf"(?<![a-z]){phrase}", row) for phrase in phrases), short
    assert [corner["name"] for corner in settings["corner"]] == ["ss_n40C_1v60"]


@pytest.mark.parametrize("corners, configs", [
    ("ss_125C_1v60 ff_125C_1v95", ["hot", "hot-ff"]),
    ("ss_125C_1v60", ["hot"]),
    ("ff_125C_1v95", ["hot-ff"]),
])
def test_each_hot_corner_has_its_own_signoff_configuration(corners, configs):
    # signoff judges each cell at every corner of a configuration, so the cells of a corner run
    # at one 125 C corner are signed by that corner's configuration alone
    assert variables(f"HOT_CORNERS={corners}")["HOT_CONFIGS"] == configs
    for name in configs:
        assert (ROOT / "signoff" / f"{name}.toml").exists() and (ROOT / "signoff" / f"{name}-c.toml").exists()


def test_a_study_that_signs_the_samples_must_name_its_run(tmp_path):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("MAKE") and not key.startswith("STUDY_")
           and key not in ("HOT", "METHODS", "CORNERS", "CELLS", "GATE_CORNERS")}
    (tmp_path / "config").mkdir()
    (tmp_path / "config" / "cells.toml").write_text((ROOT / "config" / "cells.toml").read_text())
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".installed").write_text("")
    run = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "study", "STUDY_LIBS=lib/samples/study",
                          "STUDY_CELLS=sky130_fd_sc_hd__dlxtp_1"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "name the run that writes and signs the samples" in run.stdout
