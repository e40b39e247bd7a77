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
from typing import Callable, Iterable, Sequence, TextIO, TypeVar

from ..files import write_text
from ..kit.pdk import Kit
from ..kit.settings import Library, adopt, library
from ..messages import warn
from . import tally
from .cache import Cache
from .ngspice import Ngspice, PointLimitError, Result, Sim, SimError, run_batch
from .promise import entry_flaw, promise_record
from .tally import FailedDeck
from .workdirs import remove_stale


def usable_cores() -> int:
    """Cores this process may run on (taskset / CI limits), not the machine's count."""
    return len(os.sched_getaffinity(0))


_WORKER_IDS = itertools.count()


T = TypeVar("T")
R = TypeVar("R")


# Progress that is not on a terminal (a log) is whole lines, one each time the stage's finished
# items cross another twentieth of its count (and at its end): at most 21 lines a stage, by
# count alone, so the lines a log holds never depend on the machine's load.
LOG_LINES = 20


class Progress:
    """A stage's progress on stderr: a bar redrawn in place on a terminal, else whole lines at
    most LOG_LINES + 1 a stage; each with the stage's ETA and the command's overall one."""

    def __init__(self, total: int, label: str, enabled: bool = True, stream: TextIO | None = None,
                 place: tuple[int, tuple[str, ...]] | None = None):
        self.total, self.label, self.done = total, label, 0
        self.t0 = time.monotonic()
        self.enabled = enabled and total > 0
        self.lock = threading.Lock()
        self.sims = 0
        self.stream = stream or sys.stderr
        self.tty = self.stream.isatty()
        self.place = place
        self.every = max(1, -(-total // LOG_LINES))  # items between two lines of a log

    def overall(self, eta_s: float) -> str:
        """The command's ETA where this stage is its last, else what keeps it unknown."""
        elapsed = time.monotonic() - tally.current().t0
        if self.place is None:
            return f"overall: {elapsed:.0f} s so far, eta unknown: the stages after this one are not known in advance"
        k, later = self.place
        n = k + 1 + len(later)
        if not later:
            return f"overall: stage {n}/{n}, {elapsed:.0f} s so far, eta {eta_s:.0f} s"
        return (f"overall: stage {k + 1}/{n}, {elapsed:.0f} s so far, eta unknown: {len(later)} later "
                f"stage{'s' * (len(later) > 1)} not counted until {'they start' if len(later) > 1 else 'it starts'}")

    def line(self) -> str:
        dt = time.monotonic() - self.t0
        eta = dt / self.done * (self.total - self.done)
        return (f"{self.label}: {self.done}/{self.total} tasks, {self.sims} runs, {dt:.0f} s, eta {eta:.0f} s; "
                f"{self.overall(eta)}")

    def step(self, sims: int = 0) -> None:
        with self.lock:
            self.done += 1
            self.sims += sims
            if not self.enabled:
                return
            if self.tty:
                bar = "#" * int(30 * self.done / self.total)
                self.stream.write(f"\r\x1b[K[{bar:<30}] {self.line()}")
                if self.done == self.total:
                    self.stream.write("\n")
            elif self.done % self.every == 0 or self.done == self.total:
                self.stream.write(self.line() + "\n")
            self.stream.flush()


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
        tally.current().add_restart()

    def add(self, sims: int, hits: int, analysis_s: float, name: str | None = None) -> None:
        with self.lock:
            self.sims += sims
            self.hits += hits
            self.analysis_s += analysis_s
            t = self.totals.setdefault(self.stage, [0, 0, 0.0])
            t[0], t[1], t[2] = t[0] + sims, t[1] + hits, t[2] + analysis_s
            if name is not None:
                self.runs.append((self.stage, name, analysis_s, hits > 0))
        tally.current().add(sims, hits, analysis_s)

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
        self.failed: list[FailedDeck] = []  # decks this task kept in failed/

    def settle_failed(self, outcome: str) -> None:
        """What became of the decks this task kept in failed/ and left unsettled so far (tally.RETRIED, ...)."""
        tally.settle(self.failed, outcome)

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
        res = self.engine.simulate(sim, self.ngspice, self.failed)
        self.engine.store(sim, res, self.failed)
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
        self._failed: list[FailedDeck] = []  # decks kept in failed/: their task settles them, or close()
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

    def simulate(self, sim: Sim, ng: Ngspice | None, kept: list[FailedDeck] | None = None) -> Result:
        """One deck's answer from ngspice; a deck that fails is kept in failed/ (its task's
        `kept` list and the engine's until settled) and the error names the kept copy."""
        if ng is None or sim.tables:
            return self.batch(sim, kept)
        for attempt in range(self.retries + 1):
            try:
                return ng.run(sim)
            except TimeoutError as exc:
                # the hang guard, far beyond what the run's count allows: a wedged process
                ng.stop()
                reason = (f"ngspice hung: {exc}, the hang guard (its count limit is {sim.max_points} time points; "
                          "sim/counts.py)")
                raise SimError(sim.name, self._keep_failed(sim, reason, kept), reason) from exc
            except EOFError as exc:
                # A crashed ngspice is restarted and the job rerun; twice is an error.
                ng.stop()
                if attempt == self.retries:
                    reason = f"worker failed twice: {exc}"
                    raise SimError(sim.name, self._keep_failed(sim, reason, kept), reason) from exc
            except SimError as exc:
                if sim.stops and attempt < self.retries and not isinstance(exc, PointLimitError):
                    # Measured: after other circuits ran, `ngspice -p` may pause a run with
                    # breakpoints at its first step, with no breakpoint's "condition met"
                    # (so the log reads as a failure); a fresh process runs the same deck right.
                    self.stats.add_restart()
                    ng.stop()
                    continue
                # name the kept copy: the worker's folder goes when the engine closes
                raise type(exc)(exc.name, self._keep_failed(sim, exc.reason, kept), exc.reason, exc.log) from None
        raise AssertionError("unreachable")

    def batch(self, sim: Sim, kept: list[FailedDeck] | None = None) -> Result:
        """One `ngspice -b` in a folder of its own, removed after; a failure keeps the deck in
        failed/ like every other and the error names it there (where failed/ cannot be written,
        a full disk, the folder stays and the error names it)."""
        folder = Path(tempfile.mkdtemp(prefix="deck-", dir=self._batch_dir()))
        where = None
        try:
            return run_batch(self.kit, sim, folder)
        except SimError as exc:
            where = self._keep_failed(sim, exc.reason, kept, exc.deck_path)
            raise type(exc)(exc.name, where, exc.reason, exc.log) from None
        finally:
            if where is None or where.parent != folder:
                shutil.rmtree(folder, ignore_errors=True)

    def cached(self, sim: Sim) -> Result | None:
        """The deck's answer from the cache, if its entry is whole (else None: simulate it)."""
        entry = self.cache.get(sim.key, lambda e: entry_flaw(e, sim.measures, sim.promise))
        return None if entry is None else Result(entry["measures"], entry["analysis_s"], entry.get("tables", {}))

    def store(self, sim: Sim, res: Result, kept: list[FailedDeck] | None = None) -> None:
        """Cache a deck's answer with what its deck promised; an answer short of that promise is
        an error naming the deck, never an entry."""
        entry: dict[str, object] = {"name": sim.name, "measures": res.measures, "analysis_s": res.analysis_s,
                                    "promise": promise_record(sim.measures, sim.promise)}
        if res.tables:
            entry["tables"] = res.tables
        flaw = entry_flaw(entry, sim.measures, sim.promise)
        if flaw:
            reason = f"its answer is not whole ({flaw}): not cached"
            raise SimError(sim.name, self._keep_failed(sim, reason, kept), reason)
        self.cache.put(sim.key, entry)

    def _batch_dir(self) -> Path:
        d = self.workdir / "batch"
        d.mkdir(parents=True, exist_ok=True)
        return d

    def _keep_failed(self, sim: Sim, reason: str, kept: list[FailedDeck] | None,
                     there: Path | None = None) -> Path | None:
        """The deck in failed/ beside its outcome; where that cannot be written (a full disk),
        a warning, and the error names `there` (the deck where it ran, if it stays) instead."""
        d = self.workdir / "failed"
        path = d / f"{sim.name}-{sim.key[:10]}.sp"  # netlist variants of one job keep their own
        try:
            d.mkdir(parents=True, exist_ok=True)
            write_text(path, sim.deck)
            deck = tally.current().keep(path, reason)
        except OSError as exc:
            warn(f"deck {sim.name} not kept in {d}: {exc}")
            return there
        with self._lock:
            self._failed.append(deck)
        if kept is not None:
            kept.append(deck)
        return path

    def simulator(self) -> Simulator:
        """A Simulator on this thread's ngspice, for a few runs outside map()."""
        return Simulator(self, self._ngspice())

    def map(self, fn: Callable[[T, Simulator], R], items: Sequence[T], label: str) -> list[R]:
        """Run fn(item, simulator) for every item on the pool; results in item order."""
        progress = Progress(len(items), label, self.progress, place=tally.current().begin_stage(label))
        self.stats.stage, t0 = label, time.monotonic()
        try:
            return self._map(fn, items, progress)
        finally:
            self.stats.add_stage(label, time.monotonic() - t0, len(items))
            self.stats.stage = "outside a stage"

    def _map(self, fn: Callable[[T, Simulator], R], items: Sequence[T], progress: Progress) -> list[R]:
        def call(item: T) -> R:
            sim = self.simulator()
            result = _settled(fn, item, sim)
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
                _, sims, hits, analysis_s, failed = future.result()  # re-raises a worker's SimError
                self.stats.add(sims, hits, analysis_s)  # a task's totals: the profile has its stage only
                tally.current().merge(failed)  # kept on the worker's host, already settled
                progress.step(sims)
            return [f.result()[0] for f in futures]
        finally:
            self._client.cancel(futures)  # after a failure, stop what is still queued

    def close(self, raised: bool = False) -> None:
        """Stop the workers; a failed deck no task settled gets its outcome here (raised: the
        engine is left by an error)."""
        tally.settle(self._failed, tally.RAISED if raised else tally.WENT_ON)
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

    def __exit__(self, exc_type: type | None, *exc: object) -> None:
        self.close(raised=exc_type is not None)


def _settled(fn: Callable[[T, Simulator], R], item: T, sim: Simulator) -> R:
    """fn(item, sim), then what became of the decks the task kept in failed/: an error out of
    the task raised it; a task that returned went on without them (a retry that passed says so
    itself, Simulator.settle_failed)."""
    try:
        result = fn(item, sim)
    except BaseException:
        sim.settle_failed(tally.RAISED)
        raise
    sim.settle_failed(tally.WENT_ON)
    return result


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
               fn: Callable[[T, Simulator], R], item: T) -> tuple[R, int, int, float, list[FailedDeck]]:
    """One task on a Dask worker thread: the result and what it cost, for the client's stats,
    and the decks it kept in failed/ (a task that raised reports them in its worker's folder)."""
    adopt(settings)
    engine = worker_engine(kit, workdir, cache_dir, mode, retries)
    sim = engine.simulator()
    result = _settled(fn, item, sim)
    return result, sim.sims, sim.hits, sim.analysis_s, sim.failed
