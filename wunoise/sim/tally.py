"""What one command ran, over every engine it made: ngspice runs, cache hits, analysis time,
the stages it expects, and each deck kept in <work>/failed/ with what became of it.

The command's closing block (flows/closing.py) prints it. A failed deck is kept as
<name>-<key>.sp, the job's whole deck, beside <name>-<key>.outcome: one line saying what became
of it, then the failure. The outcome is written when the deck is kept (PENDING, which a killed
run leaves) and again once its task has settled it.
"""
from __future__ import annotations

import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..files import write_text

PENDING = "no outcome recorded yet (a run killed before its task settled it leaves this)"
RETRIED = "retried and passed"
RAISED = "error raised: the run stopped"
WENT_ON = "caught by its task, which went on without it"
OUTCOMES = (RETRIED, RAISED, WENT_ON, PENDING)


@dataclass
class FailedDeck:
    deck: Path
    reason: str
    outcome: str = PENDING

    @property
    def sidecar(self) -> Path:
        return self.deck.with_suffix(".outcome")

    def write(self) -> None:
        write_text(self.sidecar, f"{self.outcome}\nfailed: {self.reason.splitlines()[0] if self.reason else '?'}\n")


@dataclass
class Tally:
    runs: int = 0
    hits: int = 0
    analysis_s: float = 0.0
    restarts: int = 0
    failed: list[FailedDeck] = field(default_factory=list)
    # the stage labels the command will map, in order, where known before it starts (else empty)
    plan: tuple[str, ...] = ()
    stages_begun: int = 0
    t0: float = field(default_factory=time.monotonic)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def add(self, runs: int, hits: int, analysis_s: float) -> None:
        with self.lock:
            self.runs += runs
            self.hits += hits
            self.analysis_s += analysis_s

    def add_restart(self) -> None:
        with self.lock:
            self.restarts += 1

    def keep(self, deck: Path, reason: str) -> FailedDeck:
        kept = FailedDeck(deck, reason)
        kept.write()
        with self.lock:
            self.failed.append(kept)
        return kept

    def merge(self, decks: list[FailedDeck]) -> None:
        """Decks a Dask worker kept and settled; one in this process's list already (a worker
        thread of this process) is not counted twice."""
        with self.lock:
            known = {d.deck for d in self.failed}
            self.failed += [d for d in decks if d.deck not in known]

    def begin_stage(self, label: str) -> tuple[int, tuple[str, ...]] | None:
        """The stage's place in the plan and the stages after it, or None when the plan does
        not hold it (no plan, or the run took a path the plan did not foresee)."""
        with self.lock:
            for k in range(self.stages_begun, len(self.plan)):
                if self.plan[k] == label:
                    self.stages_begun = k + 1
                    return k, self.plan[k + 1:]
            return None


def settle(decks: list[FailedDeck], outcome: str) -> None:
    """Record what became of each deck still unsettled (an outcome once written stays)."""
    for d in decks:
        if d.outcome == PENDING:
            d.outcome = outcome
            d.write()


TALLY = Tally()


def begin(plan: tuple[str, ...] = ()) -> Tally:
    """A fresh tally for a command (the CLI calls this once per command)."""
    global TALLY
    TALLY = Tally(plan=plan)
    return TALLY


def current() -> Tally:
    return TALLY
