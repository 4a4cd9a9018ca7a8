import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12


def product_entry(tmp_path, method="b", kind="setup", edge="rise"):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    output = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "entry", "--cell", CELL,
         "--corner", "tt_025C_1v80", "--method", method, "--pin", "D", "--kind", kind,
         "--edge", edge, "--data-slew", "0.01", "--clock-slew", "0.01"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert output.returncode == 0, output.stderr[-2000:]
    return json.loads(output.stdout.strip().splitlines()[-1])


def run_deck(tmp_path, name, values):
    text = (ROOT / "tests" / "cases" / name).read_text()
    text = (text.replace("PDK_ROOT", os.environ["PDK_ROOT"])
                .replace("NETLIST", str(ROOT / "netlists" / f"{CELL}.spice")))
    for placeholder, value in values.items():
        text = text.replace(placeholder, f"{value:.6e}")
    deck = tmp_path / name
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert output.returncode == 0, output.stdout[-2000:]
    lines = [line.split()[1:] for line in output.stdout.splitlines() if line.startswith("result ")]
    assert len(lines) == len(values), output.stdout[-2000:]
    return [[float(field) for field in line] for line in lines]


def hand_deck(tmp_path, far, passing, failing):
    rows = run_deck(tmp_path, "setup_pushout.sp",
                    {"TSU_FAR": far, "TSU_PASS": passing, "TSU_FAIL": failing})
    return [(delay - 6e-9, final) for _, delay, final in rows]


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


@pytest.mark.sim
def test_pass_fail_hold_agrees_with_hand_written_deck(tmp_path):
    entry = product_entry(tmp_path, "a", "hold", "fall")
    value = entry["value"]
    assert -200 * PS < value < 0

    (_, passing), (_, failing) = run_deck(tmp_path, "hold_passfail.sp",
                                          {"THOLD_PASS": value + 1 * PS, "THOLD_FAIL": value - 1 * PS})
    assert passing > 0.9 * 1.8
    assert failing < 0.1 * 1.8
