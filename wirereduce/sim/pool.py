"""Worker pool for deck jobs (architecture section 7.1).

A job is one deck and some of its points: the worker loads the deck once (`ngSpice_Circ`), then per point
alters the parameters, resets, runs `tran`, and measures in the worker, so waveforms never leave it. Each
worker has its own run folder (`build/runs/wNN/`) and its own libngspice session. Points whose key is in
the cache are not run. A point that fails keeps its message; none gets a default figure.
"""
from __future__ import annotations

import importlib
import math
import multiprocessing as mp
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from .cache import Cache

CHUNK = 4   # points per job sent to a worker


@dataclass
class Point:
    """One simulation of a deck: parameters to alter, the transient, vectors to keep, what to measure."""
    params: dict[str, str]
    tran: tuple[str, str, str]          # tstep, tstop, tmax (SPICE values)
    vectors: list[str]
    spec: dict                          # handed to the measure function
    key: str = ""                       # cache key, filled by the caller


@dataclass
class DeckJob:
    name: str
    text: str
    measure: str                        # "module:function", called as f(vectors, spec) -> figures
    osdi: str
    points: list[Point] = field(default_factory=list)
    # The same circuit for another solver: a point whose run fails (with `retry_on` in its message, when
    # that is given) is run again, whole, from this deck; if that run fails too, the point fails.
    retry_text: str = ""
    retry_on: str = ""


@dataclass
class Result:
    job: str
    index: int
    ok: bool
    figures: dict | None = None
    error: str = ""
    seconds: float = 0.0
    cached: bool = False


# worker side -----------------------------------------------------------------------------------------
_WORKER: dict = {}


def _init_worker(counter, run_root: str) -> None:
    with counter.get_lock():
        counter.value += 1
        nn = counter.value
    run_dir = Path(run_root) / ("w%02d" % nn)
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    _WORKER["dir"] = run_dir


def _run_chunk(job: DeckJob, indices: list[int]) -> list[Result]:
    from .ngspice import NgspiceError, session
    from .measure import MeasureError

    out: list[Result] = []
    try:
        sess = session(Path(job.osdi))
        sess.load_deck(job.text, job.name)
    except NgspiceError as exc:
        return [Result(job.name, i, False, error=str(exc)) for i in indices]
    mod, fn = job.measure.split(":")
    measure = getattr(importlib.import_module(mod), fn)
    for i in indices:
        pt = job.points[i]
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
            out.append(Result(job.name, i, True, figures=figures, seconds=time.perf_counter() - t0))
        except (NgspiceError, MeasureError) as exc:
            out.append(Result(job.name, i, False, error="%s point %d %s: %s" % (job.name, i, pt.params, exc),
                              seconds=time.perf_counter() - t0))
    return out


# caller side -----------------------------------------------------------------------------------------
def run(jobs: list[DeckJob], workers: int, run_root: Path, cache: Cache | None, label: str = "runs",
        out=sys.stdout) -> dict[str, list[Result]]:
    """Run every point not in the cache; print the count, one run's measured cost, and progress."""
    results: dict[str, list[Result | None]] = {j.name: [None] * len(j.points) for j in jobs}
    todo: list[tuple[DeckJob, int]] = []
    for job in jobs:
        for i, pt in enumerate(job.points):
            got = cache.get(pt.key) if (cache is not None and pt.key) else None
            if got is not None:
                results[job.name][i] = Result(job.name, i, True, figures=got, cached=True)
            else:
                todo.append((job, i))
    n_cached = sum(len(j.points) for j in jobs) - len(todo)
    print("%s: %d to run, %d from the cache, %d workers" % (label, len(todo), n_cached, workers), file=out)
    if cache is not None and cache.unreadable:
        for entry in cache.unreadable:
            print("  cache entry unreadable, recomputed: %s" % entry, file=out)
    if not todo:
        return results  # type: ignore[return-value]

    ctx = mp.get_context("spawn")
    counter = ctx.Value("i", 0)
    run_root.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=workers, mp_context=ctx, initializer=_init_worker,
                             initargs=(counter, str(run_root))) as pool:
        # One run first (from the middle of the list, nearer a typical point than the first), to print its
        # measured cost before the rest start.
        mid = len(todo) // 2
        job0, i0 = todo[mid]
        done = _collect(pool.submit(_run_chunk, job0, [i0]), job0, [i0], results, cache)
        first = results[job0.name][i0]
        rest = todo[:mid] + todo[mid + 1:]
        if first is None or not first.ok:
            print("  the first run failed: %s" % (first.error if first else "no result"), file=out, flush=True)
        else:
            cost = first.seconds
            print("  one run took %.2f s; %d more, about %.0f s of CPU on %d workers (about %.0f s wall)"
                  % (cost, len(rest), cost * len(rest), workers, cost * len(rest) / workers), file=out, flush=True)
        by_job: dict[str, list[int]] = {}
        for job, i in rest:
            by_job.setdefault(job.name, []).append(i)
        jobs_by_name = {j.name: j for j in jobs}
        futures = {}
        for name, idx in by_job.items():
            # small chunks: loading a deck is cheap, and progress and load balance stay fine-grained
            size = max(1, min(CHUNK, math.ceil(len(idx) / workers)))
            for k in range(0, len(idx), size):
                chunk = idx[k:k + size]
                futures[pool.submit(_run_chunk, jobs_by_name[name], chunk)] = (jobs_by_name[name], chunk)
        total = len(rest)
        t0 = time.perf_counter()
        last = 0.0
        for fut in as_completed(futures):
            job, chunk = futures[fut]
            done += _collect(fut, job, chunk, results, cache)
            now = time.perf_counter() - t0
            if now - last > 10 or done - 1 >= total:
                print("  %s: %d/%d runs, %.0f s" % (label, done - 1, total, now), file=out, flush=True)
                last = now
    return results  # type: ignore[return-value]


def _collect(fut, job: DeckJob, chunk: list[int], results, cache) -> int:
    try:
        got = fut.result()
    except BrokenProcessPool as exc:
        got = [Result(job.name, i, False, error="%s: worker died (%s)" % (job.name, exc)) for i in chunk]
    for r in got:
        results[job.name][r.index] = r
        if r.ok and cache is not None and job.points[r.index].key:
            cache.put(job.points[r.index].key, r.figures)
    return len(got)
