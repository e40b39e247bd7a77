"""The ngspice runner: persistent single-threaded ngspice workers and the deck-hash cache.

Measured on this kit (the note "ngspice with the IHP SG13G2 kit: measured facts", sections
"Setting up a deck", "Where the time goes" and "Throughput", and `wunoise bench`): starting
ngspice and loading the PSP models costs about as much as a short transient, and ngspice's
default two OpenMP threads make parallel processes fight for the cores. So each worker keeps one
`ngspice -p` process with `set num_threads=1`, loads a circuit once and reruns it with
`alter` on the glitch source's PWL. The cache key is still the full effective deck: the
exact text that `ngspice -b` would run for that job, which is how the bench checks that the
engine and one-process-per-deck give the same answers.
"""
from __future__ import annotations

import os
import queue
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path
from typing import Sequence

from ..files import write_text
from ..kit.pdk import Kit
from .cache import deck_key
from .counts import HANG_GUARD_S, NO_OPTRAN, point_limit, point_plan
from .promise import TablePromise, promised_tables, read_table

ALTER_MARK = "@ALTER@"
STOP_MARK = "* stop when"  # a deck's comment naming its ngspice breakpoint, so the cache key holds it
MAX_CIRCUITS = 8  # circuits each worker keeps loaded; see Ngspice._load
# A long-lived ngspice slows with every `source`: 0.29 s per run for the first 50 loads,
# 1.8 s after 300, at a flat 0.11 s of analysis (dlhq_1 arc decks). Restarting the process
# every 10/25/50 loads ran 300 of them in 109/113/118 s against 275 s.
RESTART_AFTER_LOADS = 20
class SimError(RuntimeError):
    """An ngspice run that failed, did not converge or whose .measure failed."""

    def __init__(self, name: str, deck_path: Path | None, reason: str, log: str = ""):
        self.name, self.deck_path, self.reason, self.log = name, deck_path, reason, log
        tail = "\n".join(log.strip().splitlines()[-15:])
        super().__init__(f"deck {name} ({deck_path}): {reason}" + (f"\n--- ngspice said:\n{tail}" if tail else ""))

    def __reduce__(self) -> tuple:
        # Dask ships a worker's exception back to the client by pickling it.
        return type(self), (self.name, self.deck_path, self.reason, self.log)


class PointLimitError(SimError):
    """A run that went past its count of time points (sim/counts.py): run again, it would do the same."""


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
    # ngspice `stop when` breakpoints, any of which ends the run (e.g. "v(q) lt 0.6"; clauses
    # joined by " when " must all hold); each is named in the deck, so the cache key holds it
    stops: tuple[str, ...] = ()
    reuse: bool = False  # the engine keeps the answer in memory too (read again by every task of a state)

    def __post_init__(self) -> None:
        for cond in self.stops:
            if f"{STOP_MARK} {cond}\n" not in self.deck:
                raise ValueError(f"deck {self.name}: its stop condition must be in the deck as '{STOP_MARK} {cond}'")
        if self.tables and self.stops:
            raise ValueError(f"deck {self.name}: a breakpoint would end its tables short")
        _ = self.promise  # a deck whose tables' size cannot be told is refused when made
        _ = self.planned  # so is a deck with no analysis whose points can be counted

    @property
    def key(self) -> str:
        return deck_key(self.deck)

    @cached_property
    def planned(self) -> int:
        """The time points the deck's analyses plan (sim/counts.py)."""
        try:
            return point_plan(self.deck)
        except ValueError as exc:
            raise ValueError(f"deck {self.name}: {exc}") from None

    @property
    def max_points(self) -> int:
        """The time points one run of this deck may take (sim/counts.py)."""
        return point_limit(self.planned)

    @cached_property
    def promise(self) -> dict[str, TablePromise]:
        """The tables read from the deck, each with what makes it whole (sim/promise.py)."""
        if not self.tables:
            return {}
        try:
            written = promised_tables(self.deck)
        except ValueError as exc:
            raise ValueError(f"deck {self.name}: {exc}") from None
        missing = [t for t in self.tables if t not in written]
        if missing:
            raise ValueError(f"deck {self.name} writes no {', '.join(missing)}")
        return {t: written[t] for t in self.tables}


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
# A deck's own `stop when` ended the run. ngspice then prints a doAnalyses line with the last
# error message it kept, not always "pause requested" (seen: "Too many iterations without
# convergence" from an earlier circuit's operating point, with the same answers as a fresh
# process), so the line right after the breakpoint's is not a failure.
_PAUSED = re.compile(r"condition met: stop[^\n]*\n(doAnalyses:[^\n]*\n)?")


# Lines after which `ngspice -p` runs nothing more of the deck; `ngspice -b` exits on them.
_STOPS = ("Undefined parameter", "Run Spice anyway", "Error on line", "unknown subckt", "Could not find",
          "could not find")


# In a finished run's log: the lines above, and a transient or solver that gave up.
_FATAL = ("Timestep too small", "simulation(s) aborted", "singular matrix", "doAnalyses:", *_STOPS)


def _fatal_line(line: str) -> bool:
    return any(s in line for s in _STOPS)


_PAST_LIMIT = re.compile(r"condition met: stop\s+after (\d+)")


def check_points(sim: Sim, deck_path: Path | None, log: str) -> None:
    """A run that reached the point after its limit (the `stop after` breakpoint every run
    gets) is an error naming the deck, whatever it measured before it was paused."""
    if _PAST_LIMIT.search(log):
        raise PointLimitError(sim.name, deck_path, f"more than {sim.max_points} time points, its count limit "
                              f"({sim.planned} planned; sim/counts.py): it does not converge, or its step "
                              "collapsed", log)


def parse_measures(name: str, deck_path: Path | None, log: str, wanted: Sequence[str],
                   optional: Sequence[str] = ()) -> dict[str, float]:
    checked = _PAUSED.sub("", log)
    for bad in _FATAL:
        if bad in checked:
            raise SimError(name, deck_path, f"ngspice reported '{bad}'", log)
    found = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}
    missing = [w for w in wanted if w.lower() not in found]
    if missing:
        raise SimError(name, deck_path, f".measure failed or missing: {', '.join(missing)}", log)
    out = {w: found[w.lower()] for w in wanted}
    out.update({o: found[o.lower()] for o in optional if o.lower() in found})
    return out


def prepare_folder(kit: Kit, folder: Path) -> None:
    """A deck folder: the kit's .spiceinit (it loads the OSDI models) with one thread, and
    without ngspice's transient operating point (counts.NO_OPTRAN)."""
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit.read_text()
    extra = ("\n* wunoise: one OpenMP thread per ngspice (two make parallel runs fight for the cores);\n"
             "* no initial-solution dump; no transient operating point (it has no count of its own)\n"
             f"set num_threads=1\nset noinit\n{NO_OPTRAN}\n")
    write_text(folder / ".spiceinit", text + extra)


@dataclass
class Result:
    measures: dict[str, float]
    analysis_s: float
    tables: dict[str, list[list[float]]] = field(default_factory=dict)


def run_batch(kit: Kit, sim: Sim, folder: Path) -> Result:
    """One `ngspice -b` process for one deck: the reference path, the bench's baseline, and
    the only path for decks with their own .control block (device sweeps, waveforms)."""
    prepare_folder(kit, folder)
    deck_path = folder / "deck.sp"
    write_text(deck_path, batch_text(sim))
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=HANG_GUARD_S, env=_env(folder))
    except subprocess.TimeoutExpired as exc:
        raise SimError(sim.name, deck_path, f"ngspice hung: no end in {HANG_GUARD_S:g} s, the hang guard "
                       f"(its count limit is {sim.max_points} time points; sim/counts.py)") from exc
    log = proc.stdout + proc.stderr
    check_points(sim, deck_path, log)
    if proc.returncode != 0:
        raise SimError(sim.name, deck_path, f"ngspice exited with {proc.returncode}", log)
    measures = parse_measures(sim.name, deck_path, log, sim.measures, sim.optional)
    tables = {}
    for name, promise in sim.promise.items():
        if not (folder / name).is_file():
            raise SimError(sim.name, deck_path, f"the deck wrote no {name}", log)
        try:
            tables[name] = read_table(folder / name, promise)
        except ValueError as exc:  # never taken, never cached: a full disk cuts wrdata short silently
            raise SimError(sim.name, deck_path, f"table {exc} (a full disk?)", log) from None
    return Result(measures, analysis_time(sim.name, deck_path, log), tables)


_ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def analysis_time(name: str, deck_path: Path | None, log: str) -> float:
    """ngspice's "Total analysis time" of a run (every run asks for it: `ngspice -b` prints it
    at its end, the worker's `rusage time` elsewhere): a log without it, or with a figure that is not a
    number, is an error naming the deck, never a 0.0 (the runs' cost would be understated)."""
    m = _ANALYSIS.search(log)
    if m is None:
        raise SimError(name, deck_path, "no 'Total analysis time' line in ngspice's log", log)
    try:
        return float(m.group(1))
    except ValueError:
        raise SimError(name, deck_path, f"analysis time {m.group(1)!r} is not a number", log) from None


_CONTROL = re.compile(r"^\.control[ \t]*\n", re.M | re.I)


def batch_text(sim: Sim) -> str:
    """The deck as `ngspice -b` runs it, in a .control block that sets the run's count limit
    and its stop conditions (the worker gives the same commands on its prompt); a deck's own
    .control block gets the limit at its start and `rusage time` at its end, as `ngspice -b`
    prints no analysis time after one. Only the file run changes: the cache key is the deck's.
    Each block ends in quit: without it ngspice -b resumes a paused run after the block, and
    runs it on with no limit."""
    own = _CONTROL.search(sim.deck)
    if own:
        body, end = sim.deck[own.end():].rsplit(".endc", 1)
        rusage = "" if "rusage" in body else "rusage time\n"
        return f"{sim.deck[:own.end()]}{_breakpoints(sim)}{body}{rusage}quit\n.endc{end}"
    head, end = sim.deck.rsplit(".end", 1)
    return f"{head}.control\n{_breakpoints(sim)}run\nrusage time\nquit\n.endc\n.end{end}"


def _env(folder: Path) -> dict[str, str]:
    """ngspice's environment. HOME is the run's folder: `ngspice -p` writes its command history
    (.ngspice_history) to $HOME at exit (ngspice-45, measured; -b writes none)."""
    env = dict(os.environ)
    env["HOME"] = str(folder)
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
                                     bufsize=1, env=_env(self.folder))
        self.lines = queue.Queue()
        threading.Thread(target=self._pump, args=(self.proc, self.lines), daemon=True).start()
        self._forget()
        self.loads_since_start = 0

    @staticmethod
    def _pump(proc: subprocess.Popen[str], lines: queue.Queue[str | None]) -> None:
        assert proc.stdout is not None
        for line in proc.stdout:
            lines.put(line)
        proc.stdout.close()
        lines.put(None)  # EOF: the process died

    def stop(self) -> None:
        if self.proc and self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        if self.proc and self.proc.stdin:
            self.proc.stdin.close()  # the pump thread closes stdout at its EOF
        self.proc = None
        self._forget()

    def command(self, text: str) -> str:
        """Send commands, read until the echo marker sent after them; raise EOFError, or
        TimeoutError when no answer came by the hang guard (a wedged process: every run is
        bounded by its count)."""
        if self.proc is None or self.proc.poll() is not None:
            self.start()
        assert self.proc is not None and self.proc.stdin is not None
        self.tag += 1
        marker = f"@@wunoise{self.tag}@@"
        self.proc.stdin.write(f"{text}\necho {marker}\n")
        self.proc.stdin.flush()
        out: list[str] = []
        deadline = time.monotonic() + HANG_GUARD_S
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise TimeoutError(f"no answer in {HANG_GUARD_S:g} s") from None
            if line is None:
                raise EOFError("ngspice exited:\n" + "".join(out[-20:]))
            if line.strip() == marker:
                return "".join(out)
            out.append(line)
            if _fatal_line(line):
                raise self._fatal(line.strip(), "".join(out))

    def _fatal(self, line: str, log: str) -> SimError:
        """ngspice stopped reading the deck (an undefined parameter makes `ngspice -p` ask "Run
        Spice anyway? y/n" and read the next commands as the answer, then wait for ever): the
        process is dropped and the error names the deck it was sourcing."""
        self.stop()
        deck_path = self.folder / "deck.sp"
        title = deck_path.read_text().split("\n", 1)[0].lstrip("* ").strip() if deck_path.is_file() else "?"
        return SimError(title, deck_path, f"ngspice: {line}", log)

    def run(self, sim: Sim) -> Result:
        deck_path = self.folder / "deck.sp"
        loaded = bool(sim.base) and sim.base in self.recency
        log = self._alter(sim) if loaded else self._load(sim, deck_path)
        try:
            check_points(sim, deck_path, log)
            measures = parse_measures(sim.name, deck_path, log, sim.measures, sim.optional)
            total = analysis_time(sim.name, deck_path, log)
        except PointLimitError:
            self.stop()  # a circuit paused mid-run is not left for the next job
            raise
        except SimError:
            if not loaded:
                self.stop()  # whether a failed deck left a circuit is unknown: setcirc numbers would slip
            raise
        spent = total - self.analysis_seen.get(sim.base, 0.0)
        if sim.base:
            self.analysis_seen[sim.base] = total
        return Result(measures, max(spent, 0.0))

    def _alter(self, sim: Sim) -> str:
        select = "" if sim.base == self.current else f"setcirc {self.circuits.index(sim.base) + 1}\n"
        self.current = sim.base
        self.recency[sim.base] = self.recency.pop(sim.base)
        # Arithmetic inside an alter list is misread silently: the PWL holds plain numbers.
        return self.command(f"{select}alter @{sim.alter_source}[pwl] = [ {sim.alter_pwl} ]\n{_run(sim)}\n"
                            "rusage time\ndestroy all")

    def _load(self, sim: Sim, deck_path: Path) -> str:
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
        write_text(deck_path, sim.deck)
        self.loads += 1
        self.loads_since_start += 1
        # A deck without a base is removed after its run, so only bases are ever numbered.
        log = self.command(f"{prefix}source deck.sp\n{_run(sim)}\nrusage time\ndestroy all"
                           + ("" if sim.base else "\nremcirc"))
        self.current = sim.base or None
        if sim.base:
            self.circuits.insert(0, sim.base)
            self.recency[sim.base] = None
            self.analysis_seen.pop(sim.base, None)
        return log


def _run(sim: Sim) -> str:
    """`run` under the run's count limit and the deck's breakpoints; `delete all` drops them again."""
    return f"{_breakpoints(sim)}run\ndelete all"


def _breakpoints(sim: Sim) -> str:
    """The count limit (a pause at the point after sim.max_points: a run of exactly that many
    ends without it), then the deck's own stop conditions."""
    return f"stop after {sim.max_points + 1}\n" + "".join(f"stop when {cond}\n" for cond in sim.stops)
