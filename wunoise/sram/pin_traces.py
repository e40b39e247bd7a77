"""A pin deck's run read as traces: each probe's VDD/2 crossings over a span and its level at both ends."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Trace:
    """Each probe's VDD/2 crossings from the glitch's start to t_end, and its level at both."""
    crossings: dict[str, int]
    rises: dict[str, int]
    high_start: dict[str, bool]
    high_end: dict[str, bool]

    def differs(self, other: "Trace", kinds: tuple[str, ...]) -> list[str]:
        return [k for k in self.crossings if k.split(":")[0] in kinds
                and (self.crossings[k], self.high_end[k]) != (other.crossings[k], other.high_end[k])]


def trace(table: list[list[float]], probes: tuple[tuple[str, str], ...], vdd: float, after_s: float,
          t_end: float = math.inf) -> Trace:
    """The glitched run and its glitch-free reference are traced over the same span (the
    reference runs as long as the widest glitch's deck), each probe read at the span's ends by
    interpolation: the two runs' time points differ (the glitch's corners refine one), and an
    edge one step inside the span was lost by the coarser one (fast, A_CLK held high: the read's
    ECLK fall 7 ps after a 91 ps glitch's start counted in the glitched run only, a "violation"
    at 0.6 mV)."""
    data = np.array(table)
    t = data[:, 0]
    t_last = min(t_end, t[-1])
    inner = (t > after_s) & (t < t_last)
    cross, rises, start, end = {}, {}, {}, {}
    for k, (name, _) in enumerate(probes):
        v = data[:, 2 * k + 1]
        hi = np.concatenate(([np.interp(after_s, t, v)], v[inner], [np.interp(t_last, t, v)])) > vdd / 2
        cross[name] = int(np.count_nonzero(hi[1:] != hi[:-1]))
        rises[name] = int(np.count_nonzero(hi[1:] & ~hi[:-1]))
        start[name], end[name] = bool(hi[0]), bool(hi[-1])
    return Trace(cross, rises, start, end)


def unsettled(table: list[list[float]], probes: tuple[tuple[str, str], ...], vdd: float, settled_s: float,
              t_first: float) -> list[str]:
    """Probes that cross VDD/2 between settled_s and the first event: the `uic` start has not
    settled there."""
    quiet = trace(table, probes, vdd, settled_s, t_first)
    return [k for k, n in quiet.crossings.items() if n]
