"""Guard over signoff/pending: every miss listed, no gate waived, no stale row."""

import json
import re
import sys
from pathlib import Path

GATES = re.compile(r"(unseen|kit[_-]?median|kitcompare|timed[_-]?path|:reference\b|:arcs\b)", re.I)
MISS = "ulhc:miss:"
FIGURE = re.compile(r"[-+]?\d+(\.\d+)?( ?%| ps)")


class PendingError(RuntimeError):
    pass


def read_rows(path):
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: a row needs a key and a reason")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def miss_key(results, item):
    return f"{MISS}{results['cell']}/{results['corner']}/{results['method']}/{item.replace(' ', '.')}"


def misses(results_folder):
    found = {}
    paths = sorted(Path(results_folder).glob("*/*/*.json"))
    if not paths:
        raise PendingError(f"no results under {results_folder}")
    for path in paths:
        results = json.loads(path.read_text())
        for item in results["left_out"]:
            found[miss_key(results, item["item"])] = item["reason"]
    return found, paths


def check(pending_path, results_folder):
    """Returns a list of problems; empty when the list is true."""
    rows = read_rows(pending_path)
    found, paths = misses(results_folder)
    built = {f"{p.parent.parent.name}/{p.parent.name}/{p.stem}" for p in paths}
    problems = []
    for key, reason in rows.items():
        if GATES.search(key) and not key.startswith(MISS):
            problems.append(f"{key}: an accuracy gate can't stand on the pending list")
    for key, reason in found.items():
        if key not in rows:
            problems.append(f"{key}: left out ({reason}) but not listed")
            continue
        figure = FIGURE.search(reason)
        if figure and figure.group(0) not in rows[key]:
            problems.append(f"{key}: the row must give the measured error {figure.group(0)}")
    for key in rows:
        if not key.startswith(MISS):
            continue
        cell, corner, method = key[len(MISS):].split("/")[:3]
        if f"{method}/{corner}/{cell}" not in built:
            problems.append(f"{key}: not built in this run, so it can't be judged")
        elif key not in found:
            problems.append(f"{key}: listed as a miss but it passed in this run")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m ulholdcontour.pending PENDING RESULTS_FOLDER", file=sys.stderr)
        return 2
    try:
        problems = check(*argv)
    except (PendingError, OSError, ValueError, KeyError) as error:
        print(f"pending guard: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"pending guard: {problem}")
    print("pending guard: " + ("FAIL" if problems else "the list is true of this run"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
