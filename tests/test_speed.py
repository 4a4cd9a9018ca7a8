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
