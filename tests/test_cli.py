import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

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
    ("c", "0.01", "0.01", "methods a and b")])
def test_reenter_refuses_before_any_run(tmp_path, method, data, clock, says):
    run, after = reenter(tmp_path, method, data, clock)
    assert run.returncode == 2 and says in run.stderr
    assert after["constraints"][0]["fall_constraint"]["values"] == [[1e-10, 2e-10], [3e-10, 4e-10]]
    assert not (tmp_path / "build" / "cache").exists()
