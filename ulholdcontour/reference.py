"""Signoff's reference record of a corner that is left out, and the model probe against the kit's delay tables."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import kit
from .lookup import Table

CHECK = "reference"
# Our load axis ends at the kit's largest load as printed in the header's range, and a few of
# the kit's tables print it with one more digit (0.2160744 against 0.216074 pF). Kit points
# this close to an end of our table are taken at that end.
END_TOLERANCE = 1e-5


class KitReferenceError(RuntimeError):
    pass


# Signoff's record


def figure_name(corner):
    return f"kit_median_error_{corner}_extracted_pct"


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise KitReferenceError(f"{what} {path} cannot be read: {error}") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitReferenceError(f"{what} is not a number: {value!r}")
    return float(value)


def record(report, run, corner):
    """The figures of one signoff reference run that the pending guard needs."""
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get(CHECK), dict):
        raise KitReferenceError("the report has no reference check")
    check = checks[CHECK]
    item_name = f"{corner}/extracted"
    items = [item for item in check.get("items", []) if isinstance(item, dict) and item.get("name") == item_name]
    if len(items) != 1:
        raise KitReferenceError(f"the reference check has {len(items)} items named {item_name}")
    item = items[0]

    figures = check.get("figures", {})
    figure = figures.get(figure_name(corner)) if isinstance(figures, dict) else None
    if not isinstance(figure, dict) or "value" not in figure:
        raise KitReferenceError(f"the reference check gives no {figure_name(corner)}")
    median = finite(figure["value"], figure_name(corner))

    # signoff states its bound only in the item's text, as "(at most 10)"
    bound = re.search(r"\(at most ([0-9.]+)\)", str(item.get("text", "")))
    entries = re.search(r"median of (\d+) entries", str(item.get("text", "")))
    if not bound or not entries:
        raise KitReferenceError(f"the item's text gives no bound or count: {item.get('text')!r}")
    if item.get("status") not in ("pass", "fail") or not isinstance(report.get("verdict"), str):
        raise KitReferenceError("the report gives no verdict for the reference check")

    if not isinstance(run, dict) or not all(isinstance(run.get(key), str) and run[key]
                                            for key in ("date", "revision")):
        raise KitReferenceError("the run stamp gives no date and revision")
    return {"corner": corner, "check": CHECK, "item": item_name, "status": item["status"],
            "verdict": report["verdict"], "median_pct": median, "bound_pct": float(bound.group(1)),
            "entries": int(entries.group(1)), "text": item["text"], "signoff": report.get("version"),
            "inputs": report.get("inputs", {}), "date": run["date"], "revision": run["revision"]}


def read_record(path, corner):
    """A committed record, checked field by field; a missing or garbled one raises."""
    found = read_json(path, "reference record")
    if not isinstance(found, dict):
        raise KitReferenceError(f"reference record {path} is not a mapping")
    if found.get("corner") != corner:
        raise KitReferenceError(f"reference record {path} is for {found.get('corner')!r}, not {corner}")
    median = finite(found.get("median_pct"), f"{path}: median_pct")
    bound = finite(found.get("bound_pct"), f"{path}: bound_pct")
    if median < 0 or bound <= 0:
        raise KitReferenceError(f"reference record {path}: median {median} or bound {bound} out of range")
    for key in ("status", "verdict", "date", "revision"):
        if not isinstance(found.get(key), str) or not found[key]:
            raise KitReferenceError(f"reference record {path} has no {key}")
    if found["status"] != ("pass" if median <= bound else "fail"):
        raise KitReferenceError(f"reference record {path}: status {found['status']} disagrees with "
                                f"the median {median} against {bound}")
    return found


def printed(median):
    """The median as signoff prints it beside the cell, and as the pending row must quote it."""
    return f"{median:.1f}%"


# Model probe


def matching(kit_tables, group, name):
    found = [table for table in kit_tables if table.name == name
             and table.related_pin == group["related_pin"] and table.timing_type == group["timing_type"]]
    if len(found) != 1:
        raise KitReferenceError(f"the kit has {len(found)} {name} tables of {group['related_pin']} "
                                f"{group['timing_type']}")
    return found[0]


def onto(index, point):
    low, high = index[0], index[-1]
    if low <= point <= high:
        return point
    span = high - low
    if low - END_TOLERANCE * span <= point < low:
        return low
    if high < point <= high + END_TOLERANCE * span:
        return high
    raise KitReferenceError(f"kit point {point:.6g} lies outside our table ({low:.6g} to {high:.6g})")


def errors(group, kit_tables, at="kit"):
    """Relative error of each of our delay and slew tables against the kit's, in %.

    The error is |ours - kit| / |kit| at every point, with no absolute branch for small
    values (the kit's least slew at ff is 12 ps). At "kit" our table is interpolated at
    the kit's own index points. At "ours" the kit's table is interpolated at our grid
    points instead, which is how signoff's reference check compares (its
    models/reference.CORNER.csv lists our own grid indices and our table values).
    """
    if at not in ("kit", "ours"):
        raise ValueError(f"points at {at!r}, not kit or ours")
    found = {}
    for name in kit.DELAY_TABLES:
        if name not in group:
            raise KitReferenceError(f"our {group['related_pin']} {group['timing_type']} arc has no {name}")
        kit_table = matching(kit_tables, group, name)
        ours = Table(group["index_1"], group["index_2"], group[name])
        theirs = Table(kit_table.index_1, kit_table.index_2, kit_table.values)
        interpolated, sampled = (ours, theirs) if at == "kit" else (theirs, ours)
        scores = []
        for row, slew in enumerate(sampled.index_1):
            for column, load in enumerate(sampled.index_2):
                value = interpolated.lookup(onto(interpolated.index_1, slew), onto(interpolated.index_2, load))
                point = sampled.values[row, column]
                own, kit_value = (value, point) if at == "kit" else (point, value)
                if kit_value == 0:
                    raise KitReferenceError(f"the kit's {name} is zero at ({slew:.6g}, {load:.6g})")
                scores.append(abs(own - kit_value) / abs(kit_value) * 100)
        found[name] = scores
    return found


def median_error(group, kit_tables, at="kit"):
    found = errors(group, kit_tables, at)
    every = [score for scores in found.values() for score in scores]
    return {"median_pct": float(np.median(every)), "entries": len(every),
            "tables": {name: float(np.median(scores)) for name, scores in found.items()}}


def arc(path, related_pin):
    groups = [group for group in read_json(path, "delay tables").get("delay", [])
              if group.get("related_pin") == related_pin]
    if len(groups) != 1:
        raise KitReferenceError(f"{path} has {len(groups)} arcs from {related_pin}")
    return groups[0]


def probe(corner, cell, sets, related_pin="CLK"):
    view = kit.load_corner(corner)
    found = {}
    for label, path in sets:
        group = arc(path, related_pin)
        kit_tables = view.delay_tables(cell, group["pin"])
        found[label] = {"tables": str(path), "at_kit_points": median_error(group, kit_tables, "kit"),
                        "at_our_points": median_error(group, kit_tables, "ours")}
    return {"corner": corner, "cell": cell, "arc": f"{related_pin} to Q",
            "error": "|ours - kit| / |kit|, median over cell_rise, cell_fall, rise_transition and fall_transition",
            "models": found}


# Command line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.reference")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("record", help="the pending guard's record of a signoff reference run")
    write.add_argument("--report", required=True)
    write.add_argument("--run", required=True, help="JSON with the run's date and revision")
    write.add_argument("--corner", required=True)
    write.add_argument("--out", required=True)
    models = commands.add_parser("probe", help="median error of delay tables against the kit's")
    models.add_argument("--corner", required=True)
    models.add_argument("--cell", required=True)
    models.add_argument("--tables", action="append", required=True, metavar="LABEL=PATH")
    models.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            found = record(read_json(args.report, "signoff report"), read_json(args.run, "run stamp"),
                           args.corner)
            text = json.dumps(found, indent=1, sort_keys=True) + "\n"
            print(f"{args.out}: {args.corner} median {printed(found['median_pct'])} against "
                  f"{found['bound_pct']:g}%, {found['status']} ({found['date']} at {found['revision']})")
        else:
            sets = [item.split("=", 1) for item in args.tables]
            if any(len(item) != 2 for item in sets):
                raise KitReferenceError("--tables takes LABEL=PATH")
            found = probe(args.corner, args.cell, sets)
            text = json.dumps(found, indent=1) + "\n"
            for label, figures in found["models"].items():
                tables = ", ".join(f"{name} {value:.1f}%" for name, value in figures["at_kit_points"]["tables"].items())
                print(f"{args.corner} {label}: median {figures['at_kit_points']['median_pct']:.2f}% of "
                      f"{figures['at_kit_points']['entries']} kit points ({tables}); at our "
                      f"{figures['at_our_points']['entries']} points {figures['at_our_points']['median_pct']:.2f}%")
    except (KitReferenceError, kit.KitError, ValueError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
