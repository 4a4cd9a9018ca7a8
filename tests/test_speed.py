import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ulholdcontour import speed
from ulholdcontour.kit import ConstraintRange

ROOT = Path(__file__).resolve().parent.parent


def test_speed_list_starts_from_an_empty_cache(tmp_path):
    # a filled cache folder from an earlier list must be gone before the first run
    folder = tmp_path / "speed" / "state"
    (folder / "cache").mkdir(parents=True)
    (folder / "cache" / "speed.jsonl").write_text(json.dumps({"key": "k", "record": {}, "check": "x"}) + "\n")
    (folder / "cache" / "other.jsonl").write_text("garbled\n")
    code = ("import sys; from pathlib import Path; from ulholdcontour import speed; "
            "kit_cell, bench, cload = speed.bench_for(Path(sys.argv[1]), 'state'); "
            "print(len(bench.cache.records), sorted(p.name for p in Path(sys.argv[1], 'cache').iterdir()))")
    run = subprocess.run([sys.executable, "-c", code, str(folder)], cwd=ROOT, capture_output=True,
                         text=True, timeout=120, env=dict(os.environ))
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.split()[0] == "0"
    assert "other.jsonl" not in run.stdout and "speed.jsonl" not in run.stdout


def test_speed_points_are_the_least_middle_and_greatest_of_the_start_grid():
    span = ConstraintRange(related=(0.02e-9, 1.0e-9), constrained=(0.01e-9, 1.5e-9))
    points = speed.speed_points(span, 5)
    assert points[0] == pytest.approx((0.01e-9, 0.02e-9))
    assert points[-1] == pytest.approx((1.5e-9, 1.0e-9))
    middle = points[1]
    assert middle[0] == pytest.approx((0.01e-9 * 1.5e-9) ** 0.5)
    assert middle[1] == pytest.approx((0.02e-9 * 1.0e-9) ** 0.5)


def test_unknown_prior_mode_is_refused():
    run = subprocess.run([sys.executable, "-m", "ulholdcontour.cli", "speed", "--prior", "nokit"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and "invalid choice" in run.stderr


def corner_report(corner, items):
    return {"corner": corner, "items": [{"transients": count, "seconds_per_transient": seconds,
                                         "points_per_transient": points} for count, seconds, points in items]}


def test_seconds_per_transient_weighs_each_item_by_its_transients():
    # 10 runs at 0.2 s and 30 at 0.6 s: 20 s over 40 runs
    report = corner_report("tt_025C_1v80", [(10, 0.2, 400), (30, 0.6, 500)])
    assert speed.seconds_per_transient(report) == pytest.approx(0.5)


def test_corners_are_compared_against_the_first():
    typical = corner_report("tt_025C_1v80", [(10, 0.2, 400), (30, 0.6, 500)])
    cold = corner_report("ss_n40C_1v60", [(20, 1.0, 700)])
    lines = speed.compare([typical, cold]).splitlines()
    assert lines[2] == "| tt_025C_1v80 | 40 | 475 | 0.500 | 1.00 |"
    assert lines[3] == "| ss_n40C_1v60 | 20 | 700 | 1.000 | 2.00 |"
    lines = speed.compare([cold, typical]).splitlines()
    assert lines[3] == "| tt_025C_1v80 | 40 | 475 | 0.500 | 0.50 |"


def test_a_list_with_no_transient_fails():
    with pytest.raises(speed.SpeedError, match="no transient"):
        speed.seconds_per_transient(corner_report("ss_n40C_1v60", [(0, None, None)]))


def test_unknown_corner_is_refused_before_any_run(tmp_path):
    run = subprocess.run([sys.executable, "-m", "ulholdcontour.cli", "speed", "--corner", "nokit_corner",
                          "--out", str(tmp_path / "speed")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and "no corner nokit_corner" in run.stderr
    assert not (tmp_path / "speed").exists()
