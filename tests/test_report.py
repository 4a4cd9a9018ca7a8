import json
import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from ulholdcontour import contour, figures, report
from ulholdcontour.figures import FigureError

PS = 1e-12
NS = 1e-9
RUN = "make hot of 2026-12-23 at 0000000"
CELL = "sky130_fd_sc_hd__dfxtp_1"
HOT = "ss_125C_1v60"
KIT = "tt_025C_1v80"
SLEWS = [0.01 * NS, 0.1 * NS, 1.5 * NS]
ANGLES = (15.0, 30.0, 45.0, 60.0, 75.0)


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def library_text(cells, corner):
    groups = "".join(f'  cell ("{cell}") {{\n    area : {index + 1};\n  }}\n' for index, cell in enumerate(cells))
    return (f'library ("ulholdcontour_{corner}") {{\n  delay_model : "table_lookup";\n  time_unit : "1ns";\n'
            f"{groups}}}\n")


def rays(roots, states=None):
    return [{"angle": angle, "root": root * PS, "state": 0 if states is None else states[index]}
            for index, (angle, root) in enumerate(zip(ANGLES, roots))]


def entry(x, y, corner, length, plotted, grid=True, labels=1):
    item = {"data_slew": x, "clock_slew": y, "grid": grid, "corner": [value * PS for value in corner],
            "collapsed": length == 0, "ray_length": length * PS, "optimism": length / math.sqrt(2) * PS,
            "pair": [(corner[0] + length / math.sqrt(2)) * PS, (corner[1] + length / math.sqrt(2)) * PS],
            "rays": [], "setters": [0, 0, 0], "plotted": plotted}
    if plotted:
        item["rays"] = rays([60.0, 40.0, length, 45.0, 70.0])
        item["knee"] = {"angle": 30.0, "pair": [(corner[0] + 40 * math.cos(math.radians(30))) * PS,
                                                 (corner[1] + 40 * math.sin(math.radians(30))) * PS],
                        "sum": 0.0, "bound": False}
        if labels > 1:
            item["own"] = [{"corner": item["corner"], "pair": item["pair"], "ray_length": length * PS,
                            "rays": rays([60.0, 40.0, length, 45.0, 70.0], [k] * 5), "knee": item["knee"]}
                           for k in range(labels)]
    return item


def contour_file(pin, edge, worst_first=True, labels=("none",), cell=CELL):
    """Two grid entries of unequal optimism, the worst first or last, and one unseen centre."""
    setup, hold = f"{edge}_constraint", f"{'fall' if edge == 'rise' else 'rise'}_constraint"
    small = entry(SLEWS[0], SLEWS[0], (100.0, -20.0), 10.0, True, labels=len(labels))
    large = entry(SLEWS[2], SLEWS[2], (300.0, 50.0), 80.0, True, labels=len(labels))
    middle = entry(SLEWS[1], SLEWS[1], (200.0, 10.0), 30.0, False, grid=False)
    grid = [small, large] if worst_first else [large, small]
    objects = [SimpleNamespace(optimism=item["optimism"], setters=item["setters"]) for item in grid]
    at, state, optimism = contour.worst_pair(objects)
    worst = grid[at]
    return {"cell": cell, "corner": HOT, "method": "c", "pin": pin,
            "setup": {"timing_type": "setup_rising", "edge": setup},
            "hold": {"timing_type": "hold_rising", "edge": hold}, "labels": list(labels),
            "index_1": [SLEWS[0], SLEWS[2]], "index_2": [SLEWS[0], SLEWS[2]],
            "contours": grid + [middle],
            "worst_pair": {"data_slew": worst["data_slew"], "clock_slew": worst["clock_slew"], "state": state,
                           "label": labels[0], "optimism": optimism, "ray_length": worst["ray_length"]},
            "simulations": 50, "cache_hits": 5}


ITEMS = ["D setup_rising rise_constraint", "D setup_rising fall_constraint",
         "D hold_rising rise_constraint", "D hold_rising fall_constraint"]


def results(method, corner, errors, left_out=(), kit=None, cell=CELL):
    figures_list, constraints = [], {}
    for item in ITEMS:
        pin, timing_type, which = item.split()
        figure = {"item": item, "unseen_worst_ps": max(errors, key=abs), "runs_per_entry": 5.0, "grid": [2, 2],
                  "states": ["none"], "rounds": 1,
                  "unseen_errors": [[SLEWS[1], SLEWS[1], value * PS] for value in errors]}
        if kit is not None:
            figure["kit_errors_pct"] = kit
            figure["kit_median_pct"] = float(sorted(kit)[len(kit) // 2])
        figures_list.append(figure)
        if item not in left_out:
            # method a's setup table: 100 ps at the least slews rising to 400 ps at the greatest
            values = [[100 * PS, 200 * PS], [300 * PS, 400 * PS]]
            constraints.setdefault((pin, timing_type), {"pin": pin, "related_pin": "CLK",
                                                        "timing_type": timing_type})[which] = {
                "index_1": [SLEWS[0], SLEWS[2]], "index_2": [SLEWS[0], SLEWS[2]], "values": values}
    return {"cell": cell, "corner": corner, "method": method, "figures": figures_list,
            "constraints": list(constraints.values()),
            "left_out": [{"item": item, "reason": "kit median error 13.7% over the 10% bound"}
                         for item in left_out]}


def replay_report(method, corner, cell=CELL):
    return {"method": method, "corner": corner, "tables": [
        {"cell": cell, "table": "D rise setup, fall hold", "states": ["none"], "decks": 2, "points": 8,
         "passed": 8, "missed": 0},
        {"cell": "sky130_fd_sc_hd__other", "table": "D rise setup, fall hold", "states": ["none"], "decks": 1,
         "points": 3, "passed": 3, "missed": 0}]}


def make_build(root, corner=HOT, methods="abc", errors=(1.0, 0.99, 1.01, -5.01), left_out=(), kit=None,
               worst_first=True, failed_contour=False, cell=CELL):
    build = root / "build"
    for method in methods:
        write(build / "results" / method / corner / f"{cell}.json",
              results(method, corner, list(errors), left_out if method == "a" else (), kit, cell))
        write(build / "replay" / method / corner / "report.json", replay_report(method, corner, cell))
        library = build / "lib" / method / f"{corner}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(library_text([cell], corner))
        if method != "c":
            for item in ("D.setup.rise", "D.hold.fall"):
                write(build / "tables" / method / corner / cell / f"{item}.json",
                      {"simulations": 100, "cache_hits": 10, "index_1": [1, 2], "index_2": [1, 2, 3]})
    if "c" in methods:
        for edge in ("rise", "fall"):
            part = contour_file("D", edge, worst_first, cell=cell)
            part["corner"] = corner
            if failed_contour and edge == "fall":
                part = {key: part[key] for key in ("cell", "corner", "method", "pin", "setup", "hold", "labels",
                                                   "simulations", "cache_hits")}
                part["failed"] = "round 2: search ran out of steps"
            write(build / "tables" / "c" / corner / cell / f"D.contour.{edge}.json", part)
    return build


def pdk_root(folder):
    write(folder / "sky130A" / ".config" / "nodeinfo.json",
          {"build": {"open_pdks": "1.0.493"}, "reference": {"sky130_fd_sc_hd": "2a8fc299668dd3f2"}})
    return folder


@pytest.fixture(autouse=True)
def pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root(tmp_path / "pdk")))


def figure_of(build, corner=HOT, keep=None):
    libraries = {method: build / "lib" / method / f"{corner}.lib" for method in "abc"}
    return figures.cell_figure(build, corner, CELL, RUN, libraries, corner == KIT, keep)


# histogram bins

def test_bin_edges_close_away_from_zero():
    assert figures.bin_of(1.0, 0.5) == 1
    assert figures.bin_of(0.99, 0.5) == 1
    assert figures.bin_of(1.01, 0.5) == 2
    assert figures.bin_of(-1.0, 0.5) == -2
    assert figures.bin_of(-0.99, 0.5) == -2
    assert figures.bin_of(0.0, 0.5) == 0
    assert figures.bin_of(-0.01, 0.5) == -1


def test_value_on_the_bound_is_inside_and_just_past_is_beyond():
    for sign in (1, -1):
        inside, beyond = figures.bin_of(sign * 5.0, 0.5), figures.bin_of(sign * 5.01, 0.5)
        # the bar's edge nearer zero against the bound line
        near = lambda key: key * 0.5 if sign > 0 else (key + 1) * 0.5
        assert abs(near(inside)) < 5.0
        assert abs(near(beyond)) >= 5.0


def test_garbled_histogram_value_fails():
    for value in (float("nan"), float("inf"), None, "1.0", True):
        with pytest.raises(FigureError):
            figures.binned([1.0, value], 0.5)


def test_bins_are_sparse_and_in_order():
    # a kit error of 1,580% costs one bin, not 1,580 empty ones
    assert figures.binned([1580.0, 3.2, 3.5, 0.0], 1.0) == {"width": 1.0, "bin": [0, 3, 1579], "count": [1, 2, 1]}


@pytest.mark.parametrize("bins", [
    {"width": 1.0, "bin": [1, 2], "count": [1]},
    {"width": 1.0, "bin": [2, 1], "count": [1, 1]},
    {"width": 1.0, "bin": [1, 1], "count": [1, 1]},
    {"width": 1.0, "bin": [1], "count": [0]},
    {"width": 1.0, "first": 0, "count": [1]},
    [1, 2],
])
def test_garbled_bins_fail(bins):
    with pytest.raises(FigureError):
        figures.bin_counts(bins)


def test_bins_beyond_the_reach_are_counted_and_not_drawn():
    figure, axes = report.plt.subplots()
    bins = figures.binned([2.0, 29.0, 30.0, 30.01, 1580.0], 1.0)
    # the axis ends at 30%: 30.0 lies in (29, 30] and is drawn, 30.01 and 1,580 are not
    assert report.bars(axes, bins, "tab:red", "c", step=True, reach=(0.0, 30.0)) == 2
    report.plt.close(figure)




# the figure file against the build, by hand

def test_contour_point_and_histogram_count_by_hand(tmp_path):
    data = figure_of(make_build(tmp_path))
    pair = data["methods"]["c"]["pairs"][1]
    assert pair["name"] == "D rise setup, fall hold"
    least = pair["entries"][0]
    assert least["at"] == ["least slews"]
    # corner (100, -20) ps, ray of 40 ps at 30 degrees: 100 + 40 cos 30, -20 + 40 sin 30
    column = least["envelope"]["angle"].index(30.0)
    assert least["envelope"]["setup"][column] == 134.64
    assert least["envelope"]["hold"][column] == 0.0
    counts = figures.bin_counts(data["methods"]["b"]["unseen_bins"])
    # four tables, each with 1.0 and 0.99 in (0.5, 1.0], 1.01 in (1.0, 1.5] and -5.01 in [-5.5, -5.0)
    assert counts == {1: 8, 2: 4, -11: 4}
    # the sixteen values in order: four -5.01, four 0.99, four 1.0, four 1.01; the middle two 0.99 and 1.0
    assert data["methods"]["b"]["unseen_median"] == pytest.approx(0.995, abs=0.0051)
    assert data["methods"]["b"]["tables"]["unseen_worst"] == [-5.01] * 4
    assert data["runs"] == {"a": RUN, "b": RUN, "c": RUN}
    assert list(data)[:2] == ["generator", "runs"]


def test_replay_rows_of_the_cell_only(tmp_path):
    replay = figure_of(make_build(tmp_path))["methods"]["a"]["replay"]
    assert replay["table"] == ["D rise setup, fall hold"]
    assert (replay["states"], replay["decks"], replay["held"], replay["missed"]) == ([1], [2], [8], [0])


def test_worst_pair_in_both_orders(tmp_path):
    for first in (True, False):
        root = tmp_path / str(first)
        data = figure_of(make_build(root, worst_first=first))
        worst = data["methods"]["c"]["pairs"][0]["worst"]
        assert worst["slews"] == [1.5, 1.5]
        assert worst["b"] == [300.0, 50.0]
        assert worst["optimism"] == round(80 / math.sqrt(2), 2)
        # method a by lookup at the worst entry, the greatest corner of its table
        looked = data["methods"]["a"]["looked_up"]
        place = looked["slews"].index([1.5, 1.5])
        assert (looked["setup"][place], looked["hold"][place]) == (400.0, 400.0)
        rows = report.worst_rows(data)
        assert rows[0][-1] == "(400.00, 400.00) looked up"


def test_lookup_off_the_grid_in_both_axes(tmp_path):
    table = figures.Table([1.0, 3.0], [10.0, 30.0], [[1.0, 2.0], [3.0, 5.0]])
    # bilinear at (2, 20): the mean of the four corners
    assert table.lookup(2.0, 20.0) == pytest.approx(2.75)


# refusals

def test_missing_results_part_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "replay" / "b" / HOT / "report.json").unlink()
    with pytest.raises(FigureError, match="replay of method b"):
        figure_of(build)


def test_results_without_unseen_errors_fail(tmp_path):
    build = make_build(tmp_path)
    path = build / "results" / "a" / HOT / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["figures"][0].pop("unseen_errors")
    path.write_text(json.dumps(data))
    with pytest.raises(FigureError, match="no unseen-point errors"):
        figure_of(build)


def test_figure_file_missing_garbled_or_oversized_fails(tmp_path):
    with pytest.raises(FigureError, match="no figure file"):
        figures.read(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generator": "ulholdcontour.figures", ')
    with pytest.raises(FigureError, match="garbled"):
        figures.read(garbled)
    stranger = tmp_path / "stranger.json"
    stranger.write_text(json.dumps({"generator": "someone else", "methods": {}}))
    with pytest.raises(FigureError, match="not written by"):
        figures.read(stranger)
    big = tmp_path / "big.json"
    big.write_text(" " * (figures.LIMIT_BYTES + 1))
    with pytest.raises(FigureError, match="over the"):
        figures.read(big)


def sdfxtp_2_figure(rays_each=7):
    """A figure file shaped as sdfxtp_2's: three pins, two states on D and SCD, four on SCE."""
    states = {"D": 2, "SCD": 2, "SCE": 4}
    pairs, points = [], 0
    for pin, count in states.items():
        for edge in ("rise", "fall"):
            entries = []
            for at in ("least slews", "greatest slews", "worst pair"):
                columns = lambda: {"angle": [round(45.0 + k * 12.34, 2) for k in range(rays_each)],
                                   "setup": [123.45 + k for k in range(rays_each)],
                                   "hold": [-23.45 - k for k in range(rays_each)]}
                own = [{"corner": [101.23, -12.34], **columns()} for k in range(count)]
                envelope = {**columns(), "state": [k % count for k in range(rays_each)]}
                points += rays_each * (count + 1)
                entries.append({"at": [at], "slews": [0.0123456, 1.23456], "corner": [101.23, -12.34],
                                "written": [111.11, -2.22], "setters": [0, 1, 1], "optimism": 9.88,
                                "knee": {"setup": 105.5, "hold": -6.6, "angle": 37.5, "bound": False},
                                "envelope": envelope, "own": own})
            pairs.append({"name": f"{pin} {edge} setup", "setup": "x", "hold": "y", "entries": entries,
                          "worst": {"slews": [0.0123456, 1.23456], "b": [1.0, 2.0], "b_set_by": ["a", "b"],
                                    "c": [3.0, 4.0], "c_set_by": "c", "optimism": 1.41, "ray_length": 2.0},
                          "states": [f"state {k}" for k in range(count)]})
    methods = {}
    for method in "abc":
        tables = {name: [] for name in ("item", "reason", "grid", "rounds", "states", "set_by",
                                        "unseen_count", "unseen_median", "unseen_worst", "kit_count",
                                        "kit_median", "kit_worst")}
        bins = {"item": [], "median": [], "bins": []}
        for pin in states:
            for item in ITEMS:
                name = item.replace("D ", f"{pin} ")
                # method b leaves five of its twelve tables out, as at tt
                left = method == "b" and len(tables["item"]) < 5
                for key, value in (("item", name),
                                   ("reason", "kit median error 24.5% over the 10% bound" if left else ""),
                                   ("grid", "23x26"),
                                   ("rounds", 3), ("states", states[pin]), ("set_by", "SCE=0 SCD=1"),
                                   ("unseen_count", 598), ("unseen_median", -0.12), ("unseen_worst", 4.99),
                                   ("kit_count", 9), ("kit_median", 24.5), ("kit_worst", 1580.31)):
                    tables[key].append(value)
                bins["item"].append(name)
                bins["median"].append(24.5)
                # the kit's tables have 3 by 3 entries, each in a bin of its own, one far out
                bins["bins"].append({"width": 1.0, "bin": [3, 9, 14, 24, 31, 57, 120, 480, 1580],
                                     "count": [1] * 9})
        methods[method] = {"run": RUN, "digest": "0" * 64, "tables": tables,
                           "unseen_bins": {"width": 0.5, "bin": list(range(-10, 10)), "count": [40] * 20},
                           "unseen_median": -0.12,
                           "kit_bins": bins,
                           "replay": {"table": [p["name"] for p in pairs], "states": [2] * 6, "decks": [4] * 6,
                                      "points": [598] * 6, "held": [598] * 6, "missed": [0] * 6, "failed": [""] * 6},
                           "manifest": {"transients": 14492, "cache_hits": 1000, "revision": "1adbf54",
                                        "ngspice": "ngspice-45", "pdk": "open_pdks 1.0.493"}}
    methods["c"]["pairs"] = pairs
    data = {"generator": figures.GENERATOR, "runs": {m: RUN for m in "abc"},
            "cell": "sky130_fd_sc_hd__sdfxtp_2", "corner": KIT, "kit_corner": True, "methods": methods}
    return data, points


def test_sdfxtp_2_figure_file_fits_and_a_larger_one_fails(tmp_path):
    data, points = sdfxtp_2_figure()
    assert 450 <= points <= 470
    size = figures.write(tmp_path / "sdfxtp_2.json", data)
    assert size <= figures.LIMIT_BYTES
    assert figures.read(tmp_path / "sdfxtp_2.json")["cell"] == "sky130_fd_sc_hd__sdfxtp_2"
    larger, _ = sdfxtp_2_figure(rays_each=14)
    with pytest.raises(FigureError, match="over the"):
        figures.write(tmp_path / "larger.json", larger)


# drawing

@pytest.fixture
def drawn(monkeypatch):
    texts = []
    original = report.gap

    def record(axes, text, **options):
        texts.append(text)
        original(axes, text, **options)

    monkeypatch.setattr(report, "gap", record)
    return texts


def test_left_out_table_and_missing_contour_are_labelled_gaps(tmp_path, drawn):
    build = make_build(tmp_path, left_out=("D setup_rising rise_constraint",), failed_contour=True)
    data = figure_of(build)
    path = report.page(data, tmp_path / "out")
    text = path.read_text()
    assert "no method a pair: D setup_rising rise_constraint not written: kit median error 13.7%" in text
    assert any("no contour, round 2: search ran out of steps" in gap for gap in drawn)
    assert "left out: kit median error 13.7% over the 10% bound" in text
    assert (tmp_path / "out" / HOT / "dfxtp_1.contours.png").stat().st_size > 0


def test_method_b_alone_draws_gaps_for_a_and_c(tmp_path, drawn):
    data = figure_of(make_build(tmp_path, methods="b"))
    text = report.page(data, tmp_path / "out").read_text()
    assert "No worst pair: method c is not built" in text
    assert any("method c is not built" in gap for gap in drawn)
    assert any(gap.startswith("method a: not built") for gap in drawn)


def test_hot_page_has_no_kit_histogram_and_says_why(tmp_path):
    data = figure_of(make_build(tmp_path))
    text = report.page(data, tmp_path / "out").read_text()
    assert "No kit histogram: the kit ships no Liberty at ss_125C_1v60" in text
    assert not (tmp_path / "out" / HOT / "dfxtp_1.kit.png").exists()
    assert (tmp_path / "out" / HOT / "dfxtp_1.unseen.png").exists()


def test_kit_page_marks_the_median(tmp_path):
    build = make_build(tmp_path, corner=KIT, kit=[2.0, 9.0, 13.7, 20.0, 30.0])
    data = figure_of(build, corner=KIT)
    assert data["methods"]["b"]["kit_bins"]["median"] == [13.7] * 4
    report.page(data, tmp_path / "out")
    assert (tmp_path / "out" / KIT / "dfxtp_1.kit.png").stat().st_size > 0


# make report against the samples

def study(tmp_path, run=RUN, pending_rows=""):
    build = make_build(tmp_path)
    folder = tmp_path / "figures"
    figures.write(folder / HOT / f"{CELL}.json", figure_of(build))
    samples_folder = tmp_path / "samples"
    for method in "abc":
        text = library_text([CELL], HOT).replace("    area : 1;", f"    /* run: {run} */\n    area : 1;")
        path = samples_folder / method / f"{HOT}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + pending_rows)
    return ["--figures", str(folder), "--libraries", str(samples_folder), "--samples",
            "--pending", str(pending), "--out", str(tmp_path / "report")]


def test_report_draws_the_committed_figures(tmp_path):
    assert report.main(study(tmp_path)) == 0
    assert (tmp_path / "report" / HOT / "dfxtp_1.md").exists()


def test_report_fails_on_another_run_than_the_sample(tmp_path, capsys):
    assert report.main(study(tmp_path, run="make hot of 2026-12-22 at 75af6fb")) == 1
    assert "its cell group in" in capsys.readouterr().out


def test_report_fails_on_a_changed_sample(tmp_path, capsys):
    args = study(tmp_path)
    path = tmp_path / "samples" / "b" / f"{HOT}.lib"
    path.write_text(path.read_text().replace("area : 1;", "area : 2;"))
    assert report.main(args) == 1
    assert "does not match its cell group" in capsys.readouterr().out


def test_report_fails_on_a_garbled_figure_file(tmp_path, capsys):
    args = study(tmp_path)
    path = tmp_path / "figures" / HOT / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["methods"]["c"]["pairs"][0]["entries"][0]["envelope"]
    path.write_text(json.dumps(data))
    assert report.main(args) == 1
    assert "garbled" in capsys.readouterr().out


def test_report_fails_on_a_sample_cell_with_no_figure_or_row(tmp_path, capsys):
    args = study(tmp_path)
    extra = tmp_path / "samples" / "a" / f"{KIT}.lib"
    extra.write_text(library_text([CELL], KIT).replace("    area : 1;", f"    /* run: {RUN} */\n    area : 1;"))
    assert report.main(args) == 1
    assert "has no figure" in capsys.readouterr().out
    (tmp_path / "pending").write_text(f"ulhc:report:{KIT}/{CELL}  not drawn: the build is gone\n")
    assert report.main(args) == 0


def test_report_fails_on_a_row_for_a_drawn_cell(tmp_path, capsys):
    args = study(tmp_path, pending_rows=f"ulhc:report:{HOT}/{CELL}  not drawn: the build is gone\n")
    assert report.main(args) == 1
    assert "is drawn" in capsys.readouterr().out


def test_a_build_report_ignores_the_study_rows(tmp_path):
    # CI draws its own build of a cell whose study page is not drawn; the row is the study's
    args = study(tmp_path, pending_rows=f"ulhc:report:{HOT}/{CELL}  not drawn: the build is gone\n")
    args.remove("--samples")
    assert report.main(args) == 0


def slack_record():
    check = {"complete": ["a", "c"], "endpoints": ["_1_/D", "_2_/D"], "reference": "c",
             "reference_is": "method c", "slack": {"a": {"_1_/D": 0.1, "_2_/D": 0.2},
                                                   "c": {"_1_/D": 0.05, "_2_/D": 0.1}},
             "no_figure": {"b": ["dfxtp_1 D setup_rising rise_constraint: left out, kit median error 13.7%"]}}
    record = {"generated": "by ulholdcontour.slack from make slack of 2026-12-23 at f17b4b9",
              "corners": [{"corner": KIT, "checks": {"setup": check, "hold": check}}],
              "left_out": {"ff_n40C_1v95": "no figure: the kit's ff tables follow the older models"}}
    return record


def test_slack_page_draws_a_missing_method_as_a_gap(tmp_path, drawn):
    text = report.slack_page(slack_record(), tmp_path).read_text()
    assert "method b: no figure, dfxtp_1 D setup_rising rise_constraint: left out" in text
    assert any("ff_n40C_1v95, setup and hold: no figure" in gap for gap in drawn)
    assert (tmp_path / "slack.png").stat().st_size > 0


def test_matplotlib_keeps_out_of_home():
    assert os.environ.get("MPLCONFIGDIR", "").endswith("build/matplotlib") or "MPLCONFIGDIR" not in os.environ


def test_slack_record_with_no_corner_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no corner"):
        report.slack_page({"generated": "by a test", "corners": []}, tmp_path)


def test_index_errors_give_count_median_and_worst(tmp_path):
    build = make_build(tmp_path, corner=KIT, kit=[2.0, 9.0, 13.7, 20.0, 30.0])
    unseen, kit = report.errors_text(figure_of(build, corner=KIT)["methods"]["b"])
    # four tables of 1.0, 0.99, 1.01 and -5.01 ps; kit medians 13.7%, worst 30.0%
    assert unseen.startswith("16 points, median +")
    assert unseen.endswith(", worst -5.01 ps")
    assert kit == ", ".join(["5 at 13.7% (worst 30.0%)"] * 4)


def test_knee_against_the_written_pair_by_hand(tmp_path):
    data = figure_of(make_build(tmp_path))
    rows = [row for row in report.knee_rows(data) if row[0] == "D rise setup, fall hold" and row[1] == "least slews"]
    # corner (100, -20) ps, ray of 10 ps at 45 degrees: written (107.07, -12.93); knee on the 40 ps ray at
    # 30 degrees: (134.64, 0.00); s + h 94.14 against 134.64
    assert rows == [["D rise setup, fall hold", "least slews", "(0.01, 0.01)", "(107.1, -12.9)", "(134.6, 0.0)",
                     "30.00", "-40.5"]]


def test_a_knee_not_found_is_a_row_that_says_so(tmp_path):
    data = figure_of(make_build(tmp_path))
    data["methods"]["c"]["pairs"][0]["entries"][0]["knee"] = {"failed": "ray at 82.5 degrees: no bracket"}
    assert report.knee_rows(data)[0][4:] == ["not found: ray at 82.5 degrees: no bracket", "", ""]


def test_figures_are_written_for_the_cells_in_the_libraries_only(tmp_path):
    build = make_build(tmp_path)
    # a second cell with results whose tables failed, left out of every library of the run
    for method in "abc":
        write(build / "results" / method / HOT / "sky130_fd_sc_hd__edfxtp_1.json", {"cell": "x"})
    assert figures.written_cells(build, build / "lib", HOT) == [CELL]
    out = tmp_path / "figures"
    assert figures.main(["--build", str(build), "--corner", HOT, "--run", RUN,
                         "--libraries", str(build / "lib"), "--out", str(out)]) == 0
    assert [path.name for path in (out / HOT).iterdir()] == [f"{CELL}.json"]


def test_figures_with_no_written_cell_fail(tmp_path):
    build = make_build(tmp_path)
    for method in "abc":
        (build / "lib" / method / f"{HOT}.lib").write_text(library_text(["sky130_fd_sc_hd__other"], HOT))
    assert figures.main(["--build", str(build), "--corner", HOT, "--run", RUN,
                         "--libraries", str(build / "lib"), "--out", str(tmp_path / "figures")]) == 1
