"""The study's report pages, drawn from figure files alone, and the index reports/report.md."""

import argparse
import json
import os
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import figures, samples  # noqa: E402
from .pending import PendingError, read_rows  # noqa: E402
from .figures import FigureError  # noqa: E402

BOUND_PS = 5.0
KIT_BOUND_PCT = 10.0
METHODS = figures.METHODS
COLOURS = {"a": "tab:green", "b": "tab:blue", "c": "tab:red"}
# the study's cells and signed corners, as the index lists them
STUDY_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_2",
               "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1")
SIGNED_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_125C_1v60", "ff_125C_1v95")
NOT_DRAWN = "ulhc:report:"


class ReportError(ValueError):
    pass


def short(cell):
    return cell.split("__")[-1]


# checks against the libraries

def check_parts(data, path, libraries, with_runs):
    """Each method's part against its library's cell group: the same digest and, in a sample, the same run."""
    for method, part in data["methods"].items():
        library = Path(libraries) / method / f"{data['corner']}.lib"
        if not library.exists():
            raise ReportError(f"{path}: method {method}'s part has no library {library}")
        digests = samples.cell_digests(library)
        if data["cell"] not in digests:
            raise ReportError(f"{path}: {library} has no cell {data['cell']}")
        if with_runs:
            run = samples.cell_runs(library).get(data["cell"])
            if run != part["run"]:
                raise ReportError(f"{path}: method {method} names the run {part['run']!r}, "
                                  f"its cell group in {library} names {run!r}")
        if digests[data["cell"]] != part["digest"]:
            raise ReportError(f"{path}: method {method}'s part does not match its cell group in {library}")


def library_cells(libraries, corners=None):
    """(method, corner, cell) of every cell group in the libraries' folder."""
    found = set()
    for method in METHODS:
        for library in sorted((Path(libraries) / method).glob("*.lib")):
            if corners is not None and library.stem not in corners:
                continue
            for cell in samples.cell_digests(library):
                found.add((method, library.stem, cell))
    return found


# drawing

def gap(axes, text, width=48):
    """A labelled gap: the reason, wrapped to the axes' width in characters, in place of a figure."""
    text = textwrap.fill(text, width)
    axes.text(0.5, 0.5, text, ha="center", va="center", fontsize=8, transform=axes.transAxes,
              bbox={"boxstyle": "round", "facecolor": "whitesmoke", "edgecolor": "grey"})
    axes.set_xticks([])
    axes.set_yticks([])


def looked_up(data, pair, slews):
    part = data["methods"].get("a")
    if part is None:
        return None, "method a is not in this figure file"
    columns = part.get("looked_up")
    if not columns:
        return None, "method a's pair was not looked up at method c's entries"
    for index, name in enumerate(columns["pair"]):
        if name == pair and columns["slews"][index] == slews:
            if columns["setup"][index] is None or columns["hold"][index] is None:
                return None, columns["note"][index]
            return (columns["setup"][index], columns["hold"][index]), None
    return None, f"method a's part (run {part['run']}) has no lookup at this entry"


def draw_contour(axes, data, pair, entry, notes):
    envelope = entry["envelope"]
    for number, own in enumerate(entry.get("own", [])):
        axes.plot(own["setup"], own["hold"], "-", lw=0.8, alpha=0.7, label=f"state {pair['states'][number]}")
    axes.plot(envelope["setup"], envelope["hold"], "o-", color="tab:red", ms=3, lw=1.2,
              label="c: contour" + (" (envelope)" if entry.get("own") else ""))
    corner, written = entry["corner"], entry["written"]
    axes.plot([corner[0], written[0]], [corner[1], written[1]], ":", color="grey", lw=0.8)
    axes.plot(*corner, "s", color=COLOURS["b"], ms=6, label="b: pair")
    axes.plot(*written, "*", color=COLOURS["c"], ms=11, label="c: written 45 degree pair")
    knee = entry["knee"]
    if "failed" in knee:
        notes.append(f"knee not found: {knee['failed']}")
    else:
        axes.plot(knee["setup"], knee["hold"], "v" if knee["bound"] else "D", color="black", ms=5,
                  label="knee, a bound" if knee["bound"] else "knee")
    pair_a, why = looked_up(data, pair["name"], entry["slews"])
    if pair_a is None:
        notes.append(f"no method a pair: {why}")
    else:
        axes.plot(*pair_a, "^", color=COLOURS["a"], ms=7, label="a: pair (looked up)")
    axes.set_title(f"{pair['name']}\n{' and '.join(entry['at'])}, slews ({entry['slews'][0]:g}, "
                   f"{entry['slews'][1]:g}) ns", fontsize=8)
    axes.set_xlabel("setup (ps)", fontsize=8)
    axes.set_ylabel("hold (ps)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="best")


def contour_figure(data, out):
    part = data["methods"].get("c")
    if part is None:
        figure, axes = plt.subplots(figsize=(6, 2.5))
        gap(axes, f"no contour: method c is not built for {short(data['cell'])} at {data['corner']} "
                  "in the runs of this figure file")
        return save(figure, out), []
    pairs = part["pairs"]
    columns = max([len(pair.get("entries", [])) for pair in pairs] + [1])
    figure, grid = plt.subplots(len(pairs), columns, figsize=(4.2 * columns, 3.8 * len(pairs)), squeeze=False)
    notes = []
    for row, pair in enumerate(pairs):
        entries = pair.get("entries", [])
        if "failed" in pair:
            gap(grid[row][0], f"{pair['name']}: no contour, {pair['failed']}")
        for column in range(columns):
            axes = grid[row][column]
            if column < len(entries):
                found = []
                draw_contour(axes, data, pair, entries[column], found)
                notes += [f"{pair['name']}, {' and '.join(entries[column]['at'])}: {note}" for note in found]
                if found:
                    axes.text(0.02, 0.02, "\n".join(found), fontsize=6, transform=axes.transAxes, va="bottom",
                              wrap=True)
            elif not (column == 0 and "failed" in pair):
                axes.axis("off")
    figure.suptitle(f"{short(data['cell'])} at {data['corner']}: contours at the plotted entries", fontsize=10)
    figure.tight_layout()
    return save(figure, out), notes


def bars(axes, bins, colour, label, step=False, reach=None):
    """Draw a histogram; with reach (low, high), bins outside it are counted and not drawn.
    Returns the count left out."""
    width = bins["width"]
    found = figures.bin_counts(bins)
    shown = {key: count for key, count in found.items()
             if reach is None or (key * width >= reach[0] and (key + 1) * width <= reach[1])}
    beyond = sum(found.values()) - sum(shown.values())
    lefts, counts = [key * width for key in shown], list(shown.values())
    if step:
        for left, count in zip(lefts, counts):
            axes.plot([left, left, left + width, left + width], [0, count, count, 0], color=colour, lw=1)
        axes.plot([], [], color=colour, lw=1, label=label)
    else:
        axes.bar(lefts, counts, width=width, align="edge", color=colour, alpha=0.7, label=label)
    return beyond


# the unseen-point axis spans twice the bound; an error beyond it is counted in the title
UNSEEN_REACH = (-2 * BOUND_PS, 2 * BOUND_PS)


def unseen_figure(data, out):
    figure, grid = plt.subplots(1, len(METHODS), figsize=(4.2 * len(METHODS), 3.2), squeeze=False)
    for axes, method in zip(grid[0], METHODS):
        part = data["methods"].get(method)
        if part is None:
            gap(axes, f"method {method}: not built in the runs of this figure file")
            continue
        beyond = bars(axes, part["unseen_bins"], COLOURS[method], f"method {method}", reach=UNSEEN_REACH)
        for sign in (-1, 1):
            axes.axvline(sign * BOUND_PS, color="black", ls="--", lw=1)
        axes.plot([], [], color="black", ls="--", lw=1, label=f"{BOUND_PS:g} ps bound")
        total = sum(part["unseen_bins"]["count"])
        axes.set_xlim(*UNSEEN_REACH)
        axes.set_title(f"method {method}: {total} unseen points, all tables"
                       + (f", {beyond} beyond {UNSEEN_REACH[1]:g} ps and not drawn" if beyond else ""), fontsize=8)
        axes.set_xlabel("lookup less measured (ps), 0.5 ps bins", fontsize=8)
        axes.set_ylabel("unseen points", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6, loc="upper left")
    figure.suptitle(f"{short(data['cell'])} at {data['corner']}: unseen-point errors", fontsize=10)
    figure.tight_layout()
    return save(figure, out)


# the kit axis spans five times the bound on the median; an error beyond it is counted in the legend
KIT_REACH = (0.0, 5 * KIT_BOUND_PCT)


def kit_figure(data, out):
    part = data["methods"].get("b")
    if part is None or "kit_bins" not in part:
        figure, axes = plt.subplots(figsize=(6, 2.5))
        gap(axes, "no kit histogram: method b has no kit errors in this figure file")
        return save(figure, out)
    items = part["kit_bins"]["item"]
    figure, grid = plt.subplots(1, len(items), figsize=(3.6 * len(items), 4.4), squeeze=False)
    for index, (axes, item) in enumerate(zip(grid[0], items)):
        reach = KIT_REACH
        for method in METHODS:
            other = data["methods"].get(method, {}).get("kit_bins")
            if other and item in other["item"]:
                found = other["bins"][other["item"].index(item)]
                total = sum(found["count"])
                label = f"method {method}" + (" (study figure)" if method != "b" else "")
                beyond = bars(axes, found, COLOURS[method], label, step=method != "b", reach=reach)
                if beyond:
                    (axes.lines[-1] if method != "b" else axes.containers[-1]).set_label(
                        f"{label}, {beyond} of {total} beyond {reach[1]:g}%")
        middle = part["kit_bins"]["median"][index]
        axes.axvline(middle, color=COLOURS["b"], lw=1.5, label=f"b median {middle:.1f}%")
        axes.axvline(KIT_BOUND_PCT, color="black", ls="--", lw=1, label=f"{KIT_BOUND_PCT:g}% bound on the median")
        axes.set_xlim(*reach)
        axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axes.set_title(item, fontsize=8)
        axes.set_xlabel("error against the kit (%), 1% bins", fontsize=8)
        axes.set_ylabel("kit entries", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    figure.suptitle(f"{short(data['cell'])} at {data['corner']}: constraint errors against the kit's tables",
                    fontsize=10)
    figure.tight_layout()
    return save(figure, out)


def save(figure, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return out.name


# the page

def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def table(columns, rows):
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns),
            *("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows), ""]


def worst_rows(data):
    rows = []
    part = data["methods"].get("c")
    for pair in (part or {}).get("pairs", []):
        if "worst" not in pair:
            rows.append([pair["name"], "", "", "", "", f"no contour: {pair['failed']}"])
            continue
        worst = pair["worst"]
        setters = worst["b_set_by"] + [worst["c_set_by"]]
        several = len(pair.get("states", [])) > 1
        pair_a, why = looked_up(data, pair["name"], worst["slews"])
        rows.append([pair["name"], f"({worst['slews'][0]:g}, {worst['slews'][1]:g})",
                     f"({worst['b'][0]:.2f}, {worst['b'][1]:.2f})"
                     + (f" set by {setters[0]} and {setters[1]}" if several else ""),
                     f"({worst['c'][0]:.2f}, {worst['c'][1]:.2f})" + (f" root set by {setters[2]}" if several else ""),
                     f"{worst['optimism']:.2f}",
                     f"({pair_a[0]:.2f}, {pair_a[1]:.2f}) looked up" if pair_a else f"none: {why}"])
    return rows


def tenths(value):
    """A value in ps to 0.1, with no sign on a zero."""
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def knee_rows(data):
    """At each plotted entry: the written pair, the knee (the least s + h on the contour) and how much
    more s + h the written pair takes."""
    rows = []
    for pair in (data["methods"].get("c") or {}).get("pairs", []):
        for entry in pair.get("entries", []):
            written, knee = entry["written"], entry["knee"]
            lead = [pair["name"], " and ".join(entry["at"]), f"({entry['slews'][0]:g}, {entry['slews'][1]:g})",
                    f"({tenths(written[0])}, {tenths(written[1])})"]
            if "failed" in knee:
                rows.append(lead + [f"not found: {knee['failed']}", "", ""])
                continue
            angle = "collapsed" if knee["angle"] is None else \
                f"{'a bound at ' if knee['bound'] else ''}{knee['angle']:.2f}"
            rows.append(lead + [f"({tenths(knee['setup'])}, {tenths(knee['hold'])})", angle,
                                tenths(written[0] + written[1] - knee["setup"] - knee["hold"])])
    return rows


def page(data, out_folder, slack_note=None):
    """One cell's page and its pictures; returns the page's path."""
    cell, corner = data["cell"], data["corner"]
    folder = Path(out_folder) / corner
    stem = short(cell)
    runs = "; ".join(f"method {method} from {run}" for method, run in data["runs"].items())
    text = [f"# {cell} at {corner}", "", f"Drawn by ulholdcontour.report from its figure file ({runs}).", ""]
    contours, notes = contour_figure(data, folder / f"{stem}.contours.png")
    text += ["## Contours", "", f"![contours]({contours})", ""]
    text += [f"- {note}" for note in notes] + ([""] if notes else [])
    text += ["## Worst pair", "", "The entry where method b's pair is most optimistic. The optimism is the margin "
             "that method c's written pair adds to both setup and hold.", ""]
    rows = worst_rows(data)
    text += table(["pair", "slews (ns)", "b (ps)", "c (ps)", "optimism (ps)", "a (ps)"], rows) if rows else \
        ["No worst pair: method c is not built in the runs of this figure file.", ""]
    rows = knee_rows(data)
    if rows:
        text += ["## Knee against the written pair", "", "At each plotted entry, the knee is the least s + h on "
                 "the contour (a bound where it stays on the last ray); the last column is the written pair's "
                 "s + h less the knee's.", ""]
        text += table(["pair", "entry", "slews (ns)", "written (ps)", "knee (ps)", "knee angle (degrees)",
                       "s + h over the knee (ps)"], rows)
    text += ["## Unseen-point errors", "", f"![unseen-point errors]({unseen_figure(data, folder / f'{stem}.unseen.png')})",
             ""]
    if data["kit_corner"]:
        text += ["## Kit errors", "", f"![kit errors]({kit_figure(data, folder / f'{stem}.kit.png')})", ""]
    else:
        text += ["## Kit errors", "", f"No kit histogram: the kit ships no Liberty at {corner}, so there is no kit "
                 "table to compare with. The unseen-point bound and the replay are the gates here.", ""]
    text += ["## Tables", ""]
    rows = []
    for method, part in data["methods"].items():
        columns = part["tables"]
        for index, item in enumerate(columns["item"]):
            rows.append([method, item, f"left out: {columns['reason'][index]}" if columns["reason"][index] else "written",
                         columns["grid"][index] or "", "" if columns["rounds"][index] is None else columns["rounds"][index],
                         columns["unseen_count"][index] or "", number(columns["unseen_median"][index]),
                         number(columns["unseen_worst"][index]), columns["kit_count"][index] or "",
                         number(columns["kit_median"][index], 1), number(columns["kit_worst"][index], 1)])
    text += table(["method", "table", "library", "grid", "rounds", "unseen points", "median (ps)", "worst (ps)",
                   "kit entries", "kit median (%)", "kit worst (%)"], rows)
    text += ["## Replay", ""]
    rows = []
    for method, part in data["methods"].items():
        replay = part["replay"]
        if "table" not in replay:
            rows.append([method, f"failed: {replay['failed']}", "", "", "", "", ""])
            continue
        for index, name in enumerate(replay["table"]):
            rows.append([method, name, replay["states"][index], "" if replay["decks"][index] is None
                         else replay["decks"][index], replay["points"][index],
                         "" if replay["held"][index] is None else replay["held"][index],
                         replay["missed"][index] if not replay["failed"][index] else f"failed: {replay['failed'][index]}"])
    text += table(["method", "table", "states", "decks", "points", "held", "missed"], rows)
    path = folder / f"{stem}.md"
    path.write_text("\n".join(text))
    return path


# the slack page

def slack_page(record, out_folder, name="slack"):
    corners = record["corners"]
    if not corners:
        raise ReportError("the slack record has no corner")
    left = record.get("left_out", {})
    rows = len(corners) + len(left)
    figure, grid = plt.subplots(rows, 2, figsize=(11, 3.4 * rows), squeeze=False)
    text = [f"# Slack of the small design", "", f"Drawn by ulholdcontour.report from {record['generated']}.", "",
            f"![slack]({name}.png)", ""]
    for row, corner in enumerate(corners):
        for column, check in enumerate(("setup", "hold")):
            axes = grid[row][column]
            found = corner["checks"][check]
            methods = found["complete"]
            endpoints = found["endpoints"]
            missing = found.get("no_figure", {})
            if not methods:
                gap(axes, f"{corner['corner']} {check}: no method is complete")
                continue
            width = 0.8 / len(METHODS)
            for offset, method in enumerate(METHODS):
                places = [index + (offset - 1) * width for index in range(len(endpoints))]
                if method in methods:
                    axes.bar(places, [found["slack"][method][pin] for pin in endpoints], width=width,
                             color=COLOURS[method], label=f"method {method}")
                else:
                    reason = "; ".join(missing.get(method, ["not complete"]))
                    for place in places:
                        axes.text(place, 0, "gap", rotation=90, ha="center", va="bottom", fontsize=6,
                                  color=COLOURS[method])
                    axes.plot([], [], " ", label=f"method {method}: no figure")
                    text.append(f"- {corner['corner']} {check}, method {method}: no figure, {reason}")
            axes.axhline(0, color="black", lw=0.8)
            axes.set_xticks(range(len(endpoints)), endpoints, rotation=30, fontsize=6)
            axes.set_ylabel("slack (ns)", fontsize=8)
            axes.set_title(f"{corner['corner']} {check}, against {found['reference_is']}", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.legend(fontsize=6)
    for row, (corner, reason) in enumerate(sorted(left.items()), start=len(corners)):
        for column in range(2):
            grid[row][column].remove()
        gap(figure.add_subplot(rows, 1, row + 1), f"{corner}, setup and hold: {reason}", width=100)
        text.append(f"- {corner}: {reason}")
    figure.tight_layout()
    save(figure, Path(out_folder) / f"{name}.png")
    text.append("")
    path = Path(out_folder) / f"{name}.md"
    path.write_text("\n".join(text))
    return path


# the index

def grid_order(grid):
    rows, columns = grid.split("x")
    return int(rows) * int(columns), grid


def manifest_rows(found):
    runs = {}
    for data in found:
        for method, part in data["methods"].items():
            entry = runs.setdefault(part["run"], {"cells": set(), "corners": set(), "methods": set(),
                                                  "grids": set(), "transients": 0, "hits": 0, "versions": set()})
            entry["cells"].add(short(data["cell"]))
            entry["corners"].add(data["corner"])
            entry["methods"].add(method)
            entry["grids"] |= {grid for grid in part["tables"]["grid"] if grid}
            entry["transients"] += part["manifest"]["transients"]
            entry["hits"] += part["manifest"]["cache_hits"]
            entry["versions"].add((part["manifest"]["ngspice"], part["manifest"]["pdk"], part["manifest"]["revision"]))
    lines = []
    for run, entry in sorted(runs.items()):
        versions = "; ".join(f"{ngspice}, PDK {pdk}, revision {revision}"
                             for ngspice, pdk, revision in sorted(entry["versions"]))
        lines += [f"### {run}", "", f"- cells: {', '.join(sorted(entry['cells']))}",
                  f"- corners: {', '.join(sorted(entry['corners']))}",
                  f"- methods: {', '.join(sorted(entry['methods']))}",
                  f"- transients {entry['transients']}, cache hits {entry['hits']}",
                  f"- at the step that wrote the figure files: {versions}", f"- grids, data by clock slews: {', '.join(sorted(entry['grids'], key=grid_order))}", ""]
    return lines


def errors_text(part):
    """The index's error figures of one method: unseen points over all its tables, kit errors per table."""
    columns = part["tables"]
    counts = [count for count in columns["unseen_count"] if count]
    worst = [value for value in columns["unseen_worst"] if value is not None]
    unseen = (f"{sum(counts)} points, median {part['unseen_median']:+.2f}, worst {max(worst, key=abs):+.2f} ps"
              if counts else "")
    kits = ", ".join(f"{count} at {value:.1f}% (worst {worst:.1f}%)" for count, value, worst in
                     zip(columns["kit_count"], columns["kit_median"], columns["kit_worst"]) if value is not None)
    return unseen, kits


def index(found, library_folder, pending, out):
    """reports/report.md: every study cell, corner and method, and each run's manifest."""
    drawn = {(data["corner"], data["cell"]): data for data in found}
    text = ["# Study report", "", "Generated by ulholdcontour.report from the figure files in reports/figures, "
            "the study samples in lib/samples/study and signoff/pending. Not edited by hand.", "",
            "Each page is build/report/CORNER/CELL.md after `make report`. Unseen-point figures are lookup less "
            "measured in ps over every unseen point of the method's tables, and kit figures give each table's "
            "count of kit entries and median error.", ""]
    rows = []
    for corner in SIGNED_CORNERS:
        for cell in STUDY_CELLS:
            data = drawn.get((corner, cell))
            for method in METHODS:
                library = Path(library_folder) / method / f"{corner}.lib"
                runs = samples.cell_runs(library) if library.exists() else {}
                notes = samples.left_out_notes(library).get(cell, []) if cell in runs else []
                if cell not in runs:
                    key = f"ulhc:corner:{corner}"
                    status, run = f"not built (signoff/pending {key})" if key in pending else "not built", ""
                else:
                    status = "written" if not notes else "written, left out: " + "; ".join(notes)
                    run = runs[cell]
                part = data["methods"].get(method) if data else None
                if part is None:
                    why = pending.get(f"{NOT_DRAWN}{corner}/{cell}", "")
                    if cell in runs and not why:
                        why = "not drawn: no figure file holds this method"
                    rows.append([short(cell), corner, method, status, run, why if cell in runs else "", "", ""])
                    continue
                worst = "; ".join(f"{pair['name']} {pair['worst']['optimism']:.2f} ps at "
                                  f"({pair['worst']['slews'][0]:g}, {pair['worst']['slews'][1]:g}) ns"
                                  for pair in data["methods"].get("c", {}).get("pairs", []) if "worst" in pair)
                unseen, kit = errors_text(part)
                rows.append([short(cell), corner, method, status, run,
                             worst or "no contour: method c is not in the figure file", unseen, kit])
    text += table(["cell", "corner", "method", "library", "run", "worst pair", "unseen-point errors",
                   "kit errors (entries at median, worst)"], rows)
    text += ["## Runs", ""] + manifest_rows(found)
    Path(out).write_text("\n".join(text))
    return out


def load_all(folder):
    found = []
    for path in sorted(Path(folder).glob("*/*.json")):
        data = figures.read(path)
        if (path.parent.name, path.stem) != (data["corner"], data["cell"]):
            raise ReportError(f"{path} holds {data['cell']} at {data['corner']}")
        found.append((path, data))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.report")
    parser.add_argument("--figures", required=True, help="folder of CORNER/CELL.json")
    parser.add_argument("--libraries", required=True, help="folder of METHOD/CORNER.lib that the parts must match")
    parser.add_argument("--samples", action="store_true", help="the libraries are study samples, with a run a cell")
    parser.add_argument("--slack", help="the slack record to draw")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--index", help="write the study index here")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        pending = read_rows(args.pending)
        found = load_all(args.figures)
        for path, data in found:
            check_parts(data, path, args.libraries, args.samples)
        parts = {(method, data["corner"], data["cell"]) for _, data in found for method in data["methods"]}
        corners = SIGNED_CORNERS if args.samples else None
        for method, corner, cell in sorted(library_cells(args.libraries, corners) - parts):
            if args.samples and f"{NOT_DRAWN}{corner}/{cell}" in pending:
                continue
            raise ReportError(f"{cell} at {corner} by method {method} is in {args.libraries} and has no figure"
                              + (f" and no {NOT_DRAWN}{corner}/{cell} row on {args.pending}" if args.samples else ""))
        # the not-drawn rows name the study's pages; a build's own pages (CI's) don't answer them
        for key in pending if args.samples else ():
            if key.startswith(NOT_DRAWN):
                corner, _, cell = key[len(NOT_DRAWN):].partition("/")
                if any((data["corner"], data["cell"]) == (corner, cell) for _, data in found):
                    raise ReportError(f"{key} stands on {args.pending}, but its figure file is drawn")
        if not found:
            raise ReportError(f"no figure file under {args.figures}")
        for path, data in found:
            print(f"{page(data, args.out)}")
        if args.slack:
            record = figures.read_json(args.slack, "slack record")
            print(slack_page(record, args.out))
        if args.index:
            print(index([data for _, data in found], args.libraries, pending, args.index))
    except (FigureError, ReportError, samples.SampleError, PendingError, OSError) as error:
        print(f"report: {error}")
        return 1
    except (KeyError, TypeError, IndexError, ValueError) as error:
        print(f"report: a figure file is garbled ({type(error).__name__}: {error})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
