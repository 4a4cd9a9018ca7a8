"""Results of single runs, one JSON-lines file per job."""

import hashlib
import json
import logging
from pathlib import Path

log = logging.getLogger(__name__)


def deck_key(deck_text, netlist_bytes, models, section, version, options):
    digest = hashlib.sha256()
    for part in (deck_text.encode(), netlist_bytes, str(models).encode(), section.encode(),
                 str(version).encode(), options.encode()):
        digest.update(len(part).to_bytes(8, "little"))
        digest.update(part)
    return digest.hexdigest()


class Cache:
    """Reads every job file of a cell and corner, appends to its own."""

    def __init__(self, folder, job):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{job}.jsonl"
        self.records = {}
        self.discarded = 0
        for path in sorted(self.folder.glob("*.jsonl")):
            self._read(path)
        self._repair()

    def _read(self, path):
        with open(path, encoding="utf-8", errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                try:
                    entry = json.loads(line)
                    key, record, check = entry["key"], entry["record"], entry["check"]
                    if check != _check(key, record):
                        raise ValueError("stored key differs")
                except (ValueError, KeyError, TypeError) as error:
                    self.discarded += 1
                    log.warning("%s:%d discarded (%s), will simulate again", path, number, error)
                    continue
                self.records[key] = record

    def _repair(self):
        # A cut-off last line would glue onto the next append, so end the file cleanly.
        if self.path.exists():
            data = self.path.read_bytes()
            if data and not data.endswith(b"\n"):
                with open(self.path, "ab") as stream:
                    stream.write(b"\n")

    def get(self, key):
        return self.records.get(key)

    def put(self, key, record):
        self.records[key] = record
        line = json.dumps({"key": key, "record": record, "check": _check(key, record)},
                          sort_keys=True)
        with open(self.path, "a", encoding="utf-8") as stream:
            stream.write(line + "\n")


def _check(key, record):
    text = key + json.dumps(record, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]
