"""The engine: a pool of persistent ngspice workers, the cache in front of them, progress,
and an optional Dask executor. One Simulator per worker thread.
"""
from __future__ import annotations

import itertools
import os
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path
from typing import Callable, Iterable, Sequence, TypeVar

from ..files import write_text
from ..kit.pdk import Kit
from ..kit.settings import Library, adopt, library
from .cache import Cache
from .ngspice import Ngspice, PointLimitError, Result, Sim, SimError, run_batch
from .promise import entry_flaw, promise_record
from .workdirs import remove_stale


def usable_cores() -> int:
    """Cores this process may run on (taskset / CI limits), not the machine's count."""
    return len(os.sched_getaffinity(0))


_WORKER_IDS = itertools.count()


T = TypeVar("T")
R = TypeVar("R")


class Progress:
    """A one-line progress bar on stderr for long runs."""

    def __init__(self, total: int, label: str, enabled: bool = True):
        self.total, self.label, self.done = total, label, 0
        self.t0 = time.monotonic()
        self.enabled = enabled and total > 0
        self.lock = threading.Lock()
        self.sims = 0

    def step(self, sims: int = 0) -> None:
        with self.lock:
            self.done += 1
            self.sims += sims
            if not self.enabled:
                return
            dt = time.monotonic() - self.t0
            eta = dt / self.done * (self.total - self.done)
            bar = "#" * int(30 * self.done / self.total)
            sys.stderr.write(f"\r{self.label:<18} [{bar:<30}] {self.done}/{self.total}  "
                             f"{self.sims} sims  {dt:6.0f} s  eta {eta:5.0f} s ")
            if self.done == self.total:
                sys.stderr.write("\n")
            sys.stderr.flush()


@dataclass
class Stats:
    sims: int = 0
    hits: int = 0
    analysis_s: float = 0.0
    restarts: int = 0  # workers restarted for a breakpoint that fired at a run's first step
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)
    # the profile (sim/profile.py): the map() label the runs belong to, each stage's wall time and
    # items, and every run or cache hit as (stage, deck name, analysis s, hit)
    stage: str = "outside a stage"
    walls: dict[str, list[float]] = field(default_factory=dict)
    totals: dict[str, list[float]] = field(default_factory=dict)  # stage -> [runs, hits, analysis s]
    runs: list[tuple[str, str, float, bool]] = field(default_factory=list)

    def add_restart(self) -> None:
        with self.lock:
            self.restarts += 1

    def add(self, sims: int, hits: int, analysis_s: float, name: str | None = None) -> None:
        with self.lock:
            self.sims += sims
            self.hits += hits
            self.analysis_s += analysis_s
            t = self.totals.setdefault(self.stage, [0, 0, 0.0])
            t[0], t[1], t[2] = t[0] + sims, t[1] + hits, t[2] + analysis_s
            if name is not None:
                self.runs.append((self.stage, name, analysis_s, hits > 0))

    def add_stage(self, label: str, wall_s: float, items: int) -> None:
        with self.lock:
            w = self.walls.setdefault(label, [0.0, 0])
            w[0] += wall_s
            w[1] += items


class Simulator:
    """What a task sees: run(sim) -> measures, through the cache, on this thread's ngspice."""

    def __init__(self, engine: "Engine", ngspice: Ngspice | None):
        self.engine, self.ngspice = engine, ngspice
        self.sims = self.hits = 0
        self.analysis_s = 0.0

    def run(self, sim: Sim) -> dict[str, float]:
        return self.result(sim).measures

    def result(self, sim: Sim) -> Result:
        kept = self.engine.kept.get(sim.key) if sim.reuse else None
        if kept is not None:
            self.engine.stats.add(0, 1, 0.0, sim.name)
            self.hits += 1
            return kept
        res = self._result(sim)
        if sim.reuse:
            self.engine.kept[sim.key] = res
        return res

    def _result(self, sim: Sim) -> Result:
        cached = self.engine.cached(sim)
        if cached is not None:
            self.engine.stats.add(0, 1, 0.0, sim.name)
            self.hits += 1
            return cached
        res = self.engine.simulate(sim, self.ngspice)
        self.engine.store(sim, res)
        self.engine.stats.add(1, 0, res.analysis_s, sim.name)
        self.sims += 1
        self.analysis_s += res.analysis_s
        return res

    def run_all(self, sims: Iterable[Sim]) -> list[dict[str, float]]:
        return [self.run(s) for s in sims]


class Engine:
    """A pool of workers, each with one persistent ngspice; tasks run whole on one worker.

    A task (one bisection curve, one chunk of shapes) is a function of (item, Simulator); it
    runs its simulations in order on one worker so consecutive jobs reuse the loaded circuit.
    mode="batch" runs every deck in its own `ngspice -b` process instead (the baseline).

    executor="dask" sends the tasks to the dask.distributed scheduler at `scheduler`; each
    Dask worker process keeps its own engine (see worker_engine), so its threads keep their
    ngspice across tasks and stages. Workers read and write the cache at the same path: on one
    machine that is simply out/cache, on a farm it must be a folder every host mounts there.
    """

    def __init__(self, kit: Kit, workdir: Path, cache_dir: Path | None, jobs: int | None = None,
                 mode: str = "engine", progress: bool = True, retries: int = 1,
                 executor: str = "threads", scheduler: str | None = None):
        self.kit = kit
        self.workdir = workdir
        remove_stale(workdir)  # worker folders of killed runs
        self.cache = Cache(cache_dir)
        self.jobs = jobs or usable_cores()
        self.mode = mode
        self.progress = progress
        self.retries = retries
        self.stats = Stats()
        self.kept: dict[str, Result] = {}  # answers of Sim.reuse decks (held states), with or without the cache
        self._local = threading.local()
        self._workers: list[Ngspice] = []
        self._lock = threading.Lock()
        self._pool: ThreadPoolExecutor | None = None
        self._client = None
        if executor == "dask":
            self._client = _dask_client(scheduler)
            self.jobs = sum(self._client.nthreads().values())
        elif executor != "threads":
            raise KeyError(f"unknown executor {executor!r}; known: threads, dask")

    @property
    def loads(self) -> int:
        """Circuits sourced by the persistent workers so far (each costs about one run)."""
        return sum(ng.loads for ng in self._workers)

    def _ngspice(self) -> Ngspice | None:
        if self.mode == "batch":
            return None
        ng = getattr(self._local, "ng", None)
        if ng is None:
            with self._lock:
                # Unique per process and engine: two runs on one out/ must never source each
                # other's deck.sp (measured: a slow-corner run read a typ run's results).
                ng = Ngspice(self.kit, self.workdir / f"worker-{os.getpid()}-{next(_WORKER_IDS)}")
                self._workers.append(ng)
            self._local.ng = ng
        return ng

    def simulate(self, sim: Sim, ng: Ngspice | None) -> Result:
        if ng is None or sim.tables:
            folder = Path(tempfile.mkdtemp(prefix="deck-", dir=self._batch_dir()))
            result = run_batch(self.kit, sim, folder)  # a failure keeps the folder and its deck
            shutil.rmtree(folder, ignore_errors=True)
            return result
        for attempt in range(self.retries + 1):
            try:
                return ng.run(sim)
            except TimeoutError as exc:
                # the hang guard, far beyond what the run's count allows: a wedged process
                ng.stop()
                raise SimError(sim.name, self._keep_failed(sim), f"ngspice hung: {exc}, the hang guard (its count "
                               f"limit is {sim.max_points} time points; sim/counts.py)") from exc
            except EOFError as exc:
                # A crashed ngspice is restarted and the job rerun; twice is an error.
                ng.stop()
                if attempt == self.retries:
                    raise SimError(sim.name, self._keep_failed(sim), f"worker failed twice: {exc}") from exc
            except SimError as exc:
                if sim.stops and attempt < self.retries and not isinstance(exc, PointLimitError):
                    # Measured: after other circuits ran, `ngspice -p` may pause a run with
                    # breakpoints at its first step, with no breakpoint's "condition met"
                    # (so the log reads as a failure); a fresh process runs the same deck right.
                    self.stats.add_restart()
                    ng.stop()
                    continue
                # name the kept copy: the worker's folder goes when the engine closes
                raise type(exc)(exc.name, self._keep_failed(sim), exc.reason, exc.log) from None
        raise AssertionError("unreachable")

    def cached(self, sim: Sim) -> Result | None:
        """The deck's answer from the cache, if its entry is whole (else None: simulate it)."""
        entry = self.cache.get(sim.key, lambda e: entry_flaw(e, sim.measures, sim.promise))
        return None if entry is None else Result(entry["measures"], entry["analysis_s"], entry.get("tables", {}))

    def store(self, sim: Sim, res: Result) -> None:
        """Cache a deck's answer with what its deck promised; an answer short of that promise is
        an error naming the deck, never an entry."""
        entry: dict[str, object] = {"name": sim.name, "measures": res.measures, "analysis_s": res.analysis_s,
                                    "promise": promise_record(sim.measures, sim.promise)}
        if res.tables:
            entry["tables"] = res.tables
        flaw = entry_flaw(entry, sim.measures, sim.promise)
        if flaw:
            raise SimError(sim.name, None, f"its answer is not whole ({flaw}): not cached")
        self.cache.put(sim.key, entry)

    def _batch_dir(self) -> Path:
        d = self.workdir / "batch"
        d.mkdir(parents=True, exist_ok=True)
        return d

    def _keep_failed(self, sim: Sim) -> Path:
        d = self.workdir / "failed"
        d.mkdir(parents=True, exist_ok=True)
        path = d / f"{sim.name}-{sim.key[:10]}.sp"  # netlist variants of one job keep their own
        write_text(path, sim.deck)
        return path

    def simulator(self) -> Simulator:
        """A Simulator on this thread's ngspice, for a few runs outside map()."""
        return Simulator(self, self._ngspice())

    def map(self, fn: Callable[[T, Simulator], R], items: Sequence[T], label: str) -> list[R]:
        """Run fn(item, simulator) for every item on the pool; results in item order."""
        progress = Progress(len(items), label, self.progress)
        self.stats.stage, t0 = label, time.monotonic()
        try:
            return self._map(fn, items, progress)
        finally:
            self.stats.add_stage(label, time.monotonic() - t0, len(items))
            self.stats.stage = "outside a stage"

    def _map(self, fn: Callable[[T, Simulator], R], items: Sequence[T], progress: Progress) -> list[R]:
        def call(item: T) -> R:
            sim = self.simulator()
            result = fn(item, sim)
            progress.step(sim.sims)
            return result

        if self._client is not None:
            return self._map_dask(fn, items, progress)
        if self.jobs == 1:
            return [call(i) for i in items]
        if self._pool is None:
            # One pool for the engine's life, so each thread keeps its ngspice across stages.
            self._pool = ThreadPoolExecutor(max_workers=self.jobs, thread_name_prefix="ngspice")
        return list(self._pool.map(call, items))

    def _map_dask(self, fn: Callable[[T, Simulator], R], items: Sequence[T], progress: Progress) -> list[R]:
        from distributed import as_completed

        # the settings as this process read them: a worker's host may lack the file or hold another
        task = partial(_dask_task, self.kit, self.workdir, self.cache.root, self.mode, self.retries, library(), fn)
        # pure=False: equal items are still separate tasks (and no hashing of the shipped setup)
        futures = self._client.map(task, list(items), pure=False)
        try:
            for future in as_completed(futures):
                _, sims, hits, analysis_s = future.result()  # re-raises a worker's SimError
                self.stats.add(sims, hits, analysis_s)  # a task's totals: the profile has its stage only
                progress.step(sims)
            return [f.result()[0] for f in futures]
        finally:
            self._client.cancel(futures)  # after a failure, stop what is still queued

    def close(self) -> None:
        if self._client is not None:
            self._client.close()
            self._client = None
        if self._pool is not None:
            self._pool.shutdown(wait=True, cancel_futures=True)
            self._pool = None
        for ng in self._workers:
            ng.stop()
            shutil.rmtree(ng.folder, ignore_errors=True)  # a failed deck is kept in failed/
        self._workers.clear()
        self._local = threading.local()

    def __enter__(self) -> "Engine":
        return self

    def __exit__(self, *exc: object) -> None:
        self.close()


def _dask_client(scheduler: str | None):
    if not scheduler:
        raise KeyError("the dask executor needs --scheduler ADDRESS (e.g. tcp://host:8786)")
    try:
        from distributed import Client
    except ImportError as exc:
        raise ImportError("the dask executor needs the optional extra: pip install 'wunoise[dask]'") from exc
    return Client(scheduler)


# The engines of this process when it is a Dask worker, made by the first task that needs
# one and kept for the process's life, so its ngspice workers keep their loaded circuits.
_WORKER_ENGINES: dict[tuple, Engine] = {}
_WORKER_LOCK = threading.Lock()


def worker_engine(kit: Kit, workdir: Path, cache_dir: Path | None, mode: str, retries: int) -> Engine:
    key = (kit, workdir, cache_dir, mode, retries)
    with _WORKER_LOCK:
        if key not in _WORKER_ENGINES:
            # Worker processes on one host share workdir: each gets its own ngspice folders.
            _WORKER_ENGINES[key] = Engine(kit, workdir / f"dask-{os.getpid()}", cache_dir, jobs=1,
                                          mode=mode, progress=False, retries=retries)
        return _WORKER_ENGINES[key]


def _dask_task(kit: Kit, workdir: Path, cache_dir: Path | None, mode: str, retries: int, settings: Library,
               fn: Callable[[T, Simulator], R], item: T) -> tuple[R, int, int, float]:
    """One task on a Dask worker thread: the result and what it cost, for the client's stats."""
    adopt(settings)
    engine = worker_engine(kit, workdir, cache_dir, mode, retries)
    sim = engine.simulator()
    return fn(item, sim), sim.sims, sim.hits, sim.analysis_s
