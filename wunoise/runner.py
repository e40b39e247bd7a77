"""The ngspice runner: persistent single-threaded ngspice workers and the deck-hash cache.

Measured on this kit (../shared/NGSPICE_NOTES.md and `wunoise bench`): starting ngspice and
loading the PSP models costs about as much as a short transient, and ngspice's default two
OpenMP threads make parallel processes fight for the cores. So each worker keeps one
`ngspice -p` process with `set num_threads=1`, loads a circuit once and reruns it with
`alter` on the glitch source's PWL. The cache key is still the full effective deck: the
exact text that `ngspice -b` would run for that job, which is how the bench checks that the
engine and one-process-per-deck give the same answers.
"""
from __future__ import annotations

import itertools
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path
from typing import Callable, Iterable, Sequence, TypeVar

from .cache import Cache, deck_key
from .kit import Kit

ALTER_MARK = "@ALTER@"
MAX_CIRCUITS = 8  # circuits each worker keeps loaded; see Ngspice._load
# A long-lived ngspice slows with every `source`: 0.29 s per run for the first 50 loads,
# 1.8 s after 300, at a flat 0.11 s of analysis (dlhq_1 arc decks). Restarting the process
# every 10/25/50 loads ran 300 of them in 109/113/118 s against 275 s.
RESTART_AFTER_LOADS = 20
RUN_TIMEOUT_S = 120.0  # the longest deck (2 ns glitch, 1 ps step) runs in under 10 s


def usable_cores() -> int:
    """Cores this process may run on (taskset / CI limits), not the machine's count."""
    return len(os.sched_getaffinity(0))


_WORKER_IDS = itertools.count()


class SimError(RuntimeError):
    """An ngspice run that failed, did not converge or whose .measure failed."""

    def __init__(self, name: str, deck_path: Path | None, reason: str, log: str = ""):
        self.name, self.deck_path, self.reason, self.log = name, deck_path, reason, log
        tail = "\n".join(log.strip().splitlines()[-15:])
        super().__init__(f"deck {name} ({deck_path}): {reason}" + (f"\n--- ngspice said:\n{tail}" if tail else ""))

    def __reduce__(self) -> tuple:
        # Dask ships a worker's exception back to the client by pickling it.
        return SimError, (self.name, self.deck_path, self.reason, self.log)


@dataclass(frozen=True)
class Sim:
    """One transient: the full deck, plus how to derive it from an already loaded circuit.

    `base` is the deck with the altered source's PWL replaced by ALTER_MARK; jobs with the
    same base differ only in that PWL, so a worker that holds the circuit only alters it.
    """
    name: str
    deck: str
    measures: tuple[str, ...]
    optional: tuple[str, ...] = ()  # may legitimately fail (e.g. a crossing that did not happen)
    base: str = ""
    alter_source: str = ""  # e.g. "vgate"
    alter_pwl: str = ""  # the numbers of the PWL list, written out literally
    tables: tuple[str, ...] = ()  # files the deck's own .control block writes (wrdata); batch only

    @property
    def key(self) -> str:
        return deck_key(self.deck)


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
_FATAL = ("Timestep too small", "simulation(s) aborted", "singular matrix", "doAnalyses:",
          "Error on line", "unknown subckt", "Could not find", "could not find")


def parse_measures(name: str, deck_path: Path | None, log: str, wanted: Sequence[str],
                   optional: Sequence[str] = ()) -> dict[str, float]:
    for bad in _FATAL:
        if bad in log:
            raise SimError(name, deck_path, f"ngspice reported '{bad}'", log)
    found = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}
    missing = [w for w in wanted if w.lower() not in found]
    if missing:
        raise SimError(name, deck_path, f".measure failed or missing: {', '.join(missing)}", log)
    out = {w: found[w.lower()] for w in wanted}
    out.update({o: found[o.lower()] for o in optional if o.lower() in found})
    return out


def prepare_folder(kit: Kit, folder: Path) -> None:
    """A deck folder: the kit's .spiceinit (it loads the OSDI models) with one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit.read_text()
    extra = "\n* wunoise: one OpenMP thread per ngspice (NGSPICE_NOTES.md); no initial-solution dump\n" \
            "set num_threads=1\nset noinit\n"
    (folder / ".spiceinit").write_text(text + extra)


@dataclass
class Result:
    measures: dict[str, float]
    analysis_s: float
    tables: dict[str, list[list[float]]] = field(default_factory=dict)


def read_table(path: Path) -> list[list[float]]:
    """A wrdata file: rows of (x, y) pairs, one pair per vector written."""
    return [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]


def run_batch(kit: Kit, sim: Sim, folder: Path, timeout_s: float = RUN_TIMEOUT_S) -> Result:
    """One `ngspice -b` process for one deck: the reference path, the bench's baseline, and
    the only path for decks with their own .control block (device sweeps, waveforms)."""
    prepare_folder(kit, folder)
    deck_path = folder / "deck.sp"
    deck_path.write_text(sim.deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=_env())
    except subprocess.TimeoutExpired as exc:
        raise SimError(sim.name, deck_path, f"timed out after {timeout_s} s") from exc
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SimError(sim.name, deck_path, f"ngspice exited with {proc.returncode}", log)
    measures = parse_measures(sim.name, deck_path, log, sim.measures, sim.optional)
    tables = {}
    for name in sim.tables:
        if not (folder / name).is_file():
            raise SimError(sim.name, deck_path, f"the deck wrote no {name}", log)
        tables[name] = read_table(folder / name)
    m = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return Result(measures, float(m.group(1)) if m else 0.0, tables)


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


class Ngspice:
    """One long-lived `ngspice -p` process fed commands on stdin."""

    def __init__(self, kit: Kit, folder: Path):
        self.kit, self.folder = kit, folder
        prepare_folder(kit, folder)
        self.proc: subprocess.Popen[str] | None = None
        self.lines: queue.Queue[str | None] = queue.Queue()
        self._forget()
        self.tag = 0
        self.loads = 0  # circuits sourced, for the bench
        self.loads_since_start = 0

    def _forget(self) -> None:
        # Loaded circuits in ngspice's `setcirc` order (the newest is 1), the same bases by
        # last use (the least recent first), the one selected, and each one's cumulative
        # `rusage time` (ngspice keeps it per circuit).
        self.circuits: list[str] = []
        self.recency: dict[str, None] = {}
        self.current: str | None = None
        self.analysis_seen: dict[str, float] = {}

    def start(self) -> None:
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1, env=_env())
        self.lines = queue.Queue()
        threading.Thread(target=self._pump, args=(self.proc, self.lines), daemon=True).start()
        self._forget()
        self.loads_since_start = 0

    @staticmethod
    def _pump(proc: subprocess.Popen[str], lines: queue.Queue[str | None]) -> None:
        assert proc.stdout is not None
        for line in proc.stdout:
            lines.put(line)
        lines.put(None)  # EOF: the process died

    def stop(self) -> None:
        if self.proc and self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.proc = None
        self._forget()

    def command(self, text: str, timeout_s: float) -> str:
        """Send commands, read until our echo marker; raise TimeoutError or EOFError."""
        if self.proc is None or self.proc.poll() is not None:
            self.start()
        assert self.proc is not None and self.proc.stdin is not None
        self.tag += 1
        marker = f"@@wunoise{self.tag}@@"
        self.proc.stdin.write(f"{text}\necho {marker}\n")
        self.proc.stdin.flush()
        out: list[str] = []
        deadline = time.monotonic() + timeout_s
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise TimeoutError(f"no answer in {timeout_s} s") from None
            if line is None:
                raise EOFError("ngspice exited:\n" + "".join(out[-20:]))
            if line.strip() == marker:
                return "".join(out)
            out.append(line)

    def run(self, sim: Sim, timeout_s: float = RUN_TIMEOUT_S) -> Result:
        deck_path = self.folder / "deck.sp"
        loaded = bool(sim.base) and sim.base in self.recency
        log = self._alter(sim, timeout_s) if loaded else self._load(sim, deck_path, timeout_s)
        try:
            measures = parse_measures(sim.name, deck_path, log, sim.measures, sim.optional)
        except SimError:
            if not loaded:
                self.stop()  # whether a failed deck left a circuit is unknown: setcirc numbers would slip
            raise
        m = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
        total = float(m.group(1)) if m else 0.0
        spent = total - self.analysis_seen.get(sim.base, 0.0)
        if sim.base:
            self.analysis_seen[sim.base] = total
        return Result(measures, max(spent, 0.0))

    def _alter(self, sim: Sim, timeout_s: float) -> str:
        select = "" if sim.base == self.current else f"setcirc {self.circuits.index(sim.base) + 1}\n"
        self.current = sim.base
        self.recency[sim.base] = self.recency.pop(sim.base)
        # Arithmetic inside an alter list is misread silently: the PWL holds plain numbers.
        return self.command(f"{select}alter @{sim.alter_source}[pwl] = [ {sim.alter_pwl} ]\nrun\n"
                            "rusage time\ndestroy all", timeout_s)

    def _load(self, sim: Sim, deck_path: Path, timeout_s: float) -> str:
        """Source the full deck and run it; keep it loaded if later jobs may alter it.

        A load costs about one run (model cards, subckt expansion), and the bases a worker
        sees alternate (stop times, 4x-window reruns, tasks of other held states), so up to
        MAX_CIRCUITS stay loaded and the least recently used one is removed first.
        """
        if self.loads_since_start >= RESTART_AFTER_LOADS:
            self.stop()  # the next command starts a fresh process with no circuit loaded
        prefix = ""
        if sim.base and len(self.circuits) >= MAX_CIRCUITS:
            victim = next(iter(self.recency))
            prefix = f"setcirc {self.circuits.index(victim) + 1}\nremcirc\n"
            self.circuits.remove(victim)
            del self.recency[victim]
            self.analysis_seen.pop(victim, None)
        deck_path.write_text(sim.deck)
        self.loads += 1
        self.loads_since_start += 1
        # A deck without a base is removed after its run, so only bases are ever numbered.
        log = self.command(f"{prefix}source deck.sp\nrun\nrusage time\ndestroy all"
                           + ("" if sim.base else "\nremcirc"), timeout_s)
        self.current = sim.base or None
        if sim.base:
            self.circuits.insert(0, sim.base)
            self.recency[sim.base] = None
            self.analysis_seen.pop(sim.base, None)
        return log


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
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, sims: int, hits: int, analysis_s: float) -> None:
        with self.lock:
            self.sims += sims
            self.hits += hits
            self.analysis_s += analysis_s


class Simulator:
    """What a task sees: run(sim) -> measures, through the cache, on this thread's ngspice."""

    def __init__(self, engine: "Engine", ngspice: Ngspice | None):
        self.engine, self.ngspice = engine, ngspice
        self.sims = self.hits = 0
        self.analysis_s = 0.0

    def run(self, sim: Sim) -> dict[str, float]:
        return self.result(sim).measures

    def result(self, sim: Sim) -> Result:
        cached = self.engine.cache.get(sim.key)
        if cached is not None:
            self.engine.stats.add(0, 1, 0.0)
            self.hits += 1
            return Result(cached["measures"], cached["analysis_s"], cached.get("tables", {}))
        res = self.engine.simulate(sim, self.ngspice)
        entry = {"name": sim.name, "measures": res.measures, "analysis_s": res.analysis_s}
        if res.tables:
            entry["tables"] = res.tables
        self.engine.cache.put(sim.key, entry)
        self.engine.stats.add(1, 0, res.analysis_s)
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
        self.cache = Cache(cache_dir)
        self.jobs = jobs or usable_cores()
        self.mode = mode
        self.progress = progress
        self.retries = retries
        self.stats = Stats()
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
            except (TimeoutError, EOFError) as exc:
                # A crashed or hung ngspice is restarted and the job rerun; twice is an error.
                ng.stop()
                if attempt == self.retries:
                    raise SimError(sim.name, self._keep_failed(sim), f"worker failed twice: {exc}") from exc
            except SimError as exc:
                # name the kept copy: the worker's folder goes when the engine closes
                raise SimError(exc.name, self._keep_failed(sim), exc.reason, exc.log) from None
        raise AssertionError("unreachable")

    def _batch_dir(self) -> Path:
        d = self.workdir / "batch"
        d.mkdir(parents=True, exist_ok=True)
        return d

    def _keep_failed(self, sim: Sim) -> Path:
        d = self.workdir / "failed"
        d.mkdir(parents=True, exist_ok=True)
        path = d / f"{sim.name}.sp"
        path.write_text(sim.deck)
        return path

    def map(self, fn: Callable[[T, Simulator], R], items: Sequence[T], label: str) -> list[R]:
        """Run fn(item, simulator) for every item on the pool; results in item order."""
        progress = Progress(len(items), label, self.progress)

        def call(item: T) -> R:
            sim = Simulator(self, self._ngspice())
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

        task = partial(_dask_task, self.kit, self.workdir, self.cache.root, self.mode, self.retries, fn)
        # pure=False: equal items are still separate tasks (and no hashing of the shipped setup)
        futures = self._client.map(task, list(items), pure=False)
        try:
            for future in as_completed(futures):
                _, sims, hits, analysis_s = future.result()  # re-raises a worker's SimError
                self.stats.add(sims, hits, analysis_s)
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


def _dask_task(kit: Kit, workdir: Path, cache_dir: Path | None, mode: str, retries: int,
               fn: Callable[[T, Simulator], R], item: T) -> tuple[R, int, int, float]:
    """One task on a Dask worker thread: the result and what it cost, for the client's stats."""
    engine = worker_engine(kit, workdir, cache_dir, mode, retries)
    sim = Simulator(engine, engine._ngspice())
    return fn(item, sim), sim.sims, sim.hits, sim.analysis_s
