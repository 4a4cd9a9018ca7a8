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
