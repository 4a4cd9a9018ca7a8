"""Guard over signoff/pending: every miss listed, no gate waived, no stale row.

Misses of items that this run builds are judged against this run. Misses of
items that only the study runs build (outside CI) are judged against their
committed records, which `make study` and `make cold` write. The ff_n40C_1v95
row is judged against the committed record of signoff's reference run
(`make ff-reference`).
"""

import json
import re
import sys
from pathlib import Path

from . import reference

GATES = re.compile(r"(unseen|kit[_-]?median|kitcompare|timed[_-]?path|:reference\b|:arcs\b)", re.I)
MISS = "ulhc:miss:"
FIGURE = re.compile(r"[-+]?\d+(\.\d+)?( ?%| ps)")
REFERENCE_CORNER = "ff_n40C_1v95"
REFERENCE_ROW = f"ulhc:corner:{REFERENCE_CORNER}"
REFERENCE_RECORD = Path(__file__).resolve().parent.parent / "reports" / f"{REFERENCE_CORNER}.reference.json"
# the design's gates at the same corner have a record and a row of their own, so that their
# entries are not pooled with dfxtp_1's in one median
GATES_REFERENCE_ROW = f"ulhc:gates:{REFERENCE_CORNER}"
GATES_REFERENCE_RECORD = REFERENCE_RECORD.with_name(f"{REFERENCE_CORNER}.gates.reference.json")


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


def unit(key):
    cell, corner, method = key[len(MISS):].split("/")[:3]
    return f"{method}/{corner}/{cell}"


def misses(results_folder):
    found = {}
    paths = sorted(Path(results_folder).glob("*/*/*.json"))
    if not paths:
        raise PendingError(f"no results under {results_folder}")
    for path in paths:
        results = json.loads(path.read_text())
        for item in results["left_out"]:
            found[miss_key(results, item["item"])] = item["reason"]
    built = {f"{p.parent.parent.name}/{p.parent.name}/{p.stem}" for p in paths}
    return found, built


def study_record(path):
    """(misses, built units) of the study's committed record."""
    try:
        record = json.loads(Path(path).read_text())
        found, built = dict(record["misses"]), set(record["built"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PendingError(f"study record {path} cannot be read: {error}") from None
    if not built or not all(isinstance(reason, str) for reason in found.values()):
        raise PendingError(f"study record {path} is empty or garbled")
    return found, built


def _judge(rows, key, reason, problems):
    if key not in rows:
        problems.append(f"{key}: left out ({reason}) but not listed")
        return
    figure = FIGURE.search(reason)
    if figure and figure.group(0) not in rows[key]:
        problems.append(f"{key}: the row must give the measured error {figure.group(0)}")


def reference_record(path):
    try:
        return reference.read_record(path, REFERENCE_CORNER)
    except reference.KitReferenceError as error:
        raise PendingError(str(error)) from None


def _judge_reference(rows, record_path, problems, row=REFERENCE_ROW):
    if record_path is None:
        if row in rows:
            problems.append(f"{row}: no reference record to judge the row by")
        return
    found = reference_record(record_path)
    median = reference.printed(found["median_pct"])
    run = f"signoff's reference run of {found['date']} at {found['revision']}"
    passes = found["median_pct"] <= found["bound_pct"]
    if row not in rows:
        if not passes:
            problems.append(f"{row}: the kit median {median} of {run} is over the "
                            f"{found['bound_pct']:g}% bound but the corner is not listed")
    elif passes:
        problems.append(f"{row}: the kit median {median} of {run} meets the "
                        f"{found['bound_pct']:g}% bound, so the corner passes and must be built")
    elif not re.search(rf"(?<![\d.]){re.escape(median)}", rows[row]):
        problems.append(f"{row}: the row must give the kit median {median} of {run}")


def check(pending_path, results_folder, study_path=None, reference_path=None, gates_reference_path=None):
    """Returns a list of problems; empty when the list is true."""
    rows = read_rows(pending_path)
    found, built = misses(results_folder)
    study_found, study_built = {}, set()
    for path in [study_path] if isinstance(study_path, (str, Path)) else study_path or []:
        more_found, more_built = study_record(path)
        study_found.update(more_found)
        study_built |= more_built
    problems = []
    for key in rows:
        if GATES.search(key) and not key.startswith(MISS):
            problems.append(f"{key}: an accuracy gate can't stand on the pending list")
    for key, reason in found.items():
        _judge(rows, key, reason, problems)
    for key, reason in study_found.items():
        if unit(key) not in built:
            _judge(rows, key, reason, problems)
    for key in rows:
        if not key.startswith(MISS):
            continue
        if unit(key) in built:
            if key not in found:
                problems.append(f"{key}: listed as a miss but it passed in this run")
        elif unit(key) in study_built:
            if key not in study_found:
                problems.append(f"{key}: listed as a miss but it passed in the study run")
        else:
            problems.append(f"{key}: built neither in this run nor in the study, so it can't be judged")
    _judge_reference(rows, reference_path, problems)
    _judge_reference(rows, gates_reference_path, problems, GATES_REFERENCE_ROW)
    return problems


def _option(argv, name):
    """(value, given) of an option and its value, taken out of argv."""
    if name not in argv:
        return None, False
    at = argv.index(name)
    value = argv[at + 1] if at + 1 < len(argv) else ""
    del argv[at:at + 2]
    return value, True


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    record, given = _option(argv, "--reference")
    gates_record, gates_given = _option(argv, "--gates-reference")
    if len(argv) < 2 or (given and not record) or (gates_given and not gates_record):
        print("usage: python -m ulholdcontour.pending PENDING RESULTS_FOLDER [STUDY_RECORD ...] "
              "[--reference RECORD] [--gates-reference RECORD]", file=sys.stderr)
        return 2
    try:
        # Without the options the committed records are read wherever their rows stand.
        rows = read_rows(argv[0])
        if record is None and REFERENCE_ROW in rows:
            record = REFERENCE_RECORD
        if gates_record is None and GATES_REFERENCE_ROW in rows:
            gates_record = GATES_REFERENCE_RECORD
        problems = check(argv[0], argv[1], argv[2:], reference_path=record, gates_reference_path=gates_record)
    except (PendingError, OSError, ValueError, KeyError) as error:
        print(f"pending guard: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"pending guard: {problem}")
    records = [name for name, found in (("dfxtp_1's", record), ("the gates'", gates_record)) if found]
    judged = "this run and the study records" + (f", and {' and '.join(records)} ff reference record"
                                                   f"{'s' if len(records) > 1 else ''}" if records else "")
    print("pending guard: " + ("FAIL" if problems else f"the list is true of {judged}"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
