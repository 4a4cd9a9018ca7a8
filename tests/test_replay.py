import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulholdcontour import replay, states
from ulholdcontour.config import corner_view
from ulholdcontour.replay import Measured, ReplayError
from ulholdcontour.slots import Slots, run_all

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE = CASES / "replay_dfxtp_1_setup_a.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PS = 1e-12
NS = 1e-9
REFERENCE = 272 * PS


def rising_test(stored=1, prior=0):
    return states.Test("D", True, 1, stored, prior, {}, {}, "clock")


def measured(final=1.0, delay=REFERENCE, excursion=0.0, after=0.0):
    return Measured(final, delay, excursion, after, 8 * NS)


# judge

def test_settling_limit_just_past_and_just_under():
    for method in "abc":
        assert replay.judge(method, rising_test(), measured(final=0.9), REFERENCE)
        assert not replay.judge(method, rising_test(), measured(final=0.9 - 1e-9), REFERENCE)
    falling = rising_test(stored=0, prior=1)
    assert replay.judge("a", falling, measured(final=0.1), REFERENCE)
    assert not replay.judge("a", falling, measured(final=0.1 + 1e-9), REFERENCE)


def test_pushout_limit_just_past_and_just_under():
    limit = 1.10 * REFERENCE
    for method in "bc":
        assert replay.judge(method, rising_test(), measured(delay=limit - 0.01 * PS), REFERENCE)
        assert not replay.judge(method, rising_test(), measured(delay=limit + 0.01 * PS), REFERENCE)
        assert not replay.judge(method, rising_test(), measured(delay=None), REFERENCE)
    assert replay.judge("a", rising_test(), measured(delay=2 * REFERENCE), REFERENCE)


def test_stay_limit_just_past_and_just_under():
    stay = rising_test(stored=1, prior=1)
    assert replay.judge("b", stay, measured(delay=None, excursion=0.099), 0.0)
    assert not replay.judge("b", stay, measured(delay=None, excursion=0.101), 0.0)
    assert replay.judge("a", stay, measured(delay=None, excursion=0.5), 0.0)


def test_latch_pair_must_not_leave_the_rail_once_settled():
    assert replay.judge("c", rising_test(), measured(after=0.099), REFERENCE, latch_pair=True)
    assert not replay.judge("c", rising_test(), measured(after=0.101), REFERENCE, latch_pair=True)
    assert replay.judge("c", rising_test(), measured(after=0.5), REFERENCE)


def test_unknown_method_fails():
    with pytest.raises(ReplayError):
        replay.judge("x", rising_test(), measured(), REFERENCE)


# verdict of a value from its two sides

def verdict_at(value, limit):
    """Replays a value against a cell that passes from `limit` on."""
    return replay.holds([value + replay.STEP >= limit], [value - replay.STEP >= limit])


def test_value_that_passes_beyond_and_fails_short_holds():
    limit = 41.2 * PS
    assert verdict_at(41.1 * PS, limit)
    assert verdict_at(40.3 * PS, limit)


def test_value_just_past_either_side_misses():
    limit = 41.2 * PS
    assert not verdict_at(limit - 1.1 * PS, limit)   # fails 1 ps beyond
    assert not verdict_at(limit + 1.1 * PS, limit)   # passes 1 ps short


def test_fail_in_one_state_short_holds_in_both_orders():
    assert replay.holds([True, True], [True, False])
    assert replay.holds([True, True], [False, True])
    assert not replay.holds([True, False], [False, False])
    assert not replay.holds([False, True], [False, False])
    assert not replay.holds([True, True], [True, True])


def test_sides_without_states_fail():
    with pytest.raises(ReplayError):
        replay.holds([], [])
    with pytest.raises(ReplayError):
        replay.holds([True], [True, False])


# two side states on hyperbolic contours, (s - a)(h - b) = c, knees at (a, b) + sqrt(c)

HYPERBOLAE = [(140 * PS, -50 * PS, (10 * PS) ** 2), (137 * PS, -46 * PS, (10 * PS) ** 2)]


def passes_on(contour, setup, hold):
    a, b, c = contour
    return setup > a and hold > b and (setup - a) * (hold - b) >= c


def replay_pair(contours, setup, hold):
    beyond, short = replay.pair_sides(setup, hold)
    return replay.holds([passes_on(c, *beyond) for c in contours],
                        [passes_on(c, *short) for c in contours])


def envelope_knee(contours):
    """Point of least s + h where every state passes, by a 0.001 ps scan."""
    best = None
    start = max(a for a, _, _ in contours)
    for k in range(1, 60000):
        setup = start + k * 0.001 * PS
        hold = max(b + c / (setup - a) for a, b, c in contours)
        if best is None or setup + hold < best[0] + best[1]:
            best = (setup, hold)
    return best


@pytest.mark.parametrize("contours", [HYPERBOLAE, HYPERBOLAE[::-1]])
def test_greatest_of_two_knees_misses_and_envelope_knee_holds(contours):
    knees = [(a + math.sqrt(c), b + math.sqrt(c)) for a, b, c in contours]
    assert sorted(round(k / PS, 6) for k, _ in knees) == [147, 150]
    written = (max(k[0] for k in knees), max(k[1] for k in knees))
    assert written == pytest.approx((150 * PS, -36 * PS))
    assert not replay_pair(contours, *written)

    assert replay_pair(contours, *envelope_knee(contours))


def test_ray_sides_lie_on_the_ray():
    corner = (100 * PS, -20 * PS)
    beyond, short = replay.ray_sides(corner, 30.0, 12 * PS)
    assert beyond == pytest.approx((corner[0] + 13 * PS * math.cos(math.pi / 6),
                                    corner[1] + 13 * PS * 0.5), abs=1e-18)
    assert short == pytest.approx((corner[0] + 11 * PS * math.cos(math.pi / 6),
                                   corner[1] + 11 * PS * 0.5), abs=1e-18)
    beyond, short = replay.pair_sides(50 * PS, -10 * PS)
    step = PS / math.sqrt(2)
    assert beyond == pytest.approx((50 * PS + step, -10 * PS + step), abs=1e-18)
    assert short == pytest.approx((50 * PS - step, -10 * PS - step), abs=1e-18)


# ngspice output

def write(path, text):
    path.write_text(text)
    return path


def test_wave_is_read_in_supply_fractions(tmp_path):
    wave = replay.read_wave(write(tmp_path / "w.txt", " time  v(q)\n 0.0 0.0\n 1e-9 0.9\n 2e-9 1.8\n"), 1.8)
    assert wave.time == [0.0, 1e-9, 2e-9]
    assert wave.q == pytest.approx([0.0, 0.5, 1.0])


@pytest.mark.parametrize("text", [
    " time  v(q)\n 0.0 0.0\n 1e-9 1.8x\n",       # garbled number
    " time  v(q)\n 0.0 0.0\n 1e-9\n",            # lost column
    " time  v(q)\n 0.0 0.0\n",                   # one point
    " 0.0 0.0\n 1e-9 1.8\n",                     # no header
    " time  v(q)\n 0.0 0.0\n 2e-9 1.8\n 1e-9 1.8\n",   # time goes back
    " time  v(q)\n 0.0 0.0\n 1e-9 nan\n",
    ""])
def test_garbled_wave_fails(tmp_path, text):
    with pytest.raises(ReplayError):
        replay.read_wave(write(tmp_path / "w.txt", text), 1.8)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(ReplayError, match="missing"):
        replay.read_wave(tmp_path / "absent.txt", 1.8)


NAMES = ["e000_reference", "e000_p0001_beyond", "e000_p0002_short"]
CLEAN = "".join(f"replay-run {name} 6.3E-09\n" for name in NAMES) + "replay-done\n"


def test_clean_log_passes():
    replay.check_log(CLEAN, "", NAMES)


@pytest.mark.parametrize("stdout, stderr", [
    (CLEAN.replace("replay-run e000_p0001_beyond 6.3E-09\n", ""), ""),          # lacks a point
    ("".join(f"replay-run {name} 6.3E-09\n" for name in NAMES[::-1]) + "replay-done\n", ""),
    (CLEAN.replace("replay-done\n", ""), ""),                                     # stopped early
    (CLEAN, "doAnalyses: TRAN:  Timestep too small; time = 3e-09\n"),
    (CLEAN, "Error: no such vector q\n"),
    (" meas tran crossing when v(q)=0.9 rise=last failed!\n" + CLEAN, ""),
])
def test_faulty_log_fails(stdout, stderr):
    with pytest.raises(ReplayError):
        replay.check_log(stdout, stderr, NAMES)


# report rows

@pytest.mark.parametrize("labels", [["SCE=0", "SCE=0", "SCE=1"], ["SCE=1", "SCE=0", "SCE=0"]])
def test_a_row_counts_states_once_and_every_deck(labels):
    decks = [replay.Deck(None, "SCE setup_rising rise_constraint", {}, label, rising_test(), False, Path("runs"))
             for label in labels]
    group = replay.Group(CELL, "SCE setup_rising rise_constraint", [], decks)
    rows, records, _ = replay.summarise([group], {}, {})
    assert rows[0]["states"] == list(dict.fromkeys(labels)) and len(rows[0]["states"]) == 2
    assert rows[0]["decks"] == 3
    assert records == []


# the whole command with a stand-in for ngspice

FAKE = """#!{python}
import os, re, sys
if "-v" in sys.argv:
    print("** ngspice-45 : stand-in for the replay tests")
    sys.exit(0)
deck = open(sys.argv[-1]).read()
names = re.findall(r"^wrdata (\\S+)\\.txt", deck, re.M)
mode = os.environ["FAKE_NGSPICE"]
for number, name in enumerate(names):
    if mode == "garbled":
        open(name + ".txt", "w").write(" time v(q)\\n 0.0 0.0\\n 1e-9 1.8e\\n")
    elif mode == "lacking":
        open(name + ".txt", "w").write(" time v(q)\\n 0.0 0.0\\n 1e-8 1.8\\n")
    if not (mode == "lacking" and number == len(names) - 1):
        print("replay-run", name, "1E-08")
print("replay-done")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def command(tmp_path, *extra, lib=FIXTURE, method="a"):
    out = tmp_path / "report.json"
    argv = ["--lib", str(lib), "--method", method, "--corner", CORNER,
            "--extracted", str(ROOT / "netlists"), "--work", str(tmp_path / "runs"),
            "--out", str(out), *extra]
    return replay.main(argv), out


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


@pytest.mark.parametrize("mode, message", [
    ("missing", "output is missing"),
    ("garbled", "cannot be read"),
    ("lacking", "reported 5 of 6 runs")])
def test_faulty_ngspice_output_fails_the_replay(tmp_path, fake_ngspice, capsys, mode, message):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    # outputs of an earlier replay must never be read as this one's
    stale = tmp_path / "runs" / CELL / "D.setup_rising.rise_constraint" / "state0"
    stale.mkdir(parents=True)
    for name in ("e000_reference", "e000_p0001_beyond", "e000_p0002_short"):
        (stale / f"{name}.txt").write_text(" time v(q)\n 0 0\n 1e-8 1.8\n")
    code, out = command(tmp_path)
    line = last_line(capsys)
    assert code == 2
    assert line.startswith("replay: failed:") and message in line
    assert json.loads(out.read_text())["failed"]


def test_missing_liberty_fails(tmp_path, capsys):
    code, out = command(tmp_path, lib=tmp_path / "absent.lib")
    assert code == 2 and "missing" in last_line(capsys)


def test_garbled_liberty_fails(tmp_path, capsys):
    lib = write(tmp_path / "garbled.lib", FIXTURE.read_text().replace('values ("0.0411, ', 'values ("'))
    code, _ = command(tmp_path, lib=lib)
    assert code == 2 and "1 values for a 1x2 table" in last_line(capsys)


def test_library_without_the_cell_fails(tmp_path, capsys):
    code, _ = command(tmp_path, "--cell", "sky130_fd_sc_hd__dfrtp_4")
    assert code == 2 and "no cell sky130_fd_sc_hd__dfrtp_4" in last_line(capsys)


def test_only_a_table_the_library_lacks_fails(tmp_path, capsys):
    code, _ = command(tmp_path, "--only", "D:hold_rising:rise")
    assert code == 2 and "not in the library" in last_line(capsys)


def test_missing_netlist_fails(tmp_path, capsys):
    code, _ = command(tmp_path, "--extracted", str(tmp_path))
    assert code == 2 and "netlist is missing" in last_line(capsys)


@pytest.mark.parametrize("jobs, makeflags, says", [
    ("0", "", "--jobs must be at least 1"),
    ("2", " -j2 --jobserver-auth=fifo:", "jobserver fifo without a path")])
def test_job_count_and_jobserver_are_checked(tmp_path, monkeypatch, capsys, jobs, makeflags, says):
    monkeypatch.setenv("MAKEFLAGS", makeflags)
    code, _ = command(tmp_path, "--jobs", jobs)
    assert code == 2 and says in last_line(capsys)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _ = command(tmp_path)
    assert code == 2 and "ngspice is not on PATH" in last_line(capsys)


def test_threshold_other_than_the_corner_fails(tmp_path, capsys):
    lib = write(tmp_path / "derate.lib", FIXTURE.read_text().replace(
        "slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    code, _ = command(tmp_path, lib=lib)
    assert code == 2 and "slew_derate_from_library" in last_line(capsys)


# independence from the characteriser

CHARACTERISER = ("session", "bench", "search", "methods", "contour", "delay", "cli")


def test_replay_loads_nothing_of_the_characteriser():
    run = subprocess.run([sys.executable, "-c", "import sys, ulholdcontour.replay; print(*sys.modules)"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    loaded = set(run.stdout.split())
    assert {"ulholdcontour.replay", "ulholdcontour.config"} <= loaded
    assert not loaded & {f"ulholdcontour.{name}" for name in CHARACTERISER}
    assert not [name for name in loaded if name.split(".")[0] == "InSpice"]


def test_deck_includes_the_netlist_of_the_extracted_folder(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(ROOT / "netlists" / f"{CELL}.spice", extracted)
    view, corner = corner_view(CORNER)
    edges = replay.Edges(corner.thresholds, corner.far_margin)
    library = replay.read_library(FIXTURE, corner.thresholds)
    cell = replay.load_cell(view, CELL, extracted)
    _, decks = replay.plan_table(cell, library.cells[CELL][0], edges, tmp_path / "runs")
    text = replay.render(decks[0], edges, corner, CORNER, tmp_path / "models.lib")
    includes = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert includes == [str((extracted / f"{CELL}.spice").resolve())]
    assert str(ROOT / "netlists") not in text


# method c files

def contour_file(folder, **changes):
    data = {
        "cell": CELL, "corner": CORNER, "method": "c", "pin": "D",
        "setup": {"timing_type": "setup_rising", "edge": "rise_constraint"},
        "hold": {"timing_type": "hold_rising", "edge": "fall_constraint"},
        "states": [{}], "labels": ["none"],
        "index_1": [1e-11], "index_2": [1e-11, 1.2247449e-10],
        "setup_values": [[60e-12, 30e-12]], "hold_values": [[-20e-12, -10e-12]],
        "contours": [
            {"data_slew": 1e-11, "clock_slew": 1e-11, "grid": True, "corner": [50e-12, -30e-12],
             "collapsed": False, "pair": [60e-12, -20e-12], "ray_length": 14.142136e-12, "optimism": 10e-12,
             "rays": [{"angle": 15.0, "root": 30e-12, "state": 0},
                      {"angle": 45.0, "root": 14.142136e-12, "state": 0},
                      {"angle": 75.0, "root": 31e-12, "state": 0}]},
            {"data_slew": 1e-11, "clock_slew": 1.2247449e-10, "grid": True, "corner": [30e-12, -10e-12],
             "collapsed": True, "pair": [30e-12, -10e-12], "rays": []},
            {"data_slew": 2e-11, "clock_slew": 3e-11, "grid": False, "corner": [40e-12, -20e-12],
             "collapsed": False, "pair": [45e-12, -15e-12],
             "rays": [{"angle": 45.0, "root": 7e-12, "state": 0}]}],
    }
    data.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "D.contour.rise.json"
    path.write_text(json.dumps(data))
    return path


def method_c_library(tmp_path):
    text = FIXTURE.read_text().replace("0.0411, 0.0142", "0.06, 0.03")
    return write(tmp_path / "c.lib", text)


def plan_c(tmp_path, contours):
    view, corner = corner_view(CORNER)
    edges = replay.Edges(corner.thresholds, corner.far_margin)
    library = replay.read_library(method_c_library(tmp_path), corner.thresholds)
    cell = replay.load_cell(view, CELL, ROOT / "netlists")
    tables = {(t.pin, t.timing_type, t.which): t for t in library.cells[CELL]}
    return replay.plan_pair(cell, "D", "rise", tables, contours, CORNER, edges, tmp_path / "runs")


def test_method_c_plans_written_pairs_and_every_grid_ray_off_the_diagonal(tmp_path):
    contours = tmp_path / "contours"
    contour_file(contours)
    title, points, decks, notes = plan_c(tmp_path, contours)
    assert title == "D setup_rising rise_constraint + hold_rising fall_constraint"
    knees = [p for p in points if p.kind == "pair"]
    rays = [p for p in points if p.kind == "contour"]
    assert [p.value["setup"] for p in knees] == pytest.approx([60e-12, 30e-12])
    assert [p.value["hold"] for p in knees] == pytest.approx([-20e-12, -10e-12])
    assert all("hold from the contour file" in p.note for p in knees)
    assert notes == ["hold from the contour file, its table is not in the library"]
    # the 45 degree ray's point is the written pair, replayed once from the library
    assert [p.value["angle"] for p in rays] == [15.0, 75.0]
    beyond, short = rays[0].beyond, rays[0].short
    angle = math.radians(15.0)
    assert beyond == pytest.approx((50e-12 + 31e-12 * math.cos(angle), -30e-12 + 31e-12 * math.sin(angle)))
    assert short == pytest.approx((50e-12 + 29e-12 * math.cos(angle), -30e-12 + 29e-12 * math.sin(angle)))
    # one deck, a reference per grid entry and two runs per point
    assert len(decks) == 1
    assert len(decks[0].runs) == 2 + 2 * len(points)


@pytest.mark.parametrize("change", [
    {"contours": None}, {"states": [{"IQ": 0}]}, {"method": "b"}, {"pin": "SCD"},
    {"hold": {"timing_type": "hold_rising", "edge": "rise_constraint"}}])
def test_contour_file_that_does_not_fit_fails(tmp_path, change):
    contours = tmp_path / "contours"
    path = contour_file(contours, **change)
    if change == {"contours": None}:
        data = json.loads(path.read_text())
        del data["contours"]
        path.write_text(json.dumps(data))
    with pytest.raises(ReplayError):
        plan_c(tmp_path, contours)


def test_garbled_contour_file_fails(tmp_path):
    contours = tmp_path / "contours"
    path = contour_file(contours)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ReplayError, match="does not parse"):
        plan_c(tmp_path, contours)
    data = json.loads(contour_file(contours).read_text())
    del data["contours"][0]["rays"][1]["root"]
    path.write_text(json.dumps(data))
    with pytest.raises(ReplayError, match="ray lacks"):
        plan_c(tmp_path, contours)


def test_missing_contour_file_fails_the_replay(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    code, _ = command(tmp_path, "--contours", str(tmp_path / "empty"),
                      lib=method_c_library(tmp_path), method="c")
    assert code == 2 and "contour file is missing" in last_line(capsys)


# simulation: the replay against the characteriser on two entries of its own table

def characterised_entry(folder):
    env = dict(os.environ, ULHC_BUILD=str(folder / "build"))
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.cli", "entry", "--cell", CELL, "--corner", CORNER,
         "--method", "a", "--pin", "D", "--kind", "setup", "--edge", "rise",
         "--data-slew", "0.01", "--clock-slew", "0.01"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def replayed(folder, lib):
    run = subprocess.run(
        [sys.executable, "-m", "ulholdcontour.replay", "--lib", str(lib), "--method", "a",
         "--corner", CORNER, "--extracted", str(ROOT / "netlists"), "--out", str(folder / "report.json")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    return run, json.loads((folder / "report.json").read_text())


@pytest.mark.sim
def test_replay_holds_our_own_values_and_catches_moved_ones(tmp_path):
    moved = write(tmp_path / "moved.lib", FIXTURE.read_text().replace(
        "0.0411, 0.0142", "0.0441, 0.0112"))
    for name in ("own", "moved"):
        (tmp_path / name).mkdir()
    work = [lambda: characterised_entry(tmp_path), lambda: replayed(tmp_path / "own", FIXTURE),
            lambda: replayed(tmp_path / "moved", moved)]
    with ThreadPoolExecutor(max_workers=2) as pool, Slots.from_environment(2) as slots:
        entry, (run, report), (moved_run, moved_report) = run_all(pool.submit, work, slots, 2)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1] == "replay: 2 points, 2 passed, 0 missed"
    first = next(p for p in report["points"] if p["clock_slew"] == pytest.approx(1e-11))
    assert first["value"] == pytest.approx(entry["value"], abs=0.01 * PS)
    assert first["runs"][0]["reference"] == pytest.approx(entry["reference"], abs=0.5 * PS)

    # 3 ps up passes short of it, 3 ps down fails beyond it
    assert moved_run.returncode == 1, moved_run.stdout + moved_run.stderr
    assert moved_run.stdout.strip().splitlines()[-1] == "replay: 2 points, 0 passed, 2 missed"
    assert "passes short in every state" in moved_run.stdout
    assert "fails beyond" in moved_run.stdout


def test_pair_whose_partner_is_missing_fails(tmp_path):
    # the library holds setup at (0.01, 0.01) and (0.01, 0.1225) ns; the contour file only the first
    contours = tmp_path / "contours"
    contour_file(contours, index_2=[1e-11], setup_values=[[60e-12]], hold_values=[[-20e-12]])
    with pytest.raises(ReplayError, match="no value at"):
        plan_c(tmp_path, contours)


def test_q_is_read_a_window_after_the_clock_or_the_nearer_data_edge():
    _, corner = corner_view("ss_n40C_1v60")
    edges = replay.Edges(corner.thresholds, corner.far_margin)
    data_slew, clock_slew, t_c = 5e-9, 3.03e-9, 20e-9
    ramp = 5e-9 / 0.6
    far = edges.far(data_slew, clock_slew)
    assert edges.ramp(data_slew, True) == pytest.approx(ramp)
    # setup runs: the hold edge at the far value can't move Q
    assert replay.read_after(edges, t_c, far, far, data_slew) == t_c
    assert replay.read_after(edges, t_c, far + 1e-12, far, data_slew) == t_c
    # hold runs and contour points: after the data's last edge has ended
    assert replay.read_after(edges, t_c, far - 1e-12, far, data_slew) == pytest.approx(t_c + far - 1e-12 + ramp)
    assert replay.read_after(edges, t_c, -1.947e-9, far, data_slew) == pytest.approx(t_c + ramp)
    assert replay.read_after(edges, t_c, 0.3e-9, far, data_slew) == pytest.approx(t_c + 0.3e-9 + ramp)
