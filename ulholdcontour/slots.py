"""Job slots from make's jobserver, shared by every pool inside a job."""

import os
import re
import select
import threading
from collections import Counter
from concurrent.futures import FIRST_COMPLETED, wait


class SlotError(RuntimeError):
    pass


def job_count(text, what="job count"):
    """A count of jobs given as text: a whole number of at least 1."""
    try:
        count = int(str(text).strip())
    except ValueError:
        raise SlotError(f"{what} {text!r} is not a whole number") from None
    if count < 1:
        raise SlotError(f"{what} {count} must be at least 1")
    return count


def jobserver_auth(makeflags):
    """make's jobserver from MAKEFLAGS: ("fifo", path), ("fds", (read, write)) or None.

    The last --jobserver-auth wins, as in make itself. A value that can't be
    read fails, because a job that guessed would run more processes than slots.
    """
    found = re.findall(r"--jobserver-(?:auth|fds)=(\S+)", makeflags or "")
    if not found:
        return None
    value = found[-1]
    if value.startswith("fifo:"):
        if len(value) == len("fifo:"):
            raise SlotError("MAKEFLAGS names a jobserver fifo without a path")
        return "fifo", value[len("fifo:"):]
    match = re.fullmatch(r"(-?\d+),(-?\d+)", value)
    if not match:
        raise SlotError(f"MAKEFLAGS has a jobserver {value!r} that can't be read")
    read, write = int(match.group(1)), int(match.group(2))
    if read < 0 or write < 0:
        # make passes negative descriptors to a job it does not count as recursive
        return None
    return "fds", (read, write)


class Slots:
    """Extra slots beyond the one that every job holds by being run.

    Under make's jobserver each extra slot is a token read from it and written
    back when done. Without one, `fallback` slots in all are shared in this
    process only, which is what the Makefile passes where there is no jobserver.
    """

    def __init__(self, auth=None, fallback=1):
        self.fallback = job_count(fallback, "slot setting")
        self.lock = threading.Lock()
        self.held = []
        self.reader = self.writer = None
        self.source = "setting"
        if auth is not None:
            kind, where = auth
            if kind == "fifo":
                read_path = write_path = where
            else:
                # reopened through /proc, so that our non-blocking reads never change
                # the descriptors that make and its other jobs share
                read_path, write_path = (f"/proc/self/fd/{number}" for number in where)
                if not all(os.path.exists(path) for path in (read_path, write_path)):
                    # make kept its pipe from a job it does not count as recursive, so
                    # this job has its own slot and no more
                    self.fallback, auth = 1, None
        if auth is not None:
            try:
                self.reader = os.open(read_path, os.O_RDONLY | os.O_NONBLOCK)
                self.writer = os.open(write_path, os.O_WRONLY | os.O_NONBLOCK)
            except OSError as error:
                self.close()
                raise SlotError(f"make's jobserver {where} can't be opened: {error}") from None
            self.source = "jobserver"
        self.spare = self.fallback - 1

    @classmethod
    def from_environment(cls, fallback=1, environ=None):
        environ = os.environ if environ is None else environ
        return cls(jobserver_auth(environ.get("MAKEFLAGS", "")), fallback)

    def take(self):
        """One more slot if one is free now, without waiting."""
        with self.lock:
            if self.reader is None:
                if self.spare <= 0:
                    return False
                self.spare -= 1
                self.held.append(None)
                return True
            try:
                token = os.read(self.reader, 1)
            except BlockingIOError:
                return False
            if not token:
                raise SlotError("make's jobserver was closed")
            self.held.append(token)
            return True

    def give(self):
        with self.lock:
            if not self.held:
                raise SlotError("no slot is held")
            token = self.held.pop()
            if token is None:
                self.spare += 1
            else:
                os.write(self.writer, token)

    def close(self):
        while self.held:
            self.give()
        for descriptor in (self.reader, self.writer):
            if descriptor is not None:
                os.close(descriptor)
        self.reader = self.writer = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def run_all(submit, items, slots, limit, poll=0.05):
    """submit(item) for every item, at most 1 + the slots held at once and never over limit.

    submit returns a future. The results come back in the order of items. The
    first task runs on the job's own slot and every further one on a slot
    taken from `slots`, which is kept for the next task while any wait and
    given back once fewer tasks run. A task's error is raised after every
    running task has ended.
    """
    limit = job_count(limit, "pool limit")
    items = list(items)
    results = [None] * len(items)
    waiting = list(range(len(items)))[::-1]
    running = {}
    failure = None
    try:
        while waiting or running:
            while waiting and failure is None and len(running) < limit:
                if len(running) >= 1 + len(slots.held) and not slots.take():
                    break
                index = waiting.pop()
                running[submit(items[index])] = index
            while len(slots.held) > max(len(running) - 1, 0):
                slots.give()
            if not running:
                break
            wanting = bool(waiting) and failure is None and len(running) < limit
            if wanting and slots.reader is not None:
                # Watch the jobserver as well as the tasks, so that a token that make gets
                # back from an ended job reaches a waiting task here as soon as it is free.
                select.select([slots.reader], [], [], poll)
                done = [future for future in running if future.done()]
            else:
                done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index = running.pop(future)
                try:
                    results[index] = future.result()
                except BaseException as error:
                    failure = failure or error
    finally:
        while slots.held:
            slots.give()
    if failure is not None:
        raise failure
    return results


class SessionPool:
    """Runs tasks here, or in a pool of worker processes with a session each.

    A task runs as `run(obj, task)`: here on `local`, in a worker on the object
    that the worker built once from `factory(spec, number)`. libngspice holds
    one session per process, so workers are spawned, never forked. At most
    `workers` tasks run at once, and every one beyond the first holds a slot
    of `slots` (make's jobserver under make), so that a job never runs more
    sessions than make has slots. Every result ends with the transients, cache
    hits, time points and ledger of its runs, which are added up here.
    """

    def __init__(self, local, run, factory=None, spec=None, workers=1, slots=None):
        self.local, self.run = local, run
        self.factory, self.spec, self.workers, self.slots = factory, spec, workers, slots
        self.pool = None
        self.simulations = self.hits = self.time_points = 0
        self.ledger = Counter()

    def results(self, tasks):
        """Each task's result less its counts, in the order of tasks."""
        if self.workers <= 1 or len(tasks) <= 1 or self.slots is None:
            results = [self.run(self.local, task) for task in tasks]
        else:
            if self.pool is None:
                import multiprocessing
                from concurrent.futures import ProcessPoolExecutor
                context = multiprocessing.get_context("spawn")
                counter = context.Value("i", 0)
                # spawned processes start as tasks need them, so the pool grows only with the slots held
                self.pool = ProcessPoolExecutor(self.workers, mp_context=context, initializer=_start_worker,
                                                initargs=(self.factory, self.spec, self.run, counter))
            results = run_all(lambda task: self.pool.submit(_run_worker, task), tasks, self.slots, self.workers)
        found = []
        for *result, simulations, hits, points, ledger in results:
            found.append(result)
            self.simulations += simulations
            self.hits += hits
            self.time_points += points
            self.ledger.update(ledger)
        return found

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()
            self.pool = None


_worker = None


def _start_worker(factory, spec, run, counter):
    global _worker
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker = (factory(spec, number), run)


def _run_worker(task):
    local, run = _worker
    return run(local, task)

