import json

import pytest

from ulholdcontour import pending

CELL = "sky130_fd_sc_hd__dfxtp_1"


def results(tmp_path, left_out):
    folder = tmp_path / "results"
    path = folder / "b" / "tt_025C_1v80" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": "tt_025C_1v80", "method": "b",
                                "left_out": left_out}))
    return folder


def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


MISS_ITEM = {"item": "D setup_rising rise_constraint", "reason": "kit median error 31.0% over the 10% bound"}
MISS_KEY = f"ulhc:miss:{CELL}/tt_025C_1v80/b/D.setup_rising.rise_constraint"


def test_listed_miss_is_true(tmp_path):
    folder = results(tmp_path, [MISS_ITEM])
    rows = listing(tmp_path, f"{MISS_KEY}  left out, kit median error 31.0%\nulhc:method:c  not built yet\n")
    assert pending.check(rows, folder) == []


def test_listed_miss_without_its_figure_fails(tmp_path):
    folder = results(tmp_path, [MISS_ITEM])
    rows = listing(tmp_path, f"{MISS_KEY}  left out, kit median error 30.0%\n")
    assert any("31.0%" in problem for problem in pending.check(rows, folder))


def test_unlisted_miss_fails(tmp_path):
    folder = results(tmp_path, [MISS_ITEM])
    rows = listing(tmp_path, "ulhc:method:c  not built yet\n")
    assert any("not listed" in problem for problem in pending.check(rows, folder))


def test_listed_miss_that_passes_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{MISS_KEY}  left out\n")
    assert any("passed" in problem for problem in pending.check(rows, folder))


def test_miss_not_built_is_undecided_and_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"ulhc:miss:{CELL}/ss_n40C_1v60/b/D.setup_rising.rise_constraint  left out\n")
    assert any("can't be judged" in problem for problem in pending.check(rows, folder))


@pytest.mark.parametrize("key", ["ulhc:unseen", "ci-b:reference", "ci-a:arcs:dfxtp", "ulhc:kit_median",
                                 "ulhc:timed-paths"])
def test_accuracy_gate_on_the_list_fails(tmp_path, key):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{key}  waived\n")
    assert any("accuracy gate" in problem for problem in pending.check(rows, folder))


def test_row_without_reason_fails(tmp_path):
    folder = results(tmp_path, [])
    with pytest.raises(pending.PendingError):
        pending.check(listing(tmp_path, "ulhc:method:c\n"), folder)


def test_missing_results_fail(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.check(listing(tmp_path, "ulhc:method:c  not built yet\n"), tmp_path / "none")


def test_main_exit_codes(tmp_path):
    folder = results(tmp_path, [MISS_ITEM])
    assert pending.main([str(listing(tmp_path, "ulhc:method:c  x\n")), str(folder)]) == 1
    assert pending.main([str(listing(tmp_path, f"{MISS_KEY}  31.0%\n")), str(folder)]) == 0
    assert pending.main([]) == 2


STUDY_CELL = "sky130_fd_sc_hd__edfxtp_1"
STUDY_KEY = f"ulhc:miss:{STUDY_CELL}/tt_025C_1v80/b/DE.setup_rising.rise_constraint"


def study(tmp_path, misses, built=(f"b/tt_025C_1v80/{STUDY_CELL}",)):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"built": list(built), "misses": misses}))
    return path


def test_study_miss_listed_with_its_figure_is_true(tmp_path):
    folder = results(tmp_path, [])
    record = study(tmp_path, {STUDY_KEY: "kit median error 24.0% over the 10% bound"})
    rows = listing(tmp_path, f"{STUDY_KEY}  left out, kit median error 24.0% in the study run\n")
    assert pending.check(rows, folder, record) == []


def test_study_miss_not_listed_fails(tmp_path):
    folder = results(tmp_path, [])
    record = study(tmp_path, {STUDY_KEY: "kit median error 24.0% over the 10% bound"})
    rows = listing(tmp_path, "ulhc:method:c  not built yet\n")
    assert any("not listed" in problem for problem in pending.check(rows, folder, record))


def test_study_row_that_passed_in_the_study_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{STUDY_KEY}  24.0%\n")
    assert any("passed in the study" in problem for problem in pending.check(rows, folder, study(tmp_path, {})))


def test_this_run_outranks_the_study_for_what_it_builds(tmp_path):
    folder = results(tmp_path, [])
    record = study(tmp_path, {MISS_KEY: "kit median error 31.0% over the 10% bound"},
                   built=[f"b/tt_025C_1v80/{CELL}"])
    rows = listing(tmp_path, f"{MISS_KEY}  31.0%\n")
    assert any("passed in this run" in problem for problem in pending.check(rows, folder, record))


COLD_KEY = f"ulhc:miss:{CELL}/ss_n40C_1v60/b/D.hold_rising.rise_constraint"


def cold(tmp_path, misses):
    path = tmp_path / "cold.json"
    path.write_text(json.dumps({"built": [f"b/ss_n40C_1v60/{CELL}"], "misses": misses}))
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_misses_of_two_study_records_are_each_judged(tmp_path, order):
    folder = results(tmp_path, [])
    records = [study(tmp_path, {STUDY_KEY: "kit median error 24.0% over the 10% bound"}),
               cold(tmp_path, {COLD_KEY: "unseen-point error +18.79 ps over the 5 ps bound"})]
    records = records[::-1] if order else records
    both = listing(tmp_path, f"{STUDY_KEY}  24.0%\n{COLD_KEY}  +18.79 ps\n")
    assert pending.check(both, folder, records) == []
    only_tt = listing(tmp_path, f"{STUDY_KEY}  24.0%\n")
    assert any(COLD_KEY in problem and "not listed" in problem for problem in pending.check(only_tt, folder, records))


def test_row_of_a_second_record_that_passed_fails(tmp_path):
    folder = results(tmp_path, [])
    records = [study(tmp_path, {}), cold(tmp_path, {})]
    rows = listing(tmp_path, f"{COLD_KEY}  +18.79 ps\n")
    assert any("passed in the study" in problem for problem in pending.check(rows, folder, records))


def test_main_reads_every_study_record(tmp_path):
    folder = results(tmp_path, [])
    tt = study(tmp_path, {})
    other = cold(tmp_path, {COLD_KEY: "unseen-point error +18.79 ps over the 5 ps bound"})
    rows = listing(tmp_path, f"{COLD_KEY}  +18.79 ps\n")
    assert pending.main([str(rows), str(folder), str(tt), str(other)]) == 0
    assert pending.main([str(rows), str(folder), str(tt)]) == 1
    assert pending.main([str(rows), str(folder), str(tt), str(tmp_path / "nokit.json")]) == 1


@pytest.mark.parametrize("text", [None, "{", '{"built": []}', '{"built": ["x"], "misses": {"k": 3}}'])
def test_missing_or_garbled_study_record_fails(tmp_path, text):
    folder = results(tmp_path, [])
    path = tmp_path / "study.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.check(listing(tmp_path, "ulhc:method:c  x\n"), folder, path)


FF_ROW = "ulhc:corner:ff_n40C_1v95"


def reference_record(tmp_path, median=16.934810751563173, **changes):
    path = tmp_path / "ff_n40C_1v95.reference.json"
    found = {"corner": "ff_n40C_1v95", "check": "reference", "item": "ff_n40C_1v95/extracted",
             "status": "pass" if median <= 10 else "fail", "verdict": "FAIL", "median_pct": median,
             "bound_pct": 10.0, "date": "2026-12-22", "revision": "99d9b9b"}
    found.update(changes)
    path.write_text(json.dumps({key: value for key, value in found.items() if value is not None}))
    return path


def test_true_ff_row_passes(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{FF_ROW}  left out: kit median 16.9% with the combined models\n")
    assert pending.check(rows, folder, reference_path=reference_record(tmp_path)) == []


def test_ff_row_without_the_median_fails(tmp_path):
    folder = results(tmp_path, [])
    for text in ("left out: kit median 17.3%", "left out: kit median 116.9%", "left out"):
        rows = listing(tmp_path, f"{FF_ROW}  {text}\n")
        problems = pending.check(rows, folder, reference_path=reference_record(tmp_path))
        assert any("must give the kit median 16.9%" in problem for problem in problems)


def test_ff_row_that_now_passes_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{FF_ROW}  left out: kit median 9.8%\n")
    problems = pending.check(rows, folder, reference_path=reference_record(tmp_path, median=9.8))
    assert any("must be built" in problem for problem in problems)


def test_ff_miss_not_listed_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, "ulhc:method:c  not built yet\n")
    problems = pending.check(rows, folder, reference_path=reference_record(tmp_path))
    assert any("not listed" in problem for problem in problems)


def test_ff_row_without_a_record_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{FF_ROW}  left out: kit median 16.9%\n")
    assert any("no reference record" in problem for problem in pending.check(rows, folder))
    with pytest.raises(pending.PendingError):
        pending.check(rows, folder, reference_path=tmp_path / "none.json")


@pytest.mark.parametrize("changes", [
    {"median_pct": None}, {"median_pct": "16.9%"}, {"median_pct": float("nan")}, {"bound_pct": None},
    {"corner": "nokit"}, {"date": None}, {"revision": ""}, {"status": "pass"}])
def test_ff_record_without_figure_or_garbled_fails(tmp_path, changes):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{FF_ROW}  left out: kit median 16.9%\n")
    with pytest.raises(pending.PendingError):
        pending.check(rows, folder, reference_path=reference_record(tmp_path, **changes))


def test_ff_record_that_does_not_parse_fails(tmp_path):
    folder = results(tmp_path, [])
    path = tmp_path / "ff_n40C_1v95.reference.json"
    path.write_text('{"corner": "ff_n40C_1v95", "median_pct": 16.9')
    with pytest.raises(pending.PendingError):
        pending.check(listing(tmp_path, f"{FF_ROW}  16.9%\n"), folder, reference_path=path)


def test_main_takes_the_reference_record(tmp_path):
    folder = results(tmp_path, [])
    rows = str(listing(tmp_path, f"{FF_ROW}  left out: kit median 16.9%\n"))
    record = str(reference_record(tmp_path))
    assert pending.main([rows, str(folder), "--reference", record]) == 0
    assert pending.main([rows, str(folder), "--reference", str(tmp_path / "none.json")]) == 1
    assert pending.main([rows, str(folder), "--reference"]) == 2


GATES_ROW = "ulhc:gates:ff_n40C_1v95"


def test_gates_ff_row_is_judged_by_its_own_record(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{FF_ROW}  left out: kit median 16.9%\n{GATES_ROW}  left out: kit median 18.2%\n")
    (tmp_path / "gates").mkdir()
    gates = reference_record(tmp_path / "gates", median=18.2)
    assert pending.check(rows, folder, reference_path=reference_record(tmp_path), gates_reference_path=gates) == []
    # each row is held to its own record, not to the other's
    swapped = pending.check(rows, folder, reference_path=gates, gates_reference_path=reference_record(tmp_path))
    assert any(problem.startswith(GATES_ROW) for problem in swapped)
    assert any(problem.startswith(FF_ROW) for problem in swapped)


def test_gates_ff_row_without_a_record_or_now_passing_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, f"{GATES_ROW}  left out: kit median 9.9%\n")
    assert any(problem.startswith(GATES_ROW) and "no reference record" in problem
               for problem in pending.check(rows, folder))
    passing = reference_record(tmp_path, median=9.9)
    assert any("must be built" in problem for problem in pending.check(rows, folder, gates_reference_path=passing))


def test_gates_ff_miss_not_listed_fails(tmp_path):
    folder = results(tmp_path, [])
    rows = listing(tmp_path, "ulhc:method:c  not built yet\n")
    problems = pending.check(rows, folder, gates_reference_path=reference_record(tmp_path, median=18.2))
    assert any(problem.startswith(GATES_ROW) and "not listed" in problem for problem in problems)


def test_main_takes_the_gates_reference_record(tmp_path):
    folder = results(tmp_path, [])
    rows = str(listing(tmp_path, f"{GATES_ROW}  left out: kit median 16.9%\n"))
    record = str(reference_record(tmp_path))
    assert pending.main([rows, str(folder), "--gates-reference", record]) == 0
    assert pending.main([rows, str(folder), "--gates-reference", str(tmp_path / "none.json")]) == 1
    assert pending.main([rows, str(folder), "--gates-reference"]) == 2
