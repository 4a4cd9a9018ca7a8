import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ulholdcontour import pending

ROOT = Path(__file__).resolve().parent.parent


def entry(tmp_path, data, clock, pin="D"):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    return subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "entry", "--cell", "sky130_fd_sc_hd__dfxtp_1",
         "--corner", "tt_025C_1v80", "--method", "b", "--pin", pin, "--kind", "setup",
         "--edge", "rise", "--data-slew", data, "--clock-slew", clock],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("data, clock", [
    ("1.6", "0.01"),      # just past the kit's 1.5 ns
    ("0.01", "1.51"),
    ("1e-11", "0.01"),    # seconds where ns are meant
    ("fast", "0.01")])
def test_slew_outside_the_kit_range_fails_before_any_run(tmp_path, data, clock):
    run = entry(tmp_path, data, clock)
    assert run.returncode == 2
    assert "ns" in run.stderr and "slew" in run.stderr
    assert not (tmp_path / "build" / "cache").exists()


def test_pin_without_kit_constraint_fails(tmp_path):
    run = entry(tmp_path, "0.01", "0.01", pin="CLK")
    assert run.returncode == 2
    assert "no setup or hold on CLK" in run.stderr


def reenter(tmp_path, method, data, clock):
    results = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80", "method": method,
               "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                                "fall_constraint": {"index_1": [1e-11, 1.5e-9], "index_2": [1e-11, 1.5e-9],
                                                    "values": [[1e-10, 2e-10], [3e-10, 4e-10]]}}]}
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "reenter", "--results", str(path), "--method", method,
         "--pin", "D", "--kind", "setup", "--edge", "fall", "--data-slew", data, "--clock-slew", clock],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return run, json.loads(path.read_text())


@pytest.mark.parametrize("method, data, clock, says", [
    ("a", "0.02", "0.01", "not a grid point"),
    ("a", "0.01", "1.6", "outside the kit's range"),
    ("c", "0.01", "0.01", "invalid choice: 'c'")])
def test_reenter_refuses_before_any_run(tmp_path, method, data, clock, says):
    run, after = reenter(tmp_path, method, data, clock)
    assert run.returncode == 2 and says in run.stderr
    assert after["constraints"][0]["fall_constraint"]["values"] == [[1e-10, 2e-10], [3e-10, 4e-10]]
    assert not (tmp_path / "build" / "cache").exists()


# names outside the configuration, refused before any session or run

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
CONSTRAINT = {"cell": CELL, "corner": CORNER, "method": "a", "pin": "D", "kind": "setup", "edge": "rise"}
SLEWS = {"data-slew": "0.01", "clock-slew": "0.01"}
GOOD = {
    "table": CONSTRAINT,
    "entry": {**CONSTRAINT, **SLEWS},
    "probe": {"cell": CELL, "corner": CORNER, "method": "a", "pin": "D"},
    "contour": {"cell": CELL, "corner": CORNER, "pin": "D", "edge": "rise"},
    "reenter": {"method": "a", "pin": "D", "kind": "setup", "edge": "fall", **SLEWS},
    "delay": {"cell": CELL, "corner": CORNER, "arc": "clock"},
    "capacitance": {"cell": CELL, "corner": CORNER},
    "assemble": {"cell": CELL, "corner": CORNER, "method": "a"},
    "liberty": {"corner": CORNER},
    "gate": {"cell": "sky130_fd_sc_hd__nand2_1", "corner": CORNER},
}
WRITES = ("table", "contour", "delay", "capacitance", "assemble", "liberty", "gate")


def refused(tmp_path, command, bad, options=None, results=None, environment=None):
    options = dict(GOOD[command], **(options or {}))
    out = tmp_path / "out.json"
    if command in WRITES:
        options["out"] = str(out)
    if command in ("reenter", "liberty"):
        path = tmp_path / "results.json"
        path.write_text(json.dumps({"cell": CELL, "corner": CORNER, "method": "a", "constraints": [],
                                    **(results or {})}))
        options["results"] = str(path)
    arguments = [part for name, value in options.items() for part in (f"--{name}", value)]
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"), **(environment or {}))
    run = subprocess.run([sys.executable, "-m", "ulholdcontour.cli", command, *arguments],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    lines = run.stderr.splitlines()
    assert run.returncode == 2, run.stderr
    assert len(lines) == 1 and lines[0].startswith(f"ulhc {command}: "), run.stderr
    assert bad in lines[0]
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "build").exists()
    assert not out.exists()
    return lines[0]


@pytest.mark.parametrize("command, method", [("table", "z"), ("reenter", "c"), ("assemble", "z")])
def test_unknown_method_is_refused(tmp_path, command, method):
    refused(tmp_path, command, f"'{method}'", {"method": method})


@pytest.mark.parametrize("command", ["table", "reenter"])
def test_unknown_kind_is_refused(tmp_path, command):
    refused(tmp_path, command, "'recovery'", {"kind": "recovery"})


@pytest.mark.parametrize("command", ["entry", "contour"])
def test_unknown_edge_is_refused(tmp_path, command):
    refused(tmp_path, command, "'high'", {"edge": "high"})


@pytest.mark.parametrize("command, pin", [("probe", "Q"), ("contour", "CLK")])
def test_pin_without_constraint_in_the_cell_list_is_refused(tmp_path, command, pin):
    line = refused(tmp_path, command, pin, {"pin": pin})
    assert "config/cells.toml" in line


@pytest.mark.parametrize("arc", ["clear", "nokit"])
def test_arc_outside_the_cell_list_is_refused(tmp_path, arc):
    line = refused(tmp_path, "delay", arc, {"arc": arc})
    assert "delay arc" in line


@pytest.mark.parametrize("field, listing, command", [
    ("cell", "config/cells.toml", "table"), ("cell", "config/cells.toml", "capacitance"),
    ("cell", "config/cells.toml", "reenter"), ("corner", "config/corners.toml", "delay"),
    ("corner", "config/corners.toml", "liberty"), ("corner", "config/corners.toml", "reenter")])
def test_unknown_cell_or_corner_is_refused(tmp_path, field, listing, command):
    # reenter reads its cell and corner from the results file
    if command == "reenter":
        line = refused(tmp_path, command, "nokit", results={field: "nokit"})
    else:
        line = refused(tmp_path, command, "nokit", {field: "nokit"})
    assert listing in line


@pytest.mark.parametrize("environment, says", [
    ({"ULHC_WORKERS": "0"}, "ULHC_WORKERS 0 must be at least 1"),
    ({"ULHC_WORKERS": "two"}, "ULHC_WORKERS 'two' is not a whole number"),
    ({"ULHC_WORKERS": "2", "MAKEFLAGS": " -j2 --jobserver-auth=3,x"}, "can't be read")])
def test_contour_worker_count_and_jobserver_are_checked_first(tmp_path, environment, says):
    refused(tmp_path, "contour", says, environment=environment)


@pytest.mark.parametrize("environment, says", [
    ({"ULHC_WORKERS": "0"}, "ULHC_WORKERS 0 must be at least 1"),
    ({"ULHC_WORKERS": "two"}, "ULHC_WORKERS 'two' is not a whole number"),
    ({"ULHC_WORKERS": "2", "MAKEFLAGS": " -j2 --jobserver-auth=3,x"}, "can't be read")])
def test_table_worker_count_and_jobserver_are_checked_first(tmp_path, environment, says):
    refused(tmp_path, "table", says, environment=environment)


# refusals come before the simulator is loaded

LOADED = "import sys\nfrom ulholdcontour import cli\nprint(cli.main(sys.argv[1:]), *sys.modules)"


@pytest.mark.parametrize("corner, data, says, absent", [
    ("nokit", "0.01", "no corner nokit", {"InSpice", "ulholdcontour.bench", "liberty", "sympy"}),
    (CORNER, "1.6", "outside the kit's range", {"InSpice", "ulholdcontour.bench"})])
def test_refusal_loads_no_simulator(tmp_path, corner, data, says, absent):
    options = dict(GOOD["entry"], corner=corner, **{"data-slew": data})
    arguments = [part for name, value in options.items() for part in (f"--{name}", value)]
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    run = subprocess.run([sys.executable, "-c", LOADED, "entry", *arguments],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    code, *modules = run.stdout.split()
    assert code == "2" and says in run.stderr, run.stderr
    packages = {name.split(".")[0] for name in modules}
    assert not absent & (packages | set(modules))


def partial_pdk(tmp_path, leave_out):
    """A PDK folder that links the machine's kit Liberty files except one."""
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for path in real.glob("*.lib"):
        if path.name != leave_out:
            (folder / path.name).symlink_to(path)
    return tmp_path / "pdk"


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "tt_025C_1v80", "ss_125C_1v60"])
def test_missing_kit_library_fails_before_any_run(tmp_path, corner):
    pdk = partial_pdk(tmp_path, "sky130_fd_sc_hd__ss_n40C_1v60.lib")
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"), PDK_ROOT=str(pdk))
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "table", "--cell", "sky130_fd_sc_hd__dfxtp_1",
         "--corner", corner, "--method", "a", "--pin", "D", "--kind", "setup", "--edge", "rise",
         "--out", str(tmp_path / "build" / "table.json")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert "corner ss_n40C_1v60: kit library" in run.stderr
    assert "sky130_fd_sc_hd__ss_n40C_1v60.lib is missing" in run.stderr
    assert not (tmp_path / "build").exists()


def test_assemble_gives_the_kit_median_of_a_table_that_misses_the_unseen_bound(tmp_path):
    build = tmp_path / "build"
    tables = build / "tables"
    (tables / "delay" / "tt_025C_1v80").mkdir(parents=True)
    (tables / "delay" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.clock.json").write_text('{"delay": []}')
    (tables / "capacitance" / "tt_025C_1v80").mkdir(parents=True)
    (tables / "capacitance" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1.json").write_text('{"capacitance": {}}')
    folder = tables / "b" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfxtp_1"
    folder.mkdir(parents=True)
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        for edge in ("rise", "fall"):
            unseen = {"passed": kind != "hold", "worst_error": 6.2e-12 if kind == "hold" else 1e-12,
                      "limit": 5e-12}
            if edge == "rise":
                # the last round of six; the fall tables stand for results made before the round was recorded
                unseen["rounds"] = 6
            part = {"timing_type": timing_type, "edge": f"{edge}_constraint", "labels": [""],
                    "index_1": [1e-11, 1.6e-9], "index_2": [1e-11, 1.6e-9],
                    "values": [[5e-11, 1e-10], [1e-10, 2e-10]], "unseen": unseen, "runs_per_entry": 4.0}
            (folder / f"D.{kind}.{edge}.json").write_text(json.dumps(part))
    out = build / "results.json"
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "assemble", "--cell", "sky130_fd_sc_hd__dfxtp_1",
         "--corner", "tt_025C_1v80", "--method", "b", "--out", str(out)],
        cwd=ROOT, env=dict(os.environ, ULHC_BUILD=str(build)), capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    results = json.loads(out.read_text())
    figures = {figure["item"]: figure for figure in results["figures"]}
    reasons = {item["item"]: item["reason"] for item in results["left_out"]}
    assert all(isinstance(figure["kit_median_pct"], float) for figure in figures.values())
    assert reasons["D hold_rising rise_constraint"] == ("unseen-point error +6.20 ps over the 5 ps bound "
                                                        "after 6 rounds of splits")
    assert reasons["D hold_rising fall_constraint"] == "unseen-point error +6.20 ps over the 5 ps bound"
    assert figures["D hold_rising rise_constraint"]["rounds"] == 6
    assert figures["D hold_rising fall_constraint"]["rounds"] is None
    assert "kit median" in reasons["D setup_rising rise_constraint"]
    # the table still failing after the last round stands on the pending list by name with its error
    folder = build / "results" / "b" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dfxtp_1.json").write_text(out.read_text())
    rows = {pending.miss_key(results, item): reason for item, reason in reasons.items()}
    listed = tmp_path / "pending"
    listed.write_text("".join(f"{key} {reason}\n" for key, reason in rows.items()))
    assert pending.check(listed, build / "results") == []
    key = pending.miss_key(results, "D hold_rising rise_constraint")
    listed.write_text("".join(f"{other} {reason}\n" for other, reason in rows.items() if other != key))
    assert pending.check(listed, build / "results") == [f"{key}: left out ({reasons['D hold_rising rise_constraint']}) "
                                                        "but not listed"]


@pytest.mark.parametrize("field, bad, listing", [
    ("cell", CELL, "config/gates.toml"), ("cell", "nokit", "config/gates.toml"),
    ("corner", "nokit", "config/corners.toml")])
def test_gate_outside_the_gate_list_or_unknown_corner_is_refused(tmp_path, field, bad, listing):
    line = refused(tmp_path, "gate", bad, {field: bad})
    assert listing in line


TRACER = """
import sys
from ulholdcontour import cli
tracer = cli.contour_tracer({"cell": sys.argv[1], "corner": sys.argv[2], "pin": "D", "edge": "rise"})
print(len(tracer.jobs), tracer.jobs[0].setup_job.table, tracer.jobs[0].hold_job.table)
"""


def test_contour_tracer_sets_up_its_pair_jobs(tmp_path):
    """Method c's tracer builds its pair jobs from the configuration, with no run."""
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    run = subprocess.run([sys.executable, "-c", TRACER, CELL, CORNER], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.split() == ["1", "('setup_rising',", "'rise_constraint')", "('hold_rising',", "'fall_constraint')"]
