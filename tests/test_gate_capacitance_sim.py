import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__xor2_1"
VDD = 1.8
FF = 1e-15
# third of 8 transitions spread geometrically over the kit's 0.01-1.5 ns
SLEW = 4.1854326680244196e-11
# The two sides agree within 0.004 fF, while B's rise and fall differ by about 0.07 fF.
# We keep the tolerance under half of that gap, so a swapped rise and fall would fail.
TOLERANCE = 0.01 * FF

PRODUCT = """
import json, sys
from ulholdcontour.cache import Cache
from ulholdcontour.config import BUILD, ROOT, corner_view, models
from ulholdcontour.delay import GateCapacitanceBench
cell, slew = sys.argv[1], float(sys.argv[2])
_, corner = corner_view("tt_025C_1v80")
cache = Cache(BUILD / "cache" / cell / corner.name, "gate")
bench = GateCapacitanceBench(cell, corner, ROOT / "netlists" / f"{cell}.spice", models(), cache, None, "X",
                             slew=slew, side_levels={"A": 0})
print(json.dumps(bench.measure_pins(["B"])["B"]))
"""


def product(tmp_path):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "build"))
    run = subprocess.run([sys.executable, "-c", PRODUCT, CELL, repr(SLEW)], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def hand(tmp_path):
    name = "gate_capacitance.sp"
    text = (ROOT / "tests" / "cases" / name).read_text()
    text = text.replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("NETLIST", str(ROOT / "netlists" / f"{CELL}.spice"))
    (tmp_path / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    lines = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]
    assert len(lines) == 1, run.stdout[-2000:]
    return [abs(float(charge)) / VDD for charge in lines[0]]


def agrees(ours, rise, fall):
    return abs(ours["rise"] - rise) <= TOLERANCE and abs(ours["fall"] - fall) <= TOLERANCE


@pytest.mark.sim
def test_gate_pin_capacitance_agrees_with_hand_written_deck(tmp_path):
    ours = product(tmp_path)
    rise, fall = hand(tmp_path)

    # deck sanity
    assert 1 * FF < rise < 10 * FF
    assert abs(rise - fall) > 2 * TOLERANCE

    # product against deck
    assert ours["rise"] == pytest.approx(rise, abs=TOLERANCE)
    assert ours["fall"] == pytest.approx(fall, abs=TOLERANCE)
    assert not agrees({"rise": ours["fall"], "fall": ours["rise"]}, rise, fall)
