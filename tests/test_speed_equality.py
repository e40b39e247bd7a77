"""The speed changes give the same answers, on a fixed sample run in ngspice (the whole-study
proof is `wunoise compare-runs` on two typ studies, reports/speed.md):

- a playback bisection started from a TOL_V bracket at its likeliest answer ends within TOL_V of
  the search from a guess, whether the truth lies inside the bracket, below or above it;
- a noise table's axis decides two things without a run, because a curve neither rises with
  width nor falls below its static threshold: a flat state's static bound at a wider width, and
  an interval whose states' two heights lie within TOL_V. Here each of them in the sample is
  simulated after all, and the direct heights lie where the argument puts them;
- a constraint run that stops when decided gives the bisection's answer of a run over its whole
  window (within its 1 ps resolution), the full window obtained here by a stop level no output
  reaches.

Sample: the CI study's (tests/test_ci.py: sg13g2_dlhq_1 and sg13g2_dfrbp_2, axes to at most
64x): its playback rows of two tables, every static bound of its axes, the narrowest intervals
decided by their neighbours; two constraint points of the same cells on an engine of their own.
"""
from __future__ import annotations

import math

import pandas as pd
import pytest

from wunoise.kit.shipped import shipped_cell
from wunoise.liberty.noise_playback import state_curve
from wunoise.noise import grid
from wunoise.noise.bisection import TOL_V, bisect_height
from wunoise.noise.clamp import ceiling
from wunoise.sim.engine import Engine
from wunoise.timing import constraints, conventions

pytestmark = pytest.mark.ngspice  # every test here starts ngspice (tests/tier.py)

PLAYBACK_SAMPLE = (("sg13g2_dlhq_1", "GATE"), ("sg13g2_dfrbp_2", "RESET_B"))  # tables of the CI sample
ROWS_PER_TABLE = 4  # the narrowest playback widths where a state flips
BOUND_INTERVALS_PER_TABLE = 2  # the narrowest intervals decided by their neighbours, each re-run


@pytest.fixture(scope="module")
def eng(kit, tmp_path_factory):
    d = tmp_path_factory.mktemp("speed_equality")
    with Engine(kit, d / "work", d / "cache", jobs=2, progress=False) as e:
        yield e


def _height(sim, setup, st, w: float, edges=None) -> float | None:
    return bisect_height(sim, setup, st, w, None, None, False, edges, decide_state=False)[0]


def _state(ci, cell: str, pin: str, polarity: str, state: str):
    return next(st for st in ci.states if (st.cell, st.pin, st.polarity, st.state) == (cell, pin, polarity, state))


def test_bracketed_playback_ends_where_the_ci_search_did(ci):
    """The CI's playback bisections (searched from its curves' guess) against ones started from a
    TOL_V bracket at the likeliest answer as playback() takes it (the state's own curve; the
    table's value plus TOL_V) and, on each table's first row, at values 5 % off either way:
    every answer within TOL_V."""
    todo = []
    for cell, pin in PLAYBACK_SAMPLE:
        rows = ci.direct[(ci.direct.cell == cell) & (ci.direct.pin == pin) & ci.direct.direct_v.notna()]
        rows = rows.sort_values(["width_ns", "state"]).head(ROWS_PER_TABLE)
        assert len(rows) == ROWS_PER_TABLE, f"{cell} {pin}: {len(rows)} finite playback rows in the CI sample"
        for k, r in enumerate(rows.itertuples()):
            w = r.width_ns * 1e-9
            own = state_curve(ci.curves, cell, pin, r.state, ci.setup.vdd).at(w)
            values = [own, ci.tables[(cell, pin, r.polarity)].at(w) + TOL_V]
            values += [1.05 * r.direct_v, 0.95 * r.direct_v] if k == 0 else []
            todo += [(_state(ci, cell, pin, r.polarity, r.state), w, r.direct_v, round(v, 6)) for v in values]
    found = ci.engine.map(lambda item, sim: _height(sim, ci.setup, item[0], item[1], (item[3] - TOL_V, item[3])),
                          todo, "bracketed playback")
    for (st, w, direct, v), h in zip(todo, found):
        assert h is not None and abs(h - direct) <= TOL_V + 1e-9, (st.state, w, v, direct, h)


def test_static_bound_holds_where_simulated(ci):
    """Every width of the CI sample where a flat state took its static bound, bisected after all:
    the direct height lies between that bound and the state's widest bisected height, within
    TOL_V."""
    todo = []
    for (cell, pin, pol, state), g in ci.curves.groupby(["cell", "pin", "polarity", "state"]):
        run = g[g.grid != "static"].sort_values("width_ns").iloc[-1]
        todo += [(_state(ci, cell, pin, pol, state), p.width_ns * 1e-9, p.height_v, run.height_v)
                 for p in g[g.grid == "static"].itertuples()]
    assert todo, "the CI sample has no width decided by a static bound: nothing compared"
    direct = ci.engine.map(lambda item, sim: _height(sim, ci.setup, item[0], item[1]), todo, "static bound")
    for (st, w, bound, widest), h in zip(todo, direct):
        if pd.isna(bound):
            assert h is None, (st.state, w, h)
        else:
            assert h is not None and bound - TOL_V <= h <= widest + TOL_V, (st.state, w, bound, widest, h)


def test_intervals_decided_by_their_neighbours_hold_where_simulated(ci):
    """The narrowest intervals of each CI table that were not split for their neighbours'
    heights, their midpoints bisected after all: every state's direct height lies between its two
    neighbours, within TOL_V (an immune neighbour counts as the ceiling)."""
    checks = pd.read_csv(ci.cfg.corner_dir / "width_checks.csv")
    checked = {(r.cell, r.pin, r.polarity, round(r.lo_ns, 6), round(r.hi_ns, 6)) for r in checks.itertuples()}
    todo = []
    for (cell, pin, pol), g in ci.curves.groupby(["cell", "pin", "polarity"]):
        axis = sorted(set(g.width_ns))
        decided = [(lo, hi) for lo, hi in zip(axis, axis[1:])
                   if hi / lo >= grid.MIN_RATIO and (cell, pin, pol, round(lo, 6), round(hi, 6)) not in checked]
        at = {(r.state, r.width_ns): r.ceiling_v if pd.isna(r.height_v) else r.height_v for r in g.itertuples()}
        for lo, hi in decided[:BOUND_INTERVALS_PER_TABLE]:
            todo += [(_state(ci, cell, pin, pol, s), grid._w(math.sqrt(lo * hi)) * 1e-9, at[(s, lo)], at[(s, hi)])
                     for s in sorted(set(g.state))]
    assert todo, "the CI sample has no interval decided by its neighbours: nothing compared"
    direct = ci.engine.map(lambda item, sim: (_height(sim, ci.setup, item[0], item[1]),
                                              ceiling(ci.setup, item[0], sim)), todo, "bounded intervals")
    for (st, m, ha, hb), (h, top) in zip(todo, direct):
        assert hb - TOL_V <= (top if h is None else h) <= ha + TOL_V, (st.state, m, h, ha, hb)


CONSTRAINT_SAMPLE = (("sg13g2_dlhq_1", "setup_falling", "fall_constraint", 1, 2),
                     ("sg13g2_dfrbp_2", "hold_rising", "rise_constraint", 2, 0))


@pytest.mark.parametrize("cell, timing_type, table, i, j", CONSTRAINT_SAMPLE)
def test_constraint_runs_stopped_when_decided_give_the_full_window_answer(setup, eng, kit, tmp_path, monkeypatch,
                                                                         cell, timing_type, table, i, j):
    shipped = shipped_cell(kit, setup.corner, cell, tmp_path)
    plan = next(p for p in conventions.plan_arcs(shipped) if p.timing_type == timing_type)
    g = conventions.cell_grid(setup.header, shipped, cell)

    def solve(_, sim):
        return constraints.bisect_constraint(sim, setup, cell, plan, {}, table, g.constraint_index_1[i],
                                             g.constraint_index_2[j], None, g.index_2[0])
    stopped, runs = eng.map(solve, [0], "stopped")[0]
    level = constraints.decided_level
    # the whole window: a stop level beyond the rails, which no output reaches
    monkeypatch.setattr(constraints, "decided_level",
                        lambda c, vdd, t_win, t_end: (2 * vdd if level(c, vdd, t_win, t_end)[1] else -vdd,
                                                      *level(c, vdd, t_win, t_end)[1:]))
    full, full_runs = eng.map(solve, [0], "full window")[0]
    assert abs(stopped - full) <= constraints.BISECT_TOL_S + 1e-15, (stopped, full)
    assert runs >= 5 and full_runs >= 5
