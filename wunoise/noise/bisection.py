"""Immunity curves: the height that flips the output, bisected per width to TOL_V."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

from ..kit.stimulus import HeldState
from ..sim.decks import Setup
from ..sim.engine import Simulator
from .glitch import Outcome, run_glitch

TOL_V = 1e-3  # bisection stops when the bracket is 1 mV wide


@dataclass(frozen=True)
class CurvePoint:
    cell: str
    pin: str
    state: str
    polarity: str
    width_s: float
    height_v: float | None  # smallest height that flips (within TOL_V); None: immune within rail
    state_flip: bool | None  # at that height, did the stored state flip (not only the output)?
    recovery_s: float | None  # settle time of the output at that height
    sims: int

    @property
    def immune(self) -> bool:
        return self.height_v is None


def bisect_height(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float,
                  guess_v: float | None) -> tuple[float | None, Outcome | None, int]:
    """Smallest flipping height at one width, bracketed from a neighbour's answer."""
    vdd = setup.vdd
    n = 0
    cache: dict[float, Outcome] = {}

    def flips(h: float) -> bool:
        nonlocal n
        h = round(h, 6)
        if h not in cache:
            cache[h] = run_glitch(sim_runner, setup, st, width_s, h)
            n += 1
        return cache[h].crossed

    if guess_v is None or guess_v >= vdd:
        # No neighbour answer, or the neighbour was immune: the rail decides first.
        if not flips(vdd):
            return None, None, n
        lo, hi = 0.0, vdd
    else:
        g = min(max(guess_v, TOL_V), vdd)
        step = 16e-3
        if flips(g):
            hi, lo = g, max(g - step, 0.0)
            while lo > 0 and flips(lo):
                hi, step = lo, step * 2
                lo = max(g - step, 0.0)
        else:
            if not flips(vdd):
                return None, None, n
            lo, hi = g, min(g + step, vdd)
            while not flips(hi):
                lo, step = hi, step * 2
                hi = min(g + step, vdd)
    while hi - lo > TOL_V:
        mid = (lo + hi) / 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return hi, cache[round(hi, 6)], n


def curve(st: HeldState, setup: Setup, widths_s: Iterable[float], sim_runner: Simulator) -> list[CurvePoint]:
    """Bisect every width, widest first: narrower glitches need at least the same height."""
    points: list[CurvePoint] = []
    guess: float | None = None
    for w in sorted(widths_s, reverse=True):
        h, outcome, n = bisect_height(sim_runner, setup, st, w, guess)
        points.append(CurvePoint(st.cell, st.pin, st.state, st.polarity, w, h,
                                 outcome.state_flip if outcome else None,
                                 outcome.recovery_s if outcome else None, n))
        guess = h if h is not None else setup.vdd
    return sorted(points, key=lambda p: p.width_s)


def monotone_violations(points: list[CurvePoint]) -> list[tuple[float, float]]:
    """Widths where the curve rises with width by more than the bisection tolerance."""
    bad = []
    heights = [(p.width_s, p.height_v if p.height_v is not None else math.inf) for p in points]
    for (w0, h0), (w1, h1) in zip(heights, heights[1:]):
        if h1 > h0 + TOL_V:
            bad.append((w0, w1))
    return bad
