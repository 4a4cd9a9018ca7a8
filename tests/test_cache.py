import json

import pytest

from ulholdcontour.cache import Cache, deck_key


def test_key_changes_with_every_part():
    base = ("deck", b"netlist", "models", "tt", "45", "tran")
    keys = {deck_key(*base)}
    for i in range(len(base)):
        changed = list(base)
        changed[i] = changed[i] + (b"x" if isinstance(changed[i], bytes) else "x")
        keys.add(deck_key(*changed))
    assert len(keys) == len(base) + 1


def test_resume_from_cut_off_last_line(tmp_path):
    cache = Cache(tmp_path, "b")
    cache.put("k1", {"delay": 1.0})
    cache.put("k2", {"delay": 2.0})
    text = (tmp_path / "b.jsonl").read_text()
    (tmp_path / "b.jsonl").write_text(text[: len(text) - 20])

    resumed = Cache(tmp_path, "b")
    assert resumed.get("k1") == {"delay": 1.0}
    assert resumed.get("k2") is None
    assert resumed.discarded == 1

    resumed.put("k2", {"delay": 2.5})
    again = Cache(tmp_path, "b")
    assert again.get("k2") == {"delay": 2.5}
    assert again.discarded == 1


def test_line_whose_key_differs_is_discarded(tmp_path):
    cache = Cache(tmp_path, "a")
    cache.put("k1", {"delay": 1.0})
    entry = json.loads((tmp_path / "a.jsonl").read_text())
    entry["key"] = "k9"
    (tmp_path / "a.jsonl").write_text(json.dumps(entry) + "\n")
    again = Cache(tmp_path, "a")
    assert again.get("k9") is None and again.get("k1") is None
    assert again.discarded == 1


def test_other_jobs_of_the_cell_are_read(tmp_path):
    Cache(tmp_path, "b").put("shared", {"delay": 3.0})
    assert Cache(tmp_path, "c").get("shared") == {"delay": 3.0}


def test_garbage_line_is_discarded(tmp_path):
    (tmp_path / "b.jsonl").write_text("not json\n")
    cache = Cache(tmp_path, "b")
    assert cache.discarded == 1 and cache.records == {}
