import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulholdcontour import gates, paths
from ulholdcontour.paths import PathError, Stage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "netlists"
CORNER = "tt_025C_1v80"
# clock period and input transition of the corner in design/sta.tcl, which the hand deck also uses (ns)
PERIOD = 1.8
TRANSITION = 0.1
PS = 1e-3
MUX = "sky130_fd_sc_hd__mux2_1"
NAND = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def kit():
    return paths.Kit(CORNER)


def two_cell_report():
    return (CASES / "path_two_cells.txt").read_text()


def first_path(text):
    return paths.parse_paths(text)[0]


def deck_of(path, kit, netlist="path_two_cells.v", gate_results=None, netlists=NETLISTS):
    return paths.build_deck(path, paths.read_netlist(CASES / netlist), kit, gate_results, PERIOD, TRANSITION,
                            netlists)


def write_results(folder, cell, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(data))
    return folder


def together(*jobs):
    with ThreadPoolExecutor(len(jobs)) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


# judge


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("which", ["arrival", "clock"])
@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_judge_holds_both_arrivals_to_ten_percent(which, sign, share, passed):
    path = first_path((CASES / "path_report_tt_min.txt").read_text())
    limit = 0.1 * path.arrival
    measured = {"arrival": path.arrival, "clock": path.capture_clock}
    measured[which] += sign * share * limit

    verdict = paths.judge(path, measured)
    assert verdict["passed"] is passed
    assert verdict["limit"] == pytest.approx(limit)
    assert verdict["errors"][which] == pytest.approx(sign * share * limit)
    assert verdict["error_pct"] == pytest.approx(10 * share)


# report parsing


def test_clean_report_parses():
    found = paths.parse_paths((CASES / "path_report_tt_min.txt").read_text())
    assert [path.endpoint for path in found] == ["_088_", "_089_", "_087_", "_116_", "_117_"]

    path = found[0]
    assert (path.startpoint, path.kind) == ("_089_", "min")
    assert path.arrival == pytest.approx(0.5930)
    assert path.capture_clock == pytest.approx(0.5665)
    assert path.slack == pytest.approx(-0.0044)
    assert (len(path.launch), len(path.capture)) == (10, 14)
    assert [point.rising for point in path.launch] == [True] * 10
    assert path.launch[-1].pin == "_088_/D"


def test_garbled_line_fails():
    text = (CASES / "path_report_tt_min.txt").read_text()
    garbled = text.replace("0.0464    0.0000    0.1831 ^ chain[2]", "0.04640.0000    0.1831 ^ chain[2]", 1)
    assert garbled != text
    with pytest.raises(PathError, match="can't be read"):
        paths.parse_paths(garbled)


def cut_short(text, marker, keep=0):
    """The report ending in its last path, at the start of the line holding marker or keep characters into it."""
    at = text.index(marker, text.rindex("Startpoint: "))
    if keep:
        return text[:at + keep]
    return text[:text.rindex("\n", 0, at) + 1]


@pytest.mark.parametrize("marker, keep, message", [
    ("data arrival time", 0, "cut short"),
    ("slack (", 0, "cut short"),
    ("_117_/D", len("_117_/D (sky130_fd"), "can't be read"),
])
def test_report_cut_short_fails(marker, keep, message):
    text = cut_short((CASES / "path_report_tt_min.txt").read_text(), marker, keep)
    with pytest.raises(PathError, match=message):
        paths.parse_paths(text)


# cells against the netlists


def test_missing_cell_netlist_fails(tmp_path, kit):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in ("dfxtp_1", "inv_1"):
        shutil.copy(NETLISTS / f"sky130_fd_sc_hd__{cell}.spice", folder)

    with pytest.raises(PathError, match="netlist of sky130_fd_sc_hd__buf_1 is missing"):
        deck_of(first_path(two_cell_report()), kit, netlists=folder)


def test_cell_type_unlike_netlist_fails(kit):
    text = two_cell_report().replace("(sky130_fd_sc_hd__buf_1)", "(sky130_fd_sc_hd__clkbuf_1)")
    with pytest.raises(PathError, match="_4_ is not a sky130_fd_sc_hd__clkbuf_1"):
        deck_of(first_path(text), kit)


# side inputs of a gate with several states


SLEWS = [0.01e-9, 0.05e-9, 0.2e-9, 0.8e-9]
LOADS = [1e-15, 4e-15, 16e-15]


def grid(everywhere, nearest):
    rows = [[everywhere] * len(LOADS) for _ in SLEWS]
    rows[1][1] = nearest
    return rows


@pytest.mark.parametrize("slowest", [0, 1])
def test_slowest_state_from_nearest_entry(tmp_path, kit, slowest):
    labels = ["A1=0 S=0", "A1=1 S=0"]
    chosen, other = labels[slowest], labels[1 - slowest]
    axes = {"index_1": SLEWS, "index_2": LOADS}

    # A1's group comes first and names the other state, as does cell_fall, so either mix-up shows
    wrong = f"A0={1 - slowest} S=1"
    decoy = {"related_pin": "A1", "sense": "positive_unate", "states": ["A0=0 S=1", "A0=1 S=1"],
             "set_by": {"cell_rise": grid(wrong, wrong)}}
    group = {"related_pin": "A0", "sense": "positive_unate", "states": labels,
             "set_by": {"cell_rise": grid(other, chosen), "cell_fall": grid(chosen, other)}}
    folder = write_results(tmp_path, MUX, {"groups": [decoy, group], "delay": [axes, axes]})

    # 0.06 ns and 3 fF lie nearest the second slew and the second load
    stage = Stage("_9_", MUX, "A0", "X", True, True)
    assert paths.slowest_state(folder, stage, "positive_unate", 0.06e-9, 3e-15, 2) == slowest
    assert paths.gate_side(kit, folder, stage, 0.06e-9, 3e-15) == {"A1": slowest, "S": 0}


# two-cell path against a hand-written deck


def run_hand_deck(folder):
    name = "path_two_cells.sp"
    text = (CASES / name).read_text()
    text = text.replace("PDK_ROOT", os.environ["PDK_ROOT"]).replace("NETLISTS", str(NETLISTS))
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    found = re.search(r"^arrival\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout[-2000:]
    return float(found.group(1)) / paths.NS


@pytest.mark.sim
def test_two_cell_deck_matches_hand_deck(tmp_path, kit):
    deck = deck_of(first_path(two_cell_report()), kit)
    assert deck.instances == ["_3_", "_4_", "_5_", "_6_"]

    generated, hand = together(lambda: paths.run_deck(deck, tmp_path / "generated"),
                               lambda: run_hand_deck(tmp_path / "hand"))
    print(f"two-cell arrival: generated {generated['arrival']:.5f} ns, hand {hand:.5f} ns")
    assert 0.2 < hand < 0.8
    assert generated["arrival"] == pytest.approx(hand, abs=1 * PS)
    assert generated["clock"] == pytest.approx(0.0, abs=1 * PS)


def test_flipped_edges_are_caught(kit):
    text = two_cell_report().replace("v _5_/Y", "^ _5_/Y").replace("v _6_/D", "^ _6_/D")
    assert text.count("^ _5_/Y") == 1 and text.count("^ _6_/D") == 1

    # A rising Y after a rising A is no arc of inv_1, so the deck is refused before ngspice runs.
    with pytest.raises(PathError, match="inv_1 has no positive_unate arc from A"):
        deck_of(first_path(text), kit)


# fanout held at its capacitance state


@pytest.mark.sim
def test_fanout_copy_held_where_its_capacitance_was_measured(tmp_path, kit):
    function = kit.cell(NAND).pins["Y"].function
    measured = gates.capacitance_side(gates.timing_groups(function, kit.inputs(NAND)), "A")
    assert measured == {"B": 1}

    path = first_path(two_cell_report())
    decks = {}
    for level, side in ((1, measured), (0, {"B": 0})):
        folder = write_results(tmp_path / f"results_b{level}", NAND, {"capacitance_sides": {"A": side}})
        decks[level] = deck_of(path, kit, "path_fanout.v", folder)
        assert "_8___A" in decks[level].instances
        assert re.search(rf"^vtie__8___a_b tie__8___a_b 0 {level * 1.8:g}$", decks[level].text, re.M)

    # the B-high deck again at a quarter of the time step, for the simulator's own spread
    finer = paths.Deck(decks[1].text.replace(" 0 20p\n", " 0 5p\n"), decks[1].instances, decks[1].measures)
    assert finer.text != decks[1].text
    high, low, fine = together(*[lambda deck=deck, name=name: paths.run_deck(deck, tmp_path / name)
                                 for deck, name in ((decks[1], "high"), (decks[0], "low"), (finer, "fine"))])

    effect = high["arrival"] - low["arrival"]
    noise = abs(fine["arrival"] - high["arrival"])
    print(f"B high {high['arrival']:.5f} ns, B low {low['arrival']:.5f} ns, step spread {noise / PS:.3f} ps")
    # with B high the copy's Y follows A, and the Miller charge slows the net
    assert effect > 1 * PS
    assert effect > 10 * noise


@pytest.mark.parametrize("spare, fails", [(0, False), (-1, True)])
def test_deck_just_past_its_cell_limit_fails(kit, monkeypatch, spare, fails):
    cells = len(deck_of(first_path(two_cell_report()), kit).instances)
    monkeypatch.setattr(paths, "CELL_LIMIT", cells + spare)
    if fails:
        with pytest.raises(paths.PathError, match="over"):
            deck_of(first_path(two_cell_report()), kit)
    else:
        assert len(deck_of(first_path(two_cell_report()), kit).instances) == cells


def test_period_of_a_corner_that_sta_tcl_does_not_time_fails():
    assert paths.design_settings("tt_025C_1v80") == (1.80, 0.1)
    with pytest.raises(PathError, match="no period at nokit"):
        paths.design_settings("nokit")
