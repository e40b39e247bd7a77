"""The closing block every command prints on stdout at its end, with --quiet too: each check's
verdict, the command's totals (ngspice runs, cache hits, worker restarts, analysis and wall
time), the decks kept in failed/ with what became of each, and where the results are.

A command records what it judged (verdicts.exit_status does so for it) and where it wrote
(`results`); the CLI begins the record before the command and prints `close()` after it, an
error included.
"""
from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from ..liberty.checks import CheckResult
from ..sim import tally
from ..sim.tally import OUTCOMES, FailedDeck, Tally

DECKS_LISTED = 10  # failed decks named one a line; the rest counted


@dataclass
class Record:
    command: str = ""
    verdicts: list[CheckResult] = field(default_factory=list)
    results: list[str] = field(default_factory=list)
    t0: float = field(default_factory=time.monotonic)


RECORD = Record()


def begin(command: str, plan: tuple[str, ...] = ()) -> Record:
    """A fresh record and tally for one command; plan: the stage labels it will map, in order."""
    global RECORD
    RECORD = Record(command)
    tally.begin(plan)
    return RECORD


def plan(stages: tuple[str, ...]) -> None:
    """The stage labels the command will map, in order, once they are known (its arguments read)."""
    tally.current().plan = stages


def judged(verdicts: Sequence[CheckResult]) -> None:
    RECORD.verdicts.extend(verdicts)


def results(*where: Path | str) -> None:
    """Where the command's results are (a file or a folder), each once, in order."""
    for w in map(str, where):
        if w not in RECORD.results:
            RECORD.results.append(w)


def _n(count: int, word: str) -> str:
    return f"{count} {word}{'s' * (count != 1)}"


def _check_line(r: CheckResult) -> str:
    if r.ok:
        return f"  {r.name}: ok"
    return f"  {r.name}: FAILED" + (f", {_n(len(r.problems), 'problem')}" if r.problems else "")


def _failed_lines(decks: Sequence[FailedDeck]) -> list[str]:
    if not decks:
        return ["failed decks: none kept"]
    folders = sorted({str(d.deck.parent) for d in decks})
    counts = Counter(d.outcome for d in decks)
    told = "; ".join(f"{counts[o]} {o}" for o in OUTCOMES if counts[o])
    lines = [f"failed decks: {len(decks)} kept in {', '.join(f + '/' for f in folders)}, each beside its "
             f".outcome: {told}"]
    lines += [f"  {d.deck.name}: {d.outcome}" for d in decks[:DECKS_LISTED]]
    if len(decks) > DECKS_LISTED:
        lines.append(f"  and {len(decks) - DECKS_LISTED} more (their .outcome files)")
    return lines


def closing_block(command: str, verdicts: Sequence[CheckResult], totals: Tally, wall_s: float,
                  where: Sequence[str], status: int, error: str | None = None) -> str:
    """The block's text: what a run of `command` judged, ran, kept and wrote, and its exit status."""
    end = f"stopped by an error (exit status {status})" if error else f"exit status {status}"
    lines = [f"--- wunoise {command}: {end} ---"]
    failed = sum(not r.ok for r in verdicts)
    if verdicts:
        # FAILED in capitals only where a check failed: a clean run's output holds no such word
        lines.append(f"checks: {len(verdicts)} judged, {len(verdicts) - failed} ok, {failed} failed")
        lines += [_check_line(r) for r in verdicts]
    else:
        lines.append("checks: none judged" + (" (the run stopped before any)" if error else ""))
    if error:
        lines.append(f"error: {error.splitlines()[0]}")
    lines.append(f"totals: {_n(totals.runs, 'ngspice run')}, {_n(totals.hits, 'cache hit')}, "
                 f"{_n(totals.restarts, 'worker restart')}, analysis {totals.analysis_s:.1f} s, wall {wall_s:.1f} s")
    lines += _failed_lines(totals.failed)
    if where:
        lines.append("results: " + ", ".join(where))
    else:
        lines.append("results: none written" + (" (the run stopped before its end)" if error else ""))
    return "\n".join(lines)


def close(status: int, error: str | None = None) -> str:
    """The block for the command begun last; a failed deck still unsettled was left by the error
    that stopped the run (or by a run that went on, when there was none)."""
    t = tally.current()
    tally.settle(t.failed, tally.RAISED if error else tally.WENT_ON)
    return closing_block(RECORD.command, RECORD.verdicts, t, time.monotonic() - RECORD.t0, RECORD.results,
                         status, error)
