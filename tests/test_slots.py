import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulholdcontour.slots import SlotError, Slots, job_count, jobserver_auth, run_all

ROOT = Path(__file__).resolve().parent.parent


# counts and MAKEFLAGS

def test_job_count_is_a_whole_number_of_at_least_one():
    assert job_count("1") == 1
    assert job_count(" 2\n") == 2
    for garbled in ("0", "-1", "", "two", "1.5", None):
        with pytest.raises(SlotError):
            job_count(garbled)


def test_jobserver_from_makeflags():
    assert jobserver_auth("") is None
    assert jobserver_auth(" -j2 -l") is None
    assert jobserver_auth(" -j2 --jobserver-auth=fifo:/tmp/GMfifo7") == ("fifo", "/tmp/GMfifo7")
    assert jobserver_auth("-j4 --jobserver-auth=3,4") == ("fds", (3, 4))
    assert jobserver_auth("-j4 --jobserver-fds=5,6") == ("fds", (5, 6))
    # the last one wins, as in make
    assert jobserver_auth("--jobserver-auth=3,4 --jobserver-auth=fifo:/tmp/x") == ("fifo", "/tmp/x")
    assert jobserver_auth("-j4 --jobserver-auth=-2,-2") is None


@pytest.mark.parametrize("flags", ["--jobserver-auth=fifo:", "--jobserver-auth=3,x", "--jobserver-auth=pipe"])
def test_garbled_jobserver_fails(flags):
    with pytest.raises(SlotError):
        jobserver_auth(flags)
    with pytest.raises(SlotError):
        Slots.from_environment(2, {"MAKEFLAGS": flags})


def test_missing_fifo_fails(tmp_path):
    with pytest.raises(SlotError, match="can't be opened"):
        Slots(("fifo", str(tmp_path / "gone")))


# slots

def test_setting_gives_its_count_less_the_own_slot():
    slots = Slots(fallback=3)
    assert slots.source == "setting"
    assert slots.take() and slots.take()
    assert not slots.take()
    slots.give()
    assert slots.take()
    slots.close()
    assert slots.held == []
    with pytest.raises(SlotError):
        slots.give()
    with pytest.raises(SlotError):
        Slots(fallback=0)


def make_fifo(folder, tokens):
    path = folder / "fifo"
    os.mkfifo(path)
    # make holds the fifo open for the whole build; so does this descriptor
    holder = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    os.write(holder, tokens)
    return path, holder


def drain(descriptor):
    found = b""
    while True:
        try:
            found += os.read(descriptor, 64)
        except BlockingIOError:
            return found


def test_fifo_tokens_are_taken_and_written_back(tmp_path):
    path, holder = make_fifo(tmp_path, b"+-")
    slots = Slots(("fifo", str(path)), fallback=8)
    assert slots.source == "jobserver"
    assert slots.take() and slots.take()
    assert not slots.take()
    slots.give()
    slots.close()
    # the same bytes go back, whatever the fallback says
    assert sorted(drain(holder)) == sorted(b"+-")
    os.close(holder)


def test_pipe_tokens_are_taken_without_touching_the_shared_descriptor(tmp_path):
    read, write = os.pipe()
    os.write(write, b"+")
    slots = Slots(("fds", (read, write)))
    assert slots.take()
    assert not slots.take()
    slots.close()
    assert os.get_blocking(read)
    assert os.read(read, 1) == b"+"
    os.close(read)
    os.close(write)


def test_closed_pipe_leaves_the_own_slot_only():
    read, write = os.pipe()
    os.close(read)
    os.close(write)
    slots = Slots(("fds", (read, write)), fallback=4)
    assert not slots.take()


# the pool

def sleeper(log, lock, seconds=0.05):
    def task(item):
        with lock:
            log.append(("start", item, time.monotonic()))
        time.sleep(seconds)
        with lock:
            log.append(("end", item, time.monotonic()))
        return item * 10
    return task


def most_at_once(log):
    events = sorted(((when, 0 if kind == "end" else 1) for kind, _, when in log))
    now = most = 0
    for _, starting in events:
        now += 1 if starting else -1
        most = max(most, now)
    return most


@pytest.mark.parametrize("tokens, limit, most", [(b"", 4, 1), (b"+", 4, 2), (b"+++", 4, 4), (b"+++++", 3, 3)])
def test_pool_is_never_larger_than_its_slots_or_its_limit(tmp_path, tokens, limit, most):
    path, holder = make_fifo(tmp_path, tokens)
    log, lock = [], threading.Lock()
    task = sleeper(log, lock)
    with ThreadPoolExecutor(max_workers=8) as pool, Slots(("fifo", str(path))) as slots:
        results = run_all(lambda item: pool.submit(task, item), range(9), slots, limit)
    assert results == [item * 10 for item in range(9)]
    assert most_at_once(log) == most
    assert len(drain(holder)) == len(tokens)
    os.close(holder)


def test_pool_takes_a_slot_that_is_freed_while_it_runs(tmp_path):
    path, holder = make_fifo(tmp_path, b"")
    log, lock = [], threading.Lock()
    task = sleeper(log, lock, 0.1)
    freed = threading.Timer(0.15, os.write, (holder, b"+"))
    freed.start()
    with ThreadPoolExecutor(max_workers=4) as pool, Slots(("fifo", str(path))) as slots:
        run_all(lambda item: pool.submit(task, item), range(8), slots, 4)
    freed.join()
    starts = sorted(when for kind, _, when in log if kind == "start")
    # one at a time until the token came, then two at a time
    assert starts[1] - starts[0] > 0.08
    assert most_at_once(log) == 2
    assert drain(holder) == b"+"
    os.close(holder)


def test_pool_raises_a_task_error_after_the_running_tasks_end(tmp_path):
    path, holder = make_fifo(tmp_path, b"+")
    log, lock = [], threading.Lock()
    slow = sleeper(log, lock, 0.2)

    def task(item):
        if item == 1:
            raise ValueError("task 1")
        return slow(item)

    with ThreadPoolExecutor(max_workers=4) as pool, Slots(("fifo", str(path))) as slots:
        with pytest.raises(ValueError, match="task 1"):
            run_all(lambda item: pool.submit(task, item), range(5), slots, 2)
    # task 0 ran to its end, and no task started once 1 had failed
    assert [item for kind, item, _ in log if kind == "start"] == [0]
    assert [item for kind, item, _ in log if kind == "end"] == [0]
    assert drain(holder) == b"+"
    os.close(holder)


def test_two_jobs_under_make_never_run_more_tasks_than_its_slots(tmp_path):
    script = (
        "import sys, threading, time\n"
        "from concurrent.futures import ThreadPoolExecutor\n"
        "from ulholdcontour.slots import Slots, run_all\n"
        "lock = threading.Lock()\n"
        "def task(item):\n"
        "    with open(sys.argv[1], 'a') as log:\n"
        "        log.write(f'start {time.monotonic()}\\n')\n"
        "    time.sleep(0.2)\n"
        "    with open(sys.argv[1], 'a') as log:\n"
        "        log.write(f'end {time.monotonic()}\\n')\n"
        "with ThreadPoolExecutor(8) as pool, Slots.from_environment(8) as slots:\n"
        "    run_all(lambda item: pool.submit(task, item), range(6), slots, 8)\n")
    (tmp_path / "pool.py").write_text(script)
    (tmp_path / "Makefile").write_text(
        "all: one two\none two:\n\t" + f"{sys.executable} pool.py log.$@\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(tmp_path))
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    run = subprocess.run(["make", "-j3", "all"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    log = []
    for name in ("log.one", "log.two"):
        for line in (tmp_path / name).read_text().split("\n"):
            if line:
                kind, when = line.split()
                log.append((kind, None, float(when)))
    assert len(log) == 24
    assert 2 <= most_at_once(log) <= 3
