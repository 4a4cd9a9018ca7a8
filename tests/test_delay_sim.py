import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

PRODUCT = """
import json, sys
from ulholdcontour.bench import bench_for
from ulholdcontour.delay import ClearBench, LatchDelayBench
cell, arc = sys.argv[1], sys.argv[2]
if arc == "clear":
    kind, extra = ClearBench, {"clear_pin": "RESET_B", "fixed_slew": 10e-12}
else:
    kind, extra = LatchDelayBench, {"data_pin": "D"}
_, _, bench = bench_for(kind, cell, "tt_025C_1v80", "delay-" + arc, **extra)
state = {"CLK": 1, "D": 1} if arc == "clear" else {}
record = bench.transient(state, 10e-12, 0.5e-15)
print(json.dumps({key: float(value) for key, value in record.items() if key not in ("converged", "remedy")}))
"""


def product(tmp_path, cell, arc):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    run = subprocess.run([sys.executable, "-c", PRODUCT, cell, arc], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def hand(tmp_path, name, cell):
    text = (ROOT / "tests" / "cases" / name).read_text()
    text = text.replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("NETLIST", str(ROOT / "netlists" / f"{cell}.spice"))
    (tmp_path / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    lines = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]
    assert len(lines) == 1, run.stdout[-2000:]
    return [float(field) for field in lines[0]]


@pytest.mark.sim
def test_clear_arc_agrees_with_hand_written_deck(tmp_path):
    cell = "sky130_fd_sc_hd__dfrtp_4"
    ours = product(tmp_path, cell, "clear")
    q_high, crossing, upper, lower = hand(tmp_path, "clear_delay.sp", cell)
    assert q_high > 0.9 * 1.8
    assert ours["cell_fall"] == pytest.approx(crossing - 4e-9, rel=0.01)
    assert ours["fall_transition"] == pytest.approx(lower - upper, rel=0.02)
    assert 100 * PS < ours["cell_fall"] < 600 * PS


@pytest.mark.sim
def test_latch_data_arc_agrees_with_hand_written_deck(tmp_path):
    cell = "sky130_fd_sc_hd__dlxtp_1"
    ours = product(tmp_path, cell, "latch")
    rise, fall = hand(tmp_path, "latch_data_to_q.sp", cell)
    assert ours["data.cell_rise"] == pytest.approx(rise - 2e-9, rel=0.01)
    assert ours["data.cell_fall"] == pytest.approx(fall - 4e-9, rel=0.01)
    assert ours["cell_rise"] != pytest.approx(ours["data.cell_rise"], rel=0.01)
