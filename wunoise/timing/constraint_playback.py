"""Playback of a written constraint table (setup, hold, recovery, removal) at one off-grid point.

The separation is bisected in ngspice with the characterisation's own criterion and bisection
(constraints.bisect_constraint, worst over constraints.constraint_variants), at a
(constrained slew, related slew) point between the grid points, and compared with the
table's bilinear interpolation by arc_playback. A relative error means nothing for a
separation near zero (the tables cross zero), so the tolerance is absolute.
"""
from __future__ import annotations

from ..kit.stimulus import spec
from ..sim.decks import Setup
from ..sim.engine import Simulator
from .constraints import bisect_constraint, constraint_variants
from .conventions import ArcPlan, Conventions

# A played-back constraint against its table. Measured on the good typ library of the CI
# sample (dlhq_1 and dfrbp_2, 10 tables at the 5 PLAYBACK_AT points, tests/test_ci.py): the
# worst |error| is 13.0 ps, the bilinear interpolation's, largest in a first slew interval
# (0.019-0.52 ns) where the separation bends most; the table and the playback are each
# bisected to 1 ps (BISECT_TOL_S), so 1 ps more. Fixed before any wrong copy of a table was played back.
CONSTRAINT_TOL_PS = 14.0


def play_constraint(setup: Setup, cell: str, plan: ArcPlan, table: str, slew_con: float, slew_rel: float,
                    load_lib: float, guess_lib: float, sim: Simulator) -> tuple[float, int]:
    """The bisected separation (library units), the worst over the arc's variants, and the
    number of runs. guess_lib (the table's own value here) only starts the bracket, as a
    neighbour's answer does in the characterisation: the bisection widens until it holds a
    failing and a passing separation, so with one boundary between them a wrong table moves
    the start, not the answer; it saves the doubling steps from zero."""
    conv = Conventions.from_header(setup.header)
    found = [bisect_constraint(sim, setup, cell, plan, variant, table, slew_con, slew_rel, guess_lib * conv.time_s,
                               load_lib) for variant in constraint_variants(spec(cell), plan)]
    return max(x for x, _ in found) / conv.time_s, sum(n for _, n in found)
