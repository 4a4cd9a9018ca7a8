import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12


def product_entry(tmp_path):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    output = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "entry", "--cell", CELL,
         "--corner", "tt_025C_1v80", "--method", "b", "--pin", "D", "--timing", "setup_rising",
         "--edge", "rise_constraint", "--data-slew", "10e-12", "--clock-slew", "10e-12"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert output.returncode == 0, output.stderr[-2000:]
    return json.loads(output.stdout.strip().splitlines()[-1])


def hand_deck(tmp_path, far, passing, failing):
    text = (ROOT / "tests" / "cases" / "setup_pushout.sp").read_text()
    text = (text.replace("PDK_ROOT", os.environ["PDK_ROOT"])
                .replace("NETLIST", str(ROOT / "netlists" / f"{CELL}.spice"))
                .replace("TSU_FAR", f"{far:.6e}").replace("TSU_PASS", f"{passing:.6e}")
                .replace("TSU_FAIL", f"{failing:.6e}"))
    deck = tmp_path / "setup_pushout.sp"
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert output.returncode == 0, output.stdout[-2000:]
    results = {}
    for line in output.stdout.splitlines():
        if line.startswith("result "):
            _, value, delay, final = line.split()
            results[float(value)] = (float(delay) - 6e-9, float(final))
    assert len(results) == 3, output.stdout[-2000:]
    return [results[float(f"{value:.6e}")] for value in (far, passing, failing)]


@pytest.mark.sim
def test_setup_at_pushout_agrees_with_hand_written_deck(tmp_path):
    entry = product_entry(tmp_path)
    value = entry["value"]
    assert 20 * PS < value < 200 * PS

    (reference, _), (passing, pass_final), (failing, fail_final) = hand_deck(
        tmp_path, 1e-9, value + 1 * PS, value - 1 * PS)
    assert reference == pytest.approx(entry["reference"], rel=0.01)
    assert pass_final > 1.6 and fail_final > 1.6
    assert passing <= 1.10 * reference
    assert failing > 1.10 * reference
