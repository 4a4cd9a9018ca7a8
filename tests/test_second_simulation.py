import json
import math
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


def product_contours(tmp_path):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    output = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "probe", "--cell", CELL,
         "--corner", "tt_025C_1v80", "--method", "c", "--pin", "D"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert output.returncode == 0, output.stderr[-2000:]
    return [json.loads(line) for line in output.stdout.splitlines() if line.startswith("{")]


def run_deck(tmp_path, name, values, count=None):
    text = (ROOT / "tests" / "cases" / name).read_text()
    text = (text.replace("PDK_ROOT", os.environ["PDK_ROOT"])
                .replace("NETLIST", str(ROOT / "netlists" / f"{CELL}.spice")))
    for placeholder, value in values.items():
        text = text.replace(placeholder, value if isinstance(value, str) else f"{value:.6e}")
    deck = tmp_path / name
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert output.returncode == 0, output.stdout[-2000:]
    lines = [line.split()[1:] for line in output.stdout.splitlines() if line.startswith("result ")]
    assert len(lines) == (count or len(values)), output.stdout[-2000:]
    return [[float(field) for field in line] for line in lines]


def hand_deck(tmp_path, far, passing, failing):
    rows = run_deck(tmp_path, "setup_pushout.sp",
                    {"TSU_FAR": far, "TSU_PASS": passing, "TSU_FAIL": failing})
    return [(delay - 6e-9, final) for _, delay, final in rows]


def pair_runs(tmp_path, pairs):
    """Clock-to-Q delay and Q's final value at each (setup, hold) pair, from one ngspice run."""
    # compose reads "a -b" as a difference, so each value stands in parentheses
    listed = " ".join(f"( {value:.6e} )" for pair in pairs for value in pair)
    rows = run_deck(tmp_path, "pair_pushout.sp", {"PAIRS": listed}, len(pairs))
    # A pair that ngspice can't read leaves the deck's far defaults in place, so check the echo.
    for (setup, hold), row in zip(pairs, rows):
        assert row[:2] == pytest.approx([setup, hold], rel=1e-5, abs=1e-17), (setup, hold, row)
    return [(delay, final) for _, _, delay, final in rows]


def on_ray(corner, distance):
    step = distance / math.sqrt(2)
    return corner[0] + step, corner[1] + step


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


@pytest.mark.sim
def test_contour_pair_agrees_with_hand_written_deck(tmp_path):
    lines = product_contours(tmp_path)
    assert len(lines) == 1, lines
    line = lines[0]
    assert "failed" not in line, line["failed"]
    assert not line["collapsed"]
    corner, pair = line["corner"], line["pair"]
    length, optimism = line["ray_length"], line["optimism"]
    assert 5 * PS < length < 200 * PS
    assert optimism == pytest.approx(length / math.sqrt(2), abs=0.2 * PS)
    for axis in range(2):
        assert pair[axis] - corner[axis] == pytest.approx(optimism, abs=0.2 * PS)

    # reference, bracket and the product pair either side
    (reference, _), low, high, beyond, short = pair_runs(
        tmp_path, [(1e-9, 1e-9), corner, on_ray(corner, 2 * length),
                   on_ray(pair, 1 * PS), on_ray(pair, -1 * PS)])

    def passes(delay, final):
        return final > 0.9 * 1.8 and 0 < delay <= 1.10 * reference

    assert not passes(*low), f"corner passes with setup and hold together: {low}"
    assert passes(*high), f"twice the product's ray length fails: {high}"

    # Twelve points a run, because loading the models takes most of each ngspice run.
    failing, passing = 0.0, 2 * length
    while passing - failing > 0.05 * PS:
        distances = [failing + (passing - failing) * k / 13 for k in range(1, 13)]
        rows = pair_runs(tmp_path, [on_ray(corner, distance) for distance in distances])
        for distance, row in zip(distances, rows):
            if passes(*row):
                passing = distance
                break
            failing = distance
    hand = on_ray(corner, passing)
    print(f"product pair {pair[0] / PS:.3f} {pair[1] / PS:.3f} ps, ray length {length / PS:.3f} ps; "
          f"hand root {passing / PS:.3f} ps, pair {hand[0] / PS:.3f} {hand[1] / PS:.3f} ps")
    for axis in range(2):
        assert hand[axis] == pytest.approx(pair[axis], abs=0.2 * PS)

    assert passes(*beyond), f"product pair 1 ps beyond along the ray fails: {beyond}"
    assert not passes(*short), f"product pair 1 ps short along the ray passes: {short}"
