import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulholdcontour.slots import Slots, run_all

ROOT = Path(__file__).resolve().parent.parent
HD = "sky130_fd_sc_hd__"
PS = 1e-12
SETUP_RISE, SETUP_FALL = ("setup", "rise_constraint"), ("setup", "fall_constraint")
HOLD_RISE, HOLD_FALL = ("hold", "rise_constraint"), ("hold", "fall_constraint")

# outcome of each table in each side state, worked by hand from the kit's functions
EDGE_EVERYWHERE = {SETUP_RISE: "edge", SETUP_FALL: "edge", HOLD_RISE: "edge", HOLD_FALL: "edge"}
EXPECTED = {
    ("dfrtp_4", "D"): {"RESET_B=1": EDGE_EVERYWHERE},
    ("sdfxtp_2", "D"): {"SCD=0 SCE=0": EDGE_EVERYWHERE, "SCD=1 SCE=0": EDGE_EVERYWHERE},
    ("sdfxtp_2", "SCD"): {"D=0 SCE=1": EDGE_EVERYWHERE, "D=1 SCE=1": EDGE_EVERYWHERE},
    ("sdfxtp_2", "SCE"): {
        "D=0 SCD=1 Q=0": {SETUP_RISE: "edge", SETUP_FALL: "stay", HOLD_RISE: "stay", HOLD_FALL: "edge"},
        "D=0 SCD=1 Q=1": {SETUP_RISE: "stay", SETUP_FALL: "edge", HOLD_RISE: "edge", HOLD_FALL: "stay"},
        "D=1 SCD=0 Q=0": {SETUP_RISE: "stay", SETUP_FALL: "edge", HOLD_RISE: "edge", HOLD_FALL: "stay"},
        "D=1 SCD=0 Q=1": {SETUP_RISE: "edge", SETUP_FALL: "stay", HOLD_RISE: "stay", HOLD_FALL: "edge"}},
    ("edfxtp_1", "D"): {"DE=1": EDGE_EVERYWHERE},
    ("edfxtp_1", "DE"): {
        "D=0 Q=1": {SETUP_RISE: "edge", SETUP_FALL: "stay", HOLD_RISE: "stay", HOLD_FALL: "edge"},
        "D=1 Q=0": {SETUP_RISE: "edge", SETUP_FALL: "stay", HOLD_RISE: "stay", HOLD_FALL: "edge"}},
    ("dlxtp_1", "D"): {"none": {SETUP_RISE: "edge", SETUP_FALL: "edge", HOLD_RISE: "stay", HOLD_FALL: "stay"}},
}


def label(state):
    return " ".join(f"{'Q' if name == 'IQ' else name}={level}" for name, level in state.items()) or "none"


def probe(cell, pin, folder, method="b"):
    env = dict(os.environ, ULHC_BUILD=str(folder / f"{cell}.{pin}"))
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "probe", "--cell", HD + cell,
         "--corner", "tt_025C_1v80", "--method", method, "--pin", pin],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=1200)
    assert run.returncode == 0, run.stderr[-2000:]
    return [json.loads(line) for line in run.stdout.splitlines()]


def probe_all(folder, method):
    """One probe process per pin, each one beyond the first on a slot of make's (all cores outside make)."""
    cores = len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=cores) as pool, Slots.from_environment(cores) as slots:
        found = run_all(lambda key: pool.submit(probe, *key, folder, method), EXPECTED, slots, cores)
    return dict(zip(EXPECTED, found))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    # one build folder a pin for both methods, so that method c finds method b's runs of its
    # pair in the cache
    return tmp_path_factory.mktemp("probes")


@pytest.fixture(scope="module")
def probes(folder):
    return probe_all(folder, "b")


@pytest.mark.sim
@pytest.mark.parametrize("key", list(EXPECTED), ids=lambda key: f"{key[0]}-{key[1]}")
def test_every_table_in_every_side_state(probes, key):
    lines = probes[key]
    seen = {}
    for line in lines:
        kind = line["timing_type"].split("_")[0]
        seen[(label(line["state"]), (kind, line["edge"]))] = line
    expected = {(state, table): outcome for state, tables in EXPECTED[key].items()
                for table, outcome in tables.items()}
    assert set(seen) == set(expected)
    for where, line in seen.items():
        assert "failed" not in line, (where, line.get("failed"))
        assert line["outcome"] == expected[where], where
        assert (line["stored"] != line["prior"]) == (expected[where] == "edge"), where
        assert -400 * PS < line["value"] < 500 * PS, where
        if expected[where] == "edge":
            assert 150 * PS < line["reference"] < 600 * PS, where


@pytest.fixture(scope="module")
def contours(folder, probes):
    return probe_all(folder, "c")


@pytest.mark.sim
@pytest.mark.parametrize("key", list(EXPECTED), ids=lambda key: f"{key[0]}-{key[1]}")
def test_one_contour_in_every_side_state(contours, key):
    lines = {label(line["state"]): line for line in contours[key]}
    assert set(lines) == set(EXPECTED[key])
    for state, line in lines.items():
        assert "failed" not in line, (state, line.get("failed"))
        assert line["outcome"] == EXPECTED[key][state][SETUP_RISE], state
        corner, pair = line["corner"], line["pair"]
        assert [corner] == line["limits"], state
        if line["collapsed"]:
            assert pair == corner and line["optimism"] == 0.0, state
            continue
        # one entry that the report does not plot: the 45 degree ray alone
        assert [ray["angle"] for ray in line["rays"]] == [45.0], state
        assert 0 < line["ray_length"] < 500 * PS, state
        assert line["optimism"] == pytest.approx(line["ray_length"] / 2 ** 0.5), state
        for axis in range(2):
            assert pair[axis] - corner[axis] == pytest.approx(line["optimism"], abs=1e-3 * PS), state
