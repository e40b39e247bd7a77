"""Immunity curves: the height that flips the output, bisected per width to TOL_V."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Iterable, TypeVar

from ..kit.stimulus import HeldState
from ..sim.decks import Setup
from ..sim.engine import Simulator
from .clamp import ceiling
from .glitch import Outcome, run_glitch, step_for
from .held import held_bias

TOL_V = 1e-3  # bisection stops when the bracket is 1 mV wide
STEP_FRAC = 0.25  # first bracket step: this share of the guess's distance above the floor ...
MIN_STEP_V = 8e-3  # ... and at least this (the held path; the reference path steps 16 mV)

R = TypeVar("R")


@dataclass(frozen=True)
class CurvePoint:
    cell: str
    pin: str
    state: str
    polarity: str
    width_s: float
    height_v: float | None  # smallest height that flips (within TOL_V); None: immune up to ceiling_v
    state_flip: bool | None  # at that height, did the stored state flip (not only the output)?
    recovery_s: float | None  # settle time of the output at that height
    sims: int
    ceiling_v: float | None = None  # the largest height searched: VDD, or the clamp limit beyond the rail
    grid: str = "base"  # base (the log grid), extension (toward the static threshold) or midpoint

    @property
    def immune(self) -> bool:
        return self.height_v is None


def bisect_height(sim_runner: Simulator, setup: Setup, st: HeldState, width_s: float,
                  guess_v: float | None, floor_v: float | None = None,
                  check_step: bool = False, edges_v: tuple[float, float] | None = None,
                  decide_state: bool = True) -> tuple[float | None, Outcome | None, int]:
    """Smallest flipping height at one width, to TOL_V: the reported height flips and TOL_V
    below it does not, both simulated. guess_v: a neighbour's answer or an extrapolation of
    the curve; floor_v: a height a wider glitch did not flip at (curves do not rise as the
    width falls, so the search needs no run below it, but the final bracket is always run).
    The outcome at the answer has the stored state decided (one more run where the search
    stopped at crossings; decide_state False: not, for a caller that reads only the height).
    The search tops out at VDD, or beyond the rail at the clamp limit. edges_v: a bracket around
    the likeliest answer to start from instead of the guess and the floor (search_bracketed; the
    held path only).

    check_step: a glitch wider than the fixed step's (glitch.step_for) has its final bracket
    (the flip and the highest height that did not flip; immune: the ceiling) run again with
    half the step; where either answer changes, the search is run again at that step, down to
    the setup's. Measured: dfrbp_2 CLK q1_clk1 at 64 ns, 0.6212 V did not flip with
    the 0.32 ns step and flips with 160, 80, 40 and 10 ps (the clock pulse inside the flop lasts
    ~2 ns there), so the bisection ended at 0.6217 V against 0.6042 V checked."""
    n = 0
    bias = held_bias(setup, st, sim_runner) if setup.glitch_start == "held" else None
    top = ceiling(setup, st, sim_runner)
    step = step_for(setup, width_s) if setup.glitch_start == "held" else None
    known: dict[float, Outcome] = {}
    while True:
        cache: dict[float, Outcome] = dict(known)

        def flips(h: float) -> bool:
            nonlocal n
            h = round(h, 6)
            if h not in cache:
                cache[h] = run_glitch(sim_runner, setup, st, width_s, h, "crossing", bias, step)
                n += 1
            return cache[h].crossed

        if setup.glitch_start == "write":
            hi = _reference_search(flips, top, guess_v)
        elif edges_v is not None:
            hi = search_bracketed(flips, top, edges_v)
        else:
            hi = search_height(flips, lambda h: round(h, 6) in cache, top, guess_v, floor_v or 0.0)
        if not check_step or step is None or step <= setup.step_s:
            break
        below = [h for h, o in cache.items() if not o.crossed and (hi is None or h < round(hi, 6))]
        ends = ([round(hi, 6)] if hi is not None else []) + ([max(below)] if below else [])
        half = max(setup.step_s, step / 2)
        known = {h: run_glitch(sim_runner, setup, st, width_s, h, "crossing", bias, half) for h in ends}
        n += len(known)
        if all(known[h].crossed == cache[h].crossed for h in ends):
            break
        step, guess_v = half, hi if hi is not None else guess_v
    if hi is None:
        return None, None, n
    outcome = cache[round(hi, 6)]
    if outcome.state_flip is None and decide_state:
        outcome = run_glitch(sim_runner, setup, st, width_s, round(hi, 6), "state", bias, step)
        n += 1
    return hi, outcome, n


def _reference_search(flips: Callable[[float], bool], vdd: float, guess_v: float | None) -> float | None:
    """The reference path's search (its decks are the cache of every study before the held start)."""
    if guess_v is None or guess_v >= vdd:
        # No neighbour answer, or the neighbour was immune: the rail decides first.
        if not flips(vdd):
            return None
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
                return None
            lo, hi = g, min(g + step, vdd)
            while not flips(hi):
                lo, step = hi, step * 2
                hi = min(g + step, vdd)
    return bracket(flips, lo, hi)[1]


def search_height(flips: Callable[[float], bool], ran: Callable[[float], bool], vdd: float,
                  guess_v: float | None, floor_v: float) -> float | None:
    """The smallest height at which flips(h), to TOL_V (None: not even at vdd, the top): a
    bracket around the guess that grows by doubling steps from STEP_FRAC of the guess's
    distance to the floor, then bisection; a floor never run is run at the end. The rail is
    only run when the bracket grows to it. ran(h): was h simulated already."""
    if guess_v is None or guess_v >= vdd:
        if not flips(vdd):
            return None
        return _verified(flips, ran, floor_v, vdd)
    g = min(max(guess_v, floor_v + TOL_V), vdd)
    step = max(MIN_STEP_V, STEP_FRAC * (g - floor_v))
    if flips(g):
        hi, lo = g, max(g - step, floor_v)
        while lo > floor_v and flips(lo):
            hi, step = lo, step * 2
            lo = max(g - step, floor_v)
        return _verified(flips, ran, lo, hi)
    lo, hi = g, min(g + step, vdd)
    while not flips(hi):
        if hi >= vdd:
            return None  # immune within the rail
        lo, step = hi, step * 2
        hi = min(g + step, vdd)
    return _verified(flips, ran, lo, hi)


def search_bracketed(flips: Callable[[float], bool], vdd: float, edges_v: tuple[float, float]) -> float | None:
    """The smallest flipping height to TOL_V, from a bracket around the likeliest answer (e.g.
    the heights just under and at a model's value): the upper edge is run first, then the lower;
    where the upper flips and the lower does not, the answer is bisected between them (nothing
    left to run when they are TOL_V apart); otherwise the search steps beyond the edge that missed,
    by doubling steps from MIN_STEP_V (up to the top, down to zero), and bisects the last step.
    The same answer as search_height within TOL_V: both end on a bracket TOL_V wide that was run
    at both ends."""
    lo, hi = edges_v
    if not 0.0 < lo < hi:
        raise ValueError(f"edges {edges_v} are not a bracket above zero")
    hi = min(hi, vdd)
    step = MIN_STEP_V
    if not flips(hi):
        while hi < vdd:
            lo, hi = hi, min(hi + step, vdd)
            step *= 2
            if flips(hi):
                return bracket(flips, lo, hi)[1]
        return None  # immune within the rail (or the clamp limit)
    lo = min(lo, hi - TOL_V)
    if not flips(lo):  # edges written in decimal lie TOL_V apart to a rounding: no run between them
        return bracket(flips, lo, hi, TOL_V + 1e-9)[1]
    while True:  # lo flips: step down (zero counts as not flipping, as in search_height)
        hi, lo = lo, max(lo - step, 0.0)
        step *= 2
        if lo <= 0.0 or not flips(lo):
            return bracket(flips, lo, hi)[1]


def bracket(flips: Callable[[float], bool], lo: float, hi: float, tol: float = TOL_V) -> tuple[float, float]:
    """Halve [lo, hi] (flips(hi) true, flips(lo) false) to within tol; the bracket."""
    while hi - lo > tol:
        mid = (lo + hi) / 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


def _verified(flips: Callable[[float], bool], ran: Callable[[float], bool], lo: float, hi: float) -> float:
    """Bisect; where the final lower end was never run (the floor), run it, and where it flips
    after all (the curve rose as the width fell), search on down to zero."""
    lo, hi = bracket(flips, lo, hi)
    if lo > 0 and not ran(lo) and flips(lo):
        return bracket(flips, 0.0, lo)[1]
    return hi


def widest_first(widths_s: Iterable[float], solve: Callable[[float, float | None, float | None], R],
                 height: Callable[[R], float | None], top: float,
                 extrapolated: Callable[[list[tuple[float, float | None]], float], float | None] | None = None
                 ) -> list[tuple[float, R]]:
    """Every width, widest first, solve(width, guess, floor): narrower glitches need at least
    the same height, so the wider answer less TOL_V is a floor. The guess is the last answer
    (the top after an immune width), or extrapolated(answers so far, width) where that gives
    one. Returns (width, result) by rising width."""
    done: list[tuple[float, float | None]] = []
    out: list[tuple[float, R]] = []
    guess: float | None = None
    for w in sorted(widths_s, reverse=True):
        floor = done[-1][1] - TOL_V if done and done[-1][1] is not None else None
        ahead = extrapolated(done, w) if extrapolated is not None else None
        guess = ahead if ahead is not None else guess
        r = solve(w, guess, floor)
        h = height(r)
        done.append((w, h))
        out.append((w, r))
        guess = h if h is not None else top
    return sorted(out, key=lambda wr: wr[0])


def log_extrapolated(done: list[tuple[float, float | None]], width_s: float) -> float | None:
    """The curve's next height, linear in log width through the last two answers, never below
    the last (None until two finite answers)."""
    if len(done) < 2 or done[-1][1] is None or done[-2][1] is None:
        return None
    (w0, h0), (w1, h1) = done[-2], done[-1]
    assert h0 is not None and h1 is not None
    return _log_line(w0, h0, w1, h1, width_s)


def extrapolate(wider: CurvePoint, last: CurvePoint, width_s: float) -> float:
    """log_extrapolated on two curve points."""
    assert wider.height_v is not None and last.height_v is not None
    return _log_line(wider.width_s, wider.height_v, last.width_s, last.height_v, width_s)


def _log_line(w0: float, h0: float, w1: float, h1: float, width_s: float) -> float:
    slope = (h1 - h0) / math.log(w1 / w0)
    return max(h1 + slope * math.log(width_s / w1), h1)


def curve(st: HeldState, setup: Setup, widths_s: Iterable[float], sim_runner: Simulator) -> list[CurvePoint]:
    """Bisect every width, widest first (widest_first); on the held path the curve so far
    extrapolates the guess."""
    top = ceiling(setup, st, sim_runner)
    found = widest_first(widths_s, lambda w, guess, floor: bisect_height(sim_runner, setup, st, w, guess, floor),
                         lambda r: r[0], top, log_extrapolated if setup.glitch_start == "held" else None)
    return [point(st, w, h, outcome, n, top) for w, (h, outcome, n) in found]


def point(st: HeldState, width_s: float, h: float | None, outcome: Outcome | None, sims: int, top: float,
          grid: str = "base") -> CurvePoint:
    return CurvePoint(st.cell, st.pin, st.state, st.polarity, width_s, h, outcome.state_flip if outcome else None,
                      outcome.recovery_s if outcome else None, sims, top, grid)


def monotone_violations(points: list[CurvePoint]) -> list[tuple[float, float]]:
    """Widths where the curve rises with width by more than the bisection tolerance."""
    bad = []
    heights = [(p.width_s, p.height_v if p.height_v is not None else math.inf) for p in points]
    for (w0, h0), (w1, h1) in zip(heights, heights[1:]):
        if h1 > h0 + TOL_V:
            bad.append((w0, w1))
    return bad


def task_curve(setup: Setup, item: tuple[HeldState, list[float]], sim: Simulator) -> list[CurvePoint]:
    """The engine's task (top-level, so a Dask executor can ship it): one state's curve."""
    st, widths = item
    return curve(st, setup, widths, sim)
