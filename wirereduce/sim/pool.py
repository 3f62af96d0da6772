"""Worker pool for deck jobs.

A job is one deck and some of its points. A worker loads the deck once, then alters, resets, runs tran and
measures each point itself, so waveforms never leave it. Each worker has its own run folder
(build/runs/wNN/) and libngspice session. Points whose key is in the cache are not run, and a failed point
keeps its message instead of a default figure.

ProcessPoolExecutor is not used because one worker's exit breaks it whole, and every chunk in flight comes
back BrokenProcessPool. Here a worker that dies is replaced and its points go back to the queue once, so a
point fails only on a second death. A worker past a point's time-point limit fails that point and ends
itself. SIGINT or SIGTERM ends and joins every worker and raises Interrupted.
"""
from __future__ import annotations

import ctypes
import importlib
import math
import multiprocessing as mp
import os
import signal
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from multiprocessing.connection import wait
from pathlib import Path

from .cache import Cache

CHUNK = 4            # points per task sent to a worker
START_FAILURES = 3   # workers of one run that may die before they are ready, per slot, before the run gives up
PROGRESS_S = 10      # seconds between progress lines (printing only; no limit depends on it)
JOIN_S = 5           # seconds a worker is given to end after SIGTERM before SIGKILL


@dataclass
class Point:
    """One simulation of a deck: parameters to alter, the transient, vectors to keep, what to measure."""
    params: dict[str, str]
    tran: tuple[str, str, str]          # tstep, tstop, tmax (SPICE values)
    vectors: list[str]
    spec: dict                          # handed to the measure function
    key: str = ""                       # cache key, filled by the caller
    fields: tuple[str, ...] = ()        # figures the measure function returns; a cached entry lacking one is
                                        # recomputed


@dataclass
class DeckJob:
    name: str
    text: str
    measure: str                        # "module:function", called as f(vectors, spec) -> figures
    osdi: str
    points: list[Point] = field(default_factory=list)
    # the same circuit for another solver. A point whose run fails with `retry_on` in its message is run
    # again, whole, from this deck, and fails if that run fails too.
    retry_text: str = ""
    retry_on: str = ""
    max_points: int = 0                 # time points a `tran` may take; 0: ngspice.MAX_TIME_POINTS
    gmin_recovers: bool = False         # an op singular-matrix warning that gmin stepping completed is no error


class Interrupted(Exception):
    """SIGINT or SIGTERM stopped a run: the workers are ended; `summary` says what was finished."""

    def __init__(self, signum: int, summary: str):
        super().__init__(summary)
        self.signum = signum
        self.summary = summary


@dataclass
class Result:
    job: str
    index: int
    ok: bool
    figures: dict | None = None
    error: str = ""
    seconds: float = 0.0
    cached: bool = False
    pid: int = 0                        # the worker process that gave the result
    attempts: int = 0                   # times the point was handed to a worker


# worker side
PR_SET_PDEATHSIG = 1


def _die_with_parent() -> None:
    """Linux prctl(PR_SET_PDEATHSIG, SIGKILL): the kernel ends this worker when the command's process ends,
    however it ends (no orphan is left to pid 1)."""
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0)
    except (OSError, AttributeError):
        pass
    if os.getppid() == 1:       # the parent ended before the call took effect
        os._exit(1)


def _worker_main(conn, run_dir: str) -> None:
    # one BLAS thread a worker; numpy is imported after this with the measure functions
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    _die_with_parent()
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    Path("pid").write_text("%d\n" % os.getpid())
    conn.send(("ready", os.getpid()))
    while True:
        try:
            task = conn.recv()
        except (EOFError, OSError):
            return
        if task is None:
            return
        job, indices = task
        _run_chunk(job, indices, conn.send)
        conn.send(("done",))


def _run_chunk(job: DeckJob, indices: list[int], emit) -> None:
    """Run the points; emit ("start", i) before and ("result", Result) after each."""
    from .measure import MeasureError
    from .ngspice import MAX_TIME_POINTS, NgspiceError, session

    try:
        sess = session(Path(job.osdi))
        sess.limit = job.max_points or MAX_TIME_POINTS
        sess.gmin_recovers = job.gmin_recovers
        sess.load_deck(job.text, job.name)
    except NgspiceError as exc:
        for i in indices:
            emit(("result", Result(job.name, i, False, error=str(exc), pid=os.getpid())))
        return
    mod, fn = job.measure.split(":")
    measure = getattr(importlib.import_module(mod), fn)
    for i in indices:
        pt = job.points[i]
        emit(("start", i))

        def past_limit(count, i=i):
            # inside ngspice's SendData callback: stopping the run there leaves the session unusable, so the
            # worker says which point and ends itself; the pool replaces it
            emit(("limit", i, count, sess.limit))
            os._exit(EXIT_POINT_LIMIT)

        sess.on_limit = past_limit
        t0 = time.perf_counter()
        try:
            try:
                vecs = sess.run_tran(job.name, pt.params, *pt.tran, vectors=pt.vectors)
            except NgspiceError as exc:
                if not (job.retry_text and job.retry_on in str(exc)):
                    raise
                # the whole point again from the other deck, then back to the main deck for the next points,
                # whether the retry loaded and ran or not
                try:
                    sess.load_deck(job.retry_text, job.name + " (retry)")
                    vecs = sess.run_tran(job.name + " (retry)", pt.params, *pt.tran, vectors=pt.vectors)
                finally:
                    sess.load_deck(job.text, job.name)
            figures = measure(vecs, pt.spec)
            _check_figures(figures)
            res = Result(job.name, i, True, figures=figures, seconds=time.perf_counter() - t0, pid=os.getpid())
        except (NgspiceError, MeasureError) as exc:
            res = Result(job.name, i, False, error="%s point %d %s: %s" % (job.name, i, pt.params, exc),
                         seconds=time.perf_counter() - t0, pid=os.getpid())
        finally:
            sess.on_limit = None
        emit(("result", res))


EXIT_POINT_LIMIT = 86


def _check_figures(figures) -> None:
    """A measure gives a dict of finite numbers; anything else fails the point (no figure is defaulted, and
    a NaN never reaches the cache)."""
    from .measure import MeasureError
    if not isinstance(figures, dict):
        raise MeasureError("the measure gave %s, not a dict of figures" % type(figures).__name__)
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError("figure %s = %r is not a finite number" % (name, value))


# caller side
class _Slot:
    """One worker place: its run folder and the process now in it."""

    def __init__(self, ctx, number: int, run_root: Path):
        self.ctx, self.number, self.dir = ctx, number, run_root / ("w%02d" % number)
        self.proc = self.conn = None
        self.ready = False
        self.task: tuple[DeckJob, list[int]] | None = None
        self.unreported: list[int] = []     # points of the task with no result yet
        self.current: int | None = None      # the point under way
        self.limit_hit: tuple | None = None  # (index, count, limit) sent before a point-limit exit
        self.start_failures = 0
        self.retired = False                 # START_FAILURES deaths before ready: no more workers here

    def spawn(self) -> None:
        parent, child = self.ctx.Pipe(duplex=True)
        proc = self.ctx.Process(target=_worker_main, args=(child, str(self.dir)), daemon=True,
                                name="wirereduce-w%02d" % self.number)
        try:
            proc.start()
        except BaseException:
            parent.close()
            raise
        finally:
            child.close()
        self.proc, self.conn, self.ready, self.task, self.unreported, self.current, self.limit_hit = \
            proc, parent, False, None, [], None, None

    def give(self, job: DeckJob, indices: list[int]) -> bool:
        self.task, self.unreported, self.current = (job, indices), list(indices), None
        try:
            self.conn.send((job, indices))
            return True
        except (BrokenPipeError, OSError):
            return False

    def stop(self, grace: float = 0.0) -> None:
        """End the worker: wait `grace` s for it to leave, then SIGTERM, then SIGKILL after JOIN_S; always
        joined."""
        if self.proc is None:
            return
        if grace:
            self.proc.join(grace)
        if self.proc.is_alive():
            self.proc.terminate()
            self.proc.join(JOIN_S)
            if self.proc.is_alive():
                self.proc.kill()
        self.proc.join()
        self.conn.close()
        self.proc = None


class _Stop(Exception):
    def __init__(self, signum: int):
        self.signum = signum


def _on_signal(signum, _frame):
    raise _Stop(signum)


def run(jobs: list[DeckJob], workers: int, run_root: Path, cache: Cache | None, label: str = "runs",
        out=sys.stdout) -> dict[str, list[Result]]:
    """Run every point not in the cache; print the count, one run's measured cost, and progress."""
    if workers < 1:
        raise ValueError("workers must be at least 1, got %r" % workers)
    results: dict[str, list[Result | None]] = {j.name: [None] * len(j.points) for j in jobs}
    todo: list[tuple[DeckJob, int]] = []
    for job in jobs:
        for i, pt in enumerate(job.points):
            got = cache.get(pt.key, fields=pt.fields) if (cache is not None and pt.key) else None
            if got is not None:
                results[job.name][i] = Result(job.name, i, True, figures=got, cached=True)
            else:
                todo.append((job, i))
    n_cached = sum(len(j.points) for j in jobs) - len(todo)
    workers = min(workers, max(1, len(todo)))
    print("%s: %d to run, %d from the cache, %d workers" % (label, len(todo), n_cached, workers), file=out)
    if cache is not None and cache.unreadable:
        for entry in cache.unreadable:
            print("  cache entry unreadable, recomputed: %s" % entry, file=out)
    if not todo:
        return results  # type: ignore[return-value]

    run_root = Path(run_root)
    run_root.mkdir(parents=True, exist_ok=True)
    signals = (signal.SIGINT, signal.SIGTERM)
    main_thread = _is_main_thread()
    old = {s: signal.signal(s, _on_signal) for s in signals} if main_thread else {}
    pool = _Pool(jobs, workers, run_root, cache, results, label, out)
    try:
        pool.run(todo)
    except _Stop as stop:
        for s in signals:
            signal.signal(s, signal.SIG_IGN)     # a second signal must not cut the clean-up short
        pool.stop_all(grace=0.0)
        raise Interrupted(stop.signum, "%s: %d of %d runs finished (their figures are in the cache), %d not run; "
                          "%d workers ended" % (label, pool.finished, len(todo), len(todo) - pool.finished,
                                                workers)) from None
    finally:
        pool.stop_all()
        for s, handler in old.items():
            signal.signal(s, handler)
    return results  # type: ignore[return-value]


def _is_main_thread() -> bool:
    import threading
    return threading.current_thread() is threading.main_thread()


class _Pool:
    def __init__(self, jobs, workers, run_root, cache, results, label, out):
        self.jobs = {j.name: j for j in jobs}
        self.cache, self.results, self.label, self.out = cache, results, label, out
        ctx = mp.get_context("spawn")
        self.slots = [_Slot(ctx, n + 1, run_root) for n in range(workers)]
        self.queue: deque[tuple[DeckJob, list[int]]] = deque()
        self.attempts: dict[tuple[str, int], int] = {}
        self.deaths: dict[tuple[str, int], int] = {}
        self.finished = 0

    def run(self, todo: list[tuple[DeckJob, int]]) -> None:
        for slot in self.slots:
            slot.spawn()
        n_slots = len(self.slots)
        if len(todo) > n_slots:
            # one run alone first to estimate the rest, from the middle of the list as nearer a typical point
            mid = len(todo) // 2
            job0, i0 = todo[mid]
            rest = todo[:mid] + todo[mid + 1:]
            self.queue.append((job0, [i0]))
            self._loop(until=lambda: self.results[job0.name][i0] is not None)
            first = self.results[job0.name][i0]
            if not first.ok:
                print("  the first run failed: %s" % first.error, file=self.out, flush=True)
            else:
                print("  one run took %.2f s; %d more, about %.0f s of CPU on %d workers (about %.0f s wall)"
                      % (first.seconds, len(rest), first.seconds * len(rest), n_slots,
                         first.seconds * len(rest) / n_slots), file=self.out, flush=True)
        else:
            rest = todo
        by_job: dict[str, list[int]] = {}
        for job, i in rest:
            by_job.setdefault(job.name, []).append(i)
        for name, idx in by_job.items():
            # small chunks: loading a deck is cheap, and progress and load balance stay fine-grained
            size = max(1, min(CHUNK, math.ceil(len(idx) / n_slots)))
            for k in range(0, len(idx), size):
                self.queue.append((self.jobs[name], idx[k:k + size]))
        total = self.finished + len(rest)
        t0 = time.perf_counter()
        state = {"last": 0.0, "ended": False}

        def progress():
            now = time.perf_counter() - t0
            if state["ended"]:
                return
            state["ended"] = self.finished >= total
            if now - state["last"] > PROGRESS_S or state["ended"]:
                left = total - self.finished
                eta = now / max(self.finished, 1) * left if self.finished else float("nan")
                print("  %s: %d/%d runs, %.0f s%s" % (self.label, self.finished, total, now,
                                                    ", about %.0f s left" % eta if left and eta == eta else ""),
                      file=self.out, flush=True)
                state["last"] = now

        self._loop(until=lambda: not self.queue and all(s.task is None for s in self.slots), tick=progress)

    def _loop(self, until, tick=None) -> None:
        while not until():
            if all(s.retired for s in self.slots):
                self._fail_queue("no worker could start (%d deaths before ready in each of %d slots)"
                                 % (START_FAILURES, len(self.slots)))
                return
            for slot in self.slots:
                if slot.ready and slot.task is None and self.queue:
                    job, idx = self.queue.popleft()
                    for i in idx:
                        self.attempts[(job.name, i)] = self.attempts.get((job.name, i), 0) + 1
                    if not slot.give(job, idx):
                        self._death(slot)
            waiting = {}
            for slot in self.slots:
                if slot.proc is not None:
                    waiting[slot.conn] = slot
                    waiting[slot.proc.sentinel] = slot
            for obj in wait(list(waiting), timeout=PROGRESS_S):
                slot = waiting[obj]
                if slot.proc is None:
                    continue
                if obj is slot.conn:
                    self._drain(slot)
                elif not slot.proc.is_alive():
                    self._drain(slot)
                    self._death(slot)
            if tick is not None:
                tick()

    def _drain(self, slot: _Slot) -> None:
        """Read every message the worker has sent."""
        try:
            while slot.conn.poll():
                msg = slot.conn.recv()
                kind = msg[0]
                if kind == "ready":
                    slot.ready = True
                    slot.start_failures = 0
                elif kind == "start":
                    slot.current = msg[1]
                elif kind == "result":
                    self._record(slot, msg[1])
                elif kind == "limit":
                    slot.limit_hit = msg[1:]
                elif kind == "done":
                    slot.task, slot.unreported, slot.current = None, [], None
        except (EOFError, OSError):
            pass

    def _record(self, slot: _Slot, res: Result) -> None:
        job = slot.task[0]
        res.attempts = self.attempts.get((job.name, res.index), 1)
        self.results[job.name][res.index] = res
        if res.index in slot.unreported:
            slot.unreported.remove(res.index)
        self.finished += 1
        if res.ok and self.cache is not None and job.points[res.index].key:
            self.cache.put(job.points[res.index].key, res.figures)

    def _fail(self, job: DeckJob, i: int, error: str) -> None:
        self.results[job.name][i] = Result(job.name, i, False, error=error,
                                           attempts=self.attempts.get((job.name, i), 0))
        self.finished += 1

    def _fail_queue(self, why: str) -> None:
        while self.queue:
            job, idx = self.queue.popleft()
            for i in idx:
                self._fail(job, i, "%s point %d: %s" % (job.name, i, why))
        for slot in self.slots:
            if slot.task is not None:
                job = slot.task[0]
                for i in slot.unreported:
                    self._fail(job, i, "%s point %d: %s" % (job.name, i, why))
                slot.task, slot.unreported = None, []

    def _death(self, slot: _Slot) -> None:
        """Account for a dead worker's points, then put a fresh worker in its slot."""
        code = slot.proc.exitcode
        pid = slot.proc.pid
        was_ready = slot.ready
        slot.stop()
        if slot.task is not None:
            job = slot.task[0]
            held = list(slot.unreported)
            if slot.limit_hit is not None and slot.limit_hit[0] in held:
                i, count, limit = slot.limit_hit
                held.remove(i)
                self._fail(job, i, "%s point %d %s: point limit: %d time points (limit %d); the worker ended "
                           "itself and was replaced" % (job.name, i, job.points[i].params, count, limit))
                if held:
                    self.queue.appendleft((job, held))
                print("  w%02d (pid %d): point limit on %s point %d; %d unfinished points of its chunk requeued"
                      % (slot.number, pid, job.name, i, len(held)), file=self.out, flush=True)
            elif held:
                again = []
                for i in held:
                    self.deaths[(job.name, i)] = self.deaths.get((job.name, i), 0) + 1
                    if self.deaths[(job.name, i)] > 1:
                        self._fail(job, i, "%s point %d %s: its worker died twice while holding it (last exit %s)"
                                   % (job.name, i, job.points[i].params, _exit_text(code)))
                    else:
                        again.append(i)
                if again:
                    self.queue.appendleft((job, again))
                print("  w%02d (pid %d) died (%s) holding %s points %s; %d requeued once"
                      % (slot.number, pid, _exit_text(code), job.name, held, len(again)), file=self.out, flush=True)
        elif not was_ready:
            slot.start_failures += 1
            print("  w%02d (pid %d) died before it was ready (%s)" % (slot.number, pid, _exit_text(code)),
                  file=self.out, flush=True)
            if slot.start_failures >= START_FAILURES:
                slot.retired = True
                print("  w%02d: %d workers died before they were ready; the slot is closed"
                      % (slot.number, START_FAILURES), file=self.out, flush=True)
                return
        else:
            print("  w%02d (pid %d) died idle (%s)" % (slot.number, pid, _exit_text(code)), file=self.out,
                  flush=True)
        slot.spawn()

    def stop_all(self, grace: float = 2.0) -> None:
        """Ask each worker to leave (a worker between tasks reads None and returns), then end it."""
        for slot in self.slots:
            if slot.proc is not None:
                try:
                    slot.conn.send(None)
                except (BrokenPipeError, OSError):
                    pass
        for slot in self.slots:
            slot.stop(grace)


def _exit_text(code) -> str:
    if code is None:
        return "no exit code"
    if code == EXIT_POINT_LIMIT:
        return "point limit"
    if code < 0:
        try:
            return "killed by %s" % signal.Signals(-code).name
        except ValueError:
            return "killed by signal %d" % -code
    return "exit %d" % code
