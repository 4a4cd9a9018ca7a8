"""Figure files: what one cell's report page draws, taken from a build as compact JSON."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import samples
from .lookup import Table
from .summary import ngspice_version, pair_name, revision

GENERATOR = "ulholdcontour.figures"
LIMIT_BYTES = 32 * 1024
METHODS = ("a", "b", "c")
PS = 1e-12
NS = 1e-9
# histogram bins: unseen-point errors in ps, kit errors in percent
UNSEEN_BIN = 0.5
KIT_BIN = 1.0


class FigureError(ValueError):
    pass


def ps(value):
    return None if value is None else round(value / PS, 2)


def ns(value):
    return float(f"{value / NS:.6g}")


def bin_of(value, width):
    """The bin of a value rounded to 0.01: bin k > 0 holds (k w, (k + 1) w], bin 0 holds [0, w],
    and bin k < 0 holds [k w, (k + 1) w).

    Bins are closed on the side away from zero, so that a value on a bound (5 ps, 10%)
    is drawn inside it and one 0.01 past it beyond.
    """
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FigureError(f"histogram value {value!r}")
    hundredths, step = round(value * 100), round(width * 100)
    if hundredths > 0:
        return (hundredths - 1) // step
    return hundredths // step


def binned(values, width):
    """Histogram of values in bins of `width` (see bin_of), sparse: the number and count of every
    bin that holds a value, in order. Kit errors of method c reach 1,600%, where a dense list
    would fill the figure file with empty bins."""
    keys = [bin_of(value, width) for value in values]
    if not keys:
        raise FigureError("no values to bin")
    found = {}
    for key in keys:
        found[key] = found.get(key, 0) + 1
    ordered = sorted(found)
    return {"width": width, "bin": ordered, "count": [found[key] for key in ordered]}


def bin_counts(bins):
    """{bin number: count} of a histogram written by binned."""
    try:
        keys, counts = bins["bin"], bins["count"]
    except (KeyError, TypeError):
        raise FigureError(f"histogram without bins and counts: {bins!r}"[:200]) from None
    if len(keys) != len(counts) or list(keys) != sorted(set(keys)) \
            or not all(isinstance(count, int) and count > 0 for count in counts):
        raise FigureError(f"garbled histogram: {bins!r}"[:200])
    return dict(zip(keys, counts))


def median(values):
    ordered = sorted(values)
    if not ordered:
        return None
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FigureError(f"{what}: no {path}") from None
    except (OSError, ValueError) as error:
        raise FigureError(f"{what}: {path} cannot be read: {error}") from None


def pdk_version(root=None):
    """The PDK's own version string from its nodeinfo.json."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    info = read_json(root / "sky130A" / ".config" / "nodeinfo.json", "PDK version")
    try:
        return (f"open_pdks {info['build']['open_pdks']}, "
                f"sky130_fd_sc_hd {info['reference']['sky130_fd_sc_hd'][:12]}")
    except (KeyError, TypeError):
        raise FigureError("PDK version: nodeinfo.json names no open_pdks build or sky130_fd_sc_hd") from None


def table_files(build, method, corner, cell):
    folder = Path(build) / "tables" / method / corner / cell
    pattern = "*.contour.*.json" if method == "c" else "*.*.*.json"
    return sorted(path for path in folder.glob(pattern) if method == "c" or ".contour." not in path.name)


def table_columns(results):
    """One column entry a table: written or left out, its grid, rounds and error figures."""
    reasons = {item["item"]: item["reason"] for item in results["left_out"]}
    columns = {name: [] for name in ("item", "reason", "grid", "rounds", "states", "set_by",
                                     "unseen_count", "unseen_median", "unseen_worst", "kit_count",
                                     "kit_median", "kit_worst")}
    errors = []
    for figure in results["figures"]:
        found = figure.get("unseen_errors")
        if not found:
            raise FigureError(f"{figure['item']}: the results hold no unseen-point errors")
        values = [error / PS for _, _, error in found]
        errors += values
        kit = figure.get("kit_errors_pct")
        columns["item"].append(figure["item"])
        columns["reason"].append(reasons.get(figure["item"], ""))
        columns["grid"].append(f"{figure['grid'][0]}x{figure['grid'][1]}")
        columns["rounds"].append(figure.get("rounds"))
        columns["states"].append(len(figure["states"]))
        columns["set_by"].append(figure.get("greatest_set_by", ""))
        columns["unseen_count"].append(len(values))
        columns["unseen_median"].append(round(median(values), 2))
        columns["unseen_worst"].append(round(max(values, key=abs), 2))
        columns["kit_count"].append(None if kit is None else len(kit))
        columns["kit_median"].append(None if kit is None else round(figure["kit_median_pct"], 2))
        columns["kit_worst"].append(None if kit is None else round(max(kit, key=abs), 2))
    # a table that failed outright has no figure, only its reason
    for item, reason in reasons.items():
        if item not in columns["item"]:
            for name in columns:
                columns[name].append({"item": item, "reason": reason}.get(name))
    return columns, errors


def kit_bins(results):
    found = {"item": [], "median": [], "bins": []}
    for figure in results["figures"]:
        if figure.get("kit_errors_pct") is None:
            continue
        found["item"].append(figure["item"])
        found["median"].append(round(figure["kit_median_pct"], 2))
        found["bins"].append(binned(figure["kit_errors_pct"], KIT_BIN))
    return found if found["item"] else None


def replay_columns(build, method, corner, cell):
    report = read_json(Path(build) / "replay" / method / corner / "report.json", f"replay of method {method}")
    if "tables" not in report:
        return {"failed": "; ".join(report.get("failed") or ["no tables in the replay report"])}
    rows = [row for row in report["tables"] if row["cell"] == cell]
    if not rows:
        return {"failed": f"the replay report of method {method} has no table of {cell}"}
    columns = {"table": [], "states": [], "decks": [], "points": [], "held": [], "missed": [], "failed": []}
    for row in rows:
        columns["table"].append(row["table"])
        columns["states"].append(len(row["states"]))
        columns["decks"].append(row.get("decks"))
        columns["points"].append(row["points"])
        columns["held"].append(row.get("passed"))
        columns["missed"].append(row.get("missed"))
        columns["failed"].append("; ".join(row.get("failed", [])))
    return columns


def manifest(build, method, corner, cell, results):
    transients = hits = 0
    paths = table_files(build, method, corner, cell)
    if not paths:
        raise FigureError(f"no tables of method {method} for {cell} at {corner} in {build}")
    for path in paths:
        part = read_json(path, "table")
        transients += part["simulations"]
        hits += part["cache_hits"]
    return {"transients": transients, "cache_hits": hits}


def rays_columns(corner, rays, states=True):
    """The solved points of a contour, in ps, with the number of the state that set each root."""
    columns = {"angle": [], "setup": [], "hold": []}
    if states:
        columns["state"] = []
    for ray in rays:
        theta = math.radians(ray["angle"])
        columns["angle"].append(round(ray["angle"], 2))
        columns["setup"].append(ps(corner[0] + ray["root"] * math.cos(theta)))
        columns["hold"].append(ps(corner[1] + ray["root"] * math.sin(theta)))
        if states:
            columns["state"].append(ray["state"])
    return columns


def knee_of(entry):
    if entry.get("knee_failed"):
        return {"failed": entry["knee_failed"]}
    knee = entry.get("knee")
    if knee is None:
        raise FigureError(f"entry ({entry['data_slew']}, {entry['clock_slew']}) has no knee")
    return {"setup": ps(knee["pair"][0]), "hold": ps(knee["pair"][1]),
            "angle": knee["angle"], "bound": knee["bound"]}


def label_of(labels, number):
    return None if number is None else labels[number]


def plotted(part):
    """The plotted entries with their names: least slews, greatest slews and the worst pair's entry."""
    grid = [entry for entry in part["contours"] if entry["grid"]]
    if not grid:
        raise FigureError(f"{pair_name(part)}: no contour entry on the grid")
    worst = part["worst_pair"]
    keys = {"least slews": min(grid, key=lambda entry: (entry["data_slew"], entry["clock_slew"])),
            "greatest slews": max(grid, key=lambda entry: (entry["data_slew"], entry["clock_slew"])),
            "worst pair": next((entry for entry in grid if (entry["data_slew"], entry["clock_slew"])
                                == (worst["data_slew"], worst["clock_slew"])), None)}
    if keys["worst pair"] is None:
        raise FigureError(f"{pair_name(part)}: the worst pair's entry is not on the grid")
    found = {}
    for name, entry in keys.items():
        found.setdefault(id(entry), (entry, []))[1].append(name)
    for entry, names in found.values():
        if not entry.get("plotted"):
            raise FigureError(f"{pair_name(part)}: the {' and '.join(names)} entry was not traced whole")
    return list(found.values())


def pair_figure(part):
    labels = part["labels"]
    figure = {"name": pair_name(part),
              "setup": f"{part['pin']} {part['setup']['timing_type']} {part['setup']['edge']}",
              "hold": f"{part['pin']} {part['hold']['timing_type']} {part['hold']['edge']}"}
    if "failed" in part:
        figure["failed"] = part["failed"]
        return figure
    entries = []
    for entry, names in plotted(part):
        shown = {"at": names, "slews": [ns(entry["data_slew"]), ns(entry["clock_slew"])],
                 "corner": [ps(value) for value in entry["corner"]],
                 "written": [ps(value) for value in entry["pair"]],
                 "setters": entry["setters"],
                 "optimism": ps(entry["optimism"]), "knee": knee_of(entry),
                 "envelope": rays_columns(entry["corner"], entry["rays"], len(labels) > 1)}
        if entry.get("own"):
            # each state's own contour, in the order of the pair's states
            shown["own"] = [{"corner": [ps(value) for value in own["corner"]],
                             **({"failed": own["knee_failed"]} if own.get("knee_failed") else {}),
                             **rays_columns(own["corner"], own["rays"], False)}
                            for own in entry["own"]]
        entries.append(shown)
    worst = part["worst_pair"]
    at = next(entry for entry in part["contours"] if entry["grid"] and
              (entry["data_slew"], entry["clock_slew"]) == (worst["data_slew"], worst["clock_slew"]))
    figure["entries"] = entries
    figure["worst"] = {"slews": [ns(worst["data_slew"]), ns(worst["clock_slew"])],
                       "b": [ps(value) for value in at["corner"]],
                       "b_set_by": [label_of(labels, number) for number in at["setters"][:2]],
                       "c": [ps(value) for value in at["pair"]],
                       "c_set_by": label_of(labels, at["setters"][2]),
                       "optimism": ps(worst["optimism"]), "ray_length": ps(worst["ray_length"])}
    figure["states"] = labels
    return figure


def lookups(results, pairs):
    """Method a's pair at method c's plotted and worst entries, looked up in method a's written tables."""
    tables = {}
    for group in results["constraints"]:
        for which in ("rise_constraint", "fall_constraint"):
            if which in group:
                found = group[which]
                tables[f"{group['pin']} {group['timing_type']} {which}"] = Table(
                    found["index_1"], found["index_2"], found["values"])
    reasons = {item["item"]: item["reason"] for item in results["left_out"]}
    columns = {"pair": [], "slews": [], "setup": [], "hold": [], "note": []}
    for pair in pairs:
        if "entries" not in pair:
            continue
        places = [entry["slews"] for entry in pair["entries"]]
        if pair["worst"]["slews"] not in places:
            places.append(pair["worst"]["slews"])
        for slews in places:
            values, notes = [], []
            for item in (pair["setup"], pair["hold"]):
                if item in tables:
                    values.append(ps(tables[item].lookup(slews[0] * NS, slews[1] * NS)))
                else:
                    values.append(None)
                    notes.append(f"{item} not written: {reasons.get(item, 'not in the results')}")
            columns["pair"].append(pair["name"])
            columns["slews"].append(slews)
            columns["setup"].append(values[0])
            columns["hold"].append(values[1])
            columns["note"].append("; ".join(notes))
    return columns


def method_part(build, method, corner, cell, run, library):
    path = Path(build) / "results" / method / corner / f"{cell}.json"
    results = read_json(path, f"results of method {method}")
    if (results.get("cell"), results.get("corner"), results.get("method")) != (cell, corner, method):
        raise FigureError(f"{path} names {results.get('cell')} {results.get('corner')} {results.get('method')}")
    digests = samples.cell_digests(library)
    if cell not in digests:
        raise FigureError(f"{library} has no cell {cell}")
    columns, errors = table_columns(results)
    part = {"run": run, "digest": digests[cell], "tables": columns,
            "unseen_bins": binned(errors, UNSEEN_BIN),
            "unseen_median": round(median(errors), 2),
            "replay": replay_columns(build, method, corner, cell),
            "manifest": manifest(build, method, corner, cell, results)}
    kit = kit_bins(results)
    if kit:
        part["kit_bins"] = kit
    if method == "c":
        part["pairs"] = [pair_figure(read_json(path, "contour"))
                         for path in table_files(build, "c", corner, cell)]
    return part, results


def cell_figure(build, corner, cell, run, libraries, kit_corner, keep=None):
    """The figure file of one cell and corner: the build's methods, and `keep`'s parts for the others."""
    data = {"generator": GENERATOR, "runs": {}, "cell": cell, "corner": corner, "kit_corner": kit_corner,
            "methods": {}}
    found = {}
    for method in METHODS:
        if (Path(build) / "results" / method / corner / f"{cell}.json").exists():
            found[method] = method_part(build, method, corner, cell, run, libraries[method])
        elif keep and method in keep.get("methods", {}):
            data["methods"][method] = keep["methods"][method]
    for method, (part, _) in found.items():
        data["methods"][method] = part
    if "a" in found and "c" in data["methods"]:
        data["methods"]["a"]["looked_up"] = lookups(found["a"][1], data["methods"]["c"]["pairs"])
    if not data["methods"]:
        raise FigureError(f"no method of {cell} at {corner} in {build}")
    common = {"revision": revision(), "ngspice": ngspice_version(), "pdk": pdk_version()}
    for method, (part, _) in found.items():
        part["manifest"].update(common)
    data["methods"] = {method: data["methods"][method] for method in METHODS if method in data["methods"]}
    data["runs"] = {method: part["run"] for method, part in data["methods"].items()}
    return data


def dumps(data):
    return json.dumps(data, separators=(",", ":")) + "\n"


def write(path, data):
    text = dumps(data)
    if len(text.encode()) > LIMIT_BYTES:
        raise FigureError(f"{path}: {len(text.encode())} bytes, over the {LIMIT_BYTES} byte limit")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return len(text.encode())


def read(path):
    """A figure file, refused when missing, garbled, oversized or not ours."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise FigureError(f"no figure file {path}") from None
    if len(raw) > LIMIT_BYTES:
        raise FigureError(f"{path}: {len(raw)} bytes, over the {LIMIT_BYTES} byte limit")
    try:
        data = json.loads(raw)
    except ValueError as error:
        raise FigureError(f"{path} is garbled: {error}") from None
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        raise FigureError(f"{path} was not written by {GENERATOR}")
    methods = data.get("methods")
    if not isinstance(methods, dict) or not methods or set(methods) - set(METHODS):
        raise FigureError(f"{path} holds no methods, or methods other than a, b and c")
    for key in ("cell", "corner", "kit_corner", "runs"):
        if key not in data:
            raise FigureError(f"{path} has no {key}")
    for method, part in methods.items():
        for key in ("run", "digest", "tables", "unseen_bins", "unseen_median", "replay", "manifest"):
            if key not in part:
                raise FigureError(f"{path}: method {method} has no {key}")
        if data["runs"].get(method) != part["run"]:
            raise FigureError(f"{path}: method {method}'s run differs from the file's runs")
        if method == "c" and "pairs" not in part:
            raise FigureError(f"{path}: method c has no pairs")
    return data


def written_cells(build, libraries, corner):
    """The cells with results at a corner that some method's library there holds; a cell whose
    results stand but that the run left out of its libraries has no figure file."""
    found = set()
    for method in METHODS:
        library = Path(libraries) / method / f"{corner}.lib"
        if not library.exists():
            continue
        held = samples.cell_digests(library)
        found |= {path.stem for path in (Path(build) / "results" / method / corner).glob("*.json")
                  if path.stem in held}
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulholdcontour.figures")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", required=True, action="append")
    parser.add_argument("--cell", action="append", help="every cell with results at the corner when left out")
    parser.add_argument("--run", required=True, help="the run that made the build, as the samples name it")
    parser.add_argument("--libraries", default="build/lib", help="folder of METHOD/CORNER.lib")
    parser.add_argument("--out", required=True, help="folder of CORNER/CELL.json")
    parser.add_argument("--keep", action="store_true", help="keep an existing file's parts of methods not built")
    args = parser.parse_args(argv)
    from .cli import config

    corners = config("corners")
    try:
        for corner in args.corner:
            cells = args.cell or written_cells(args.build, args.libraries, corner)
            if not cells:
                raise FigureError(f"no cell with results at {corner} in {args.build} is in a library of "
                                  f"{args.libraries}")
            for cell in cells:
                target = Path(args.out) / corner / f"{cell}.json"
                keep = read(target) if args.keep and target.exists() else None
                libraries = {method: Path(args.libraries) / method / f"{corner}.lib" for method in METHODS}
                data = cell_figure(args.build, corner, cell, args.run, libraries,
                                   "kit_lib" in corners[corner], keep)
                size = write(target, data)
                print(f"{target}: {size} bytes, methods {', '.join(data['methods'])}")
    except (FigureError, samples.SampleError) as error:
        print(f"figures: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
