"""A process pool of ngspice workers.

A job is one deck and the work to do on it (Qcrit searches, or timing points
of one family). Each job runs in a fresh process (max_tasks_per_child=1): the
process loads the deck's models once, runs every transient of the job in the
same ngspice session, and sends each result back through a queue as soon as it
is made, so the caller stores it at once (bench specification, section 6).
A timing job's items are (TimingRequest, Deck) pairs: each point keeps its own
deck, which the session brings in by alters (engine/session.py, DeckSession.use).
Each process has its own run folder under <workspace>/runs/.
A worker that dies leaves its unfinished work as error results.
"""
from __future__ import annotations

import multiprocessing as mp
import os
import queue as queue_mod
import traceback
from concurrent.futures import ProcessPoolExecutor, wait, FIRST_COMPLETED
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

_QUEUE = None


@dataclass
class Job:
    kind: str                 # "strike" | "sanity"
    deck: object              # decks.deck.Deck
    items: list               # strike: [(StrikeSpec, cache_key, Prediction or None)];
    #                           sanity: [(TimingRequest, Deck)]
    run_id: str
    runs_dir: str
    label: str = ""
    extra: dict = field(default_factory=dict)


def _init(q):
    global _QUEUE
    _QUEUE = q
    os.environ["OMP_NUM_THREADS"] = "1"


def _worker(job: Job) -> int:
    from .ngspice import NgSpice
    from .session import DeckSession
    from ..errors import OmenError
    run_dir = Path(job.runs_dir) / f"worker-{os.getpid()}"
    done = 0
    try:
        ng = NgSpice.get(run_dir)
        session = DeckSession(ng, job.deck)
    except OmenError as exc:
        for item in job.items:
            _QUEUE.put(("fail", job.kind, _reply_item(job.kind, item),
                        f"deck {job.deck.path} did not load: {exc}"))
        return 0
    for item in job.items:
        try:
            if job.kind == "strike":
                from ..strike import qcrit_strike
                spec, key, prediction = item
                res = qcrit_strike(session, spec, job.run_id, key, prediction,
                                   how=job.extra.get("search", "predicted"))
            elif job.kind == "sanity":
                from ..timing import measure_point
                req, deck = item
                session.use(deck)
                res = measure_point(session, req, job.run_id)
            else:
                raise ValueError(f"unknown job kind {job.kind}")
            _QUEUE.put(("ok", job.kind, _reply_item(job.kind, item), res))
        except Exception as exc:  # stored as an error for that item, never a number
            _QUEUE.put(("fail", job.kind, _reply_item(job.kind, item),
                        f"{type(exc).__name__}: {exc}\n{traceback.format_exc(limit=3)}"))
        done += 1
    return done


def run_jobs(jobs: list[Job], workers: int, on_result: Callable, on_fail: Callable) -> None:
    """Run jobs on `workers` processes; call on_result(kind, item, result) or
    on_fail(kind, item, message) in this process as each item finishes (for a timing
    job, `item` is the point's TimingRequest, without its deck)."""
    if not jobs:
        return
    ctx = mp.get_context("spawn")
    q = ctx.Queue()
    pending_items = {id(j): list(j.items) for j in jobs}
    seen = set()

    def drain(block_s=0.0):
        while True:
            try:
                msg = q.get(timeout=block_s) if block_s else q.get_nowait()
            except queue_mod.Empty:
                return
            status, kind, item, payload = msg
            seen.add(_item_key(kind, item))
            if status == "ok":
                on_result(kind, item, payload)
            else:
                on_fail(kind, item, payload)
            block_s = 0.0

    with ProcessPoolExecutor(max_workers=max(1, workers), mp_context=ctx, initializer=_init,
                             initargs=(q,), max_tasks_per_child=1) as ex:
        futs = {ex.submit(_worker, j): j for j in jobs}
        broken = None
        while futs:
            done, _ = wait(list(futs), timeout=0.2, return_when=FIRST_COMPLETED)
            drain()
            for f in done:
                job = futs.pop(f)
                try:
                    f.result()
                except BrokenProcessPool as exc:
                    broken = exc
                except Exception as exc:
                    broken = exc
        drain(0.5)
    for job in jobs:
        for item in pending_items[id(job)]:
            if _item_key(job.kind, item) not in seen:
                on_fail(job.kind, _reply_item(job.kind, item), f"worker process ended before this item finished "
                                        f"({broken or 'no result came back'})")


def _reply_item(kind, item):
    """What the callbacks get for a job's item: a timing point's request without its deck."""
    return item[0] if kind == "sanity" and isinstance(item, tuple) else item


def _item_key(kind, item):
    if kind == "strike":
        return (kind, item[1])
    item = _reply_item(kind, item)
    return (kind, getattr(item, "key", repr(item)))
