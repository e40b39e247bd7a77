"""The gates of a noise table's width axis (noise/grid.py table_axis) on synthetic curves: every
bisection answers a made-up curve, so each limit is met exactly, just inside and just past it
(the table of every noise gate: tests/test_noise_gates.py).

FLAT_V: the axis extends until every state's widest height is within it of its static
threshold, on either side. MID_TOL_PCT and TOL_V: a midpoint goes into the axis where the
interpolation between its neighbours misses one state's direct height by more than both, on
either side; one state of two missing is enough. MIN_RATIO: a narrower interval is not split.
TOL_V: an interval where every state's two heights are within it is not split either, one state
past it is enough to split it, a fall or a rise; a flat state takes its static bound at the
wider widths, the lower of its widest height and its static threshold, without a run.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from wunoise.kit.settings import library
from wunoise.kit.stimulus import held_states
from wunoise.noise import grid
from wunoise.noise.bisection import TOL_V, point
from wunoise.noise.table import NoiseCurve


NS = 2.0 ** -30  # ~0.93 ns, exact in binary: width ratios below are exact
GATE_STATES = [s for s in held_states("sg13g2_dlhq_1") if s.pin == "GATE"]  # q0, q1: one table
GATE_Q0 = GATE_STATES[0]


def axis_of(monkeypatch, heights: dict[str, NoiseCurve], grid_s: list[float],
            statics: dict[str, float | None] | None = None, top: float = 1.2):
    """noise/grid.table_axis on synthetic curves: every bisection answers the state's curve
    (None where it reaches the top), the static thresholds as given (default: the widest height)."""
    _synthetic(monkeypatch, heights, grid_s, statics, top)
    return grid.table_axis(GATE_STATES, None, grid_s, None, to_dc=False)


def _synthetic(monkeypatch, heights: dict[str, NoiseCurve], grid_s: list[float],
               statics: dict[str, float | None] | None, top: float = 1.2) -> None:
    def h_at(st, w):
        h = heights[st.state].at(w)
        return None if h >= top else h

    monkeypatch.setattr(grid, "curve", lambda st, setup, ws, sim: [point(st, w, h_at(st, w), None, 1, top) for w in ws])
    monkeypatch.setattr(grid, "ceiling", lambda setup, st, sim: top)
    monkeypatch.setattr(grid, "bisect_height", lambda sim, setup, st, w, guess, floor, check: (h_at(st, w), None, 1))
    widest = {st.state: h_at(st, max(grid_s)) for st in GATE_STATES}
    monkeypatch.setattr(grid, "static_threshold",
                        lambda setup, st, sim, confirmed: (statics or widest).get(st.state, widest[st.state]))


def _line(h0: float, h1: float, w0: float = NS, w1: float = 4 * NS) -> NoiseCurve:
    return NoiseCurve(np.array([w0, w1]), np.array([h0, h1]))


def test_flat_each_side_of_flat_v():
    p = point(GATE_Q0, 4 * NS, 0.6, None, 1, 1.2)
    for static_v, flat in ((0.6 - grid.FLAT_V, True), (0.6 + grid.FLAT_V, True),
                           (0.6 - grid.FLAT_V - 2e-9, False), (0.6 + grid.FLAT_V + 2e-9, False)):
        assert grid._flat(p, static_v) is flat, static_v
    immune = point(GATE_Q0, 4 * NS, None, None, 1, 1.2)
    assert grid._flat(immune, None) and not grid._flat(immune, 0.6) and not grid._flat(p, None)


@pytest.mark.parametrize("gap, extends", [(grid.FLAT_V, False), (-grid.FLAT_V, False),
                                          (grid.FLAT_V + 2e-9, True), (-grid.FLAT_V - 2e-9, True)])
def test_axis_extends_until_flat(monkeypatch, gap, extends):
    """One state of two off its static threshold by just past FLAT_V: the axis goes on wider."""
    curves = {"q0": _line(0.9, 0.6), "q1": _line(0.95, 0.62)}
    pts, _, fits = axis_of(monkeypatch, curves, [NS, 2 * NS, 4 * NS], {"q0": 0.6 - gap})
    widest = max(p.width_s for p in pts)
    far = 4 * NS
    axis = library().noise
    for _ in range(axis.log_extensions):
        far = grid._w(far * axis.extend_factor)
    assert widest == (far if extends else 4 * NS)
    assert [f.flat for f in fits] == [not extends, True]  # still not flat: the curve holds 0.6 beyond


def _mid_case(direct: float, flat_v: float, governing: bool = True):
    """A flat state on [NS, 4 NS] (so its interpolation is exactly flat_v) with the direct height
    given at the midpoint; governing: it is the lower (the table's; the other 50 mV higher), else
    the higher (the other at half its height: its miss does not move the table's reading). The
    other state falls by 2 TOL_V over the interval, a straight line in log width (its own
    interpolation exact), so the interval is bisected, not decided by its neighbours."""
    m = grid._w(math.sqrt(NS * 4 * NS))
    missing = NoiseCurve(np.array([NS, m, 4 * NS]), np.array([flat_v, direct, flat_v]))
    other = (_line(flat_v + 0.05 + 2 * TOL_V, flat_v + 0.05) if governing
             else _line(flat_v / 2 + 2 * TOL_V, flat_v / 2))
    return {"q0": missing, "q1": other}, m


def _err(want: float, direct: float) -> float:
    return 100 * (want - direct) / direct


# (interpolated, direct) with err = 100 (interp - direct) / direct exactly +-1 in binary arithmetic:
# 101/128 against 25/32 is +1 %, 99/128 against 25/32 is -1 %
AT_MID_TOL = {1: (101 / 128, 25 / 32), -1: (99 / 128, 25 / 32)}


@pytest.mark.parametrize("side", [1, -1], ids=["interpolation above", "interpolation below"])
def test_midpoint_added_past_mid_tol_each_side(monkeypatch, side):
    want, at = AT_MID_TOL[side]
    assert _err(want, at) == side * grid.MID_TOL_PCT
    for direct, added in ((at, False), (want / (1 + side * (grid.MID_TOL_PCT - 1e-3) / 100), False),
                          (want / (1 + side * (grid.MID_TOL_PCT + 1e-3) / 100), True)):
        # the state that misses is not the table's lowest: MID_TOL_PCT alone decides
        curves, m = _mid_case(direct, want, governing=False)
        pts, checks, _ = axis_of(monkeypatch, curves, [NS, 4 * NS])
        first = [c for c in checks if c.lo_ns == NS * 1e9 and c.hi_ns == 4 * NS * 1e9]
        assert len(first) == 2 and {c.added for c in first} == {added}, (direct, checks)
        # one state of the two missed: the midpoint goes into the shared axis of both
        assert all((m in {p.width_s for p in pts if p.state == s}) is added for s in ("q0", "q1"))
        assert (len(checks) > 2) is added  # an added midpoint's halves are checked in turn


def test_table_reading_over_the_truth_by_table_over_v_adds_the_midpoint(monkeypatch):
    """The lowest state's direct height below the table's reading at the midpoint: by exactly
    TABLE_OVER_V (1 mV: 0.75 against 0.749, within 1 % so MID_TOL_PCT is silent) not added
    (exclusive); just past it, added. Above the reading (the table under the truth, the safe
    side) only MID_TOL_PCT can add it."""
    want = 0.75
    for direct, added in ((want - grid.TABLE_OVER_V + 1e-9, False), (want - grid.TABLE_OVER_V - 1e-6, True),
                          (want + 0.005, False)):
        assert abs(_err(want, direct)) < grid.MID_TOL_PCT
        curves, m = _mid_case(direct, want, governing=True)
        pts, checks, _ = axis_of(monkeypatch, curves, [NS, 4 * NS])
        first = [c for c in checks if c.lo_ns == NS * 1e9 and c.hi_ns == 4 * NS * 1e9]
        assert {c.added for c in first} == {added}, direct
        assert first[0].table_over_mv == pytest.approx(1e3 * (want - direct), abs=1e-3)
    # the same miss on the higher state leaves the table's reading below the truth: not added
    curves, _ = _mid_case(want - 3 * grid.TABLE_OVER_V, want, governing=False)
    _, checks, _ = axis_of(monkeypatch, curves, [NS, 4 * NS])
    assert not checks[0].added and checks[0].table_over_mv <= 0


def test_midpoint_needs_tol_v_too(monkeypatch):
    """Past 1 % but within TOL_V (a 50 mV curve 1.5 % off): not added; TOL_V exactly (2 mV
    interpolated against 1 mV direct, exact in binary): not added (exclusive); past it: added."""
    for want, direct, added in ((0.05, 0.05 * 0.985, False), (2 * TOL_V, TOL_V, False),
                                (2 * TOL_V, TOL_V * (1 - 1e-6), True)):
        assert abs(_err(want, direct)) > grid.MID_TOL_PCT
        curves, _ = _mid_case(direct, want, governing=False)
        _, checks, _ = axis_of(monkeypatch, curves, [NS, 4 * NS])
        assert checks[0].added is added, (want, direct)
    assert abs(2 * TOL_V - TOL_V) == TOL_V


@pytest.mark.parametrize("ratio, checked", [(1.1, True), (1.0999, False)])
def test_min_ratio_each_side(monkeypatch, ratio, checked):
    curves = {"q0": _line(0.9, 0.6, NS, ratio * NS), "q1": _line(0.95, 0.65, NS, ratio * NS)}
    _, checks, _ = axis_of(monkeypatch, curves, [NS, ratio * NS])
    assert bool(checks) is checked


def _counted(monkeypatch, heights: dict[str, NoiseCurve], grid_s: list[float],
             statics: dict[str, float | None] | None = None):
    """axis_of, counting the bisections per state and width."""
    calls: list[tuple[str, float]] = []
    _synthetic(monkeypatch, heights, grid_s, statics)
    inner = grid.bisect_height

    def counting(sim, setup, st, w, guess, floor, check):
        calls.append((st.state, w))
        return inner(sim, setup, st, w, guess, floor, check)
    monkeypatch.setattr(grid, "bisect_height", counting)
    return grid.table_axis(GATE_STATES, None, grid_s, None, to_dc=False), calls


@pytest.mark.parametrize("spread, split", [(TOL_V, False), (-TOL_V, False), (TOL_V + 1e-6, True),
                                           (-TOL_V - 1e-6, True)])
def test_interval_within_tol_v_is_not_split(monkeypatch, spread, split):
    """Every state's two heights within TOL_V (falling or rising with width): the interval is
    decided by its neighbours, no midpoint run and no row; one state just past it (the other
    flat) splits it."""
    curves = {"q0": _line(0.7 + spread, 0.7), "q1": _line(0.8, 0.8)}
    (pts, checks, _), calls = _counted(monkeypatch, curves, [NS, 4 * NS], {"q0": 0.7, "q1": 0.8})
    mid = grid._w(math.sqrt(NS * 4 * NS))
    assert bool(checks) is split and ((("q0", mid) in calls) is split), checks
    assert {p.width_s for p in pts} == {NS, 4 * NS}  # a line: never added, only checked


@pytest.mark.parametrize("static_gap", [grid.FLAT_V, -grid.FLAT_V], ids=["static below", "static above"])
def test_flat_state_takes_its_static_bound(monkeypatch, static_gap):
    """q1 flat at the grid's widest, q0 not (its static threshold 10 mV below): the axis extends
    for q0, and q1 at every wider width is the lower of its widest height and its static
    threshold (grid static, no run); its StaticFit names its widest bisected width."""
    curves = {"q0": _line(0.9, 0.6), "q1": _line(0.95, 0.62)}
    (pts, _, fits), calls = _counted(monkeypatch, curves, [NS, 2 * NS, 4 * NS],
                                     {"q0": 0.59, "q1": 0.62 - static_gap})
    wider = sorted(p.width_s for p in pts if p.state == "q0" and p.width_s > 4 * NS)
    assert len(wider) == library().noise.log_extensions
    held = [p for p in pts if p.state == "q1" and p.width_s > 4 * NS]
    assert sorted(p.width_s for p in held) == wider and all(p.grid == "static" and p.sims == 0 for p in held)
    assert {p.height_v for p in held} == {min(0.62, 0.62 - static_gap)}
    assert not [w for s, w in calls if s == "q1" and w > 4 * NS]  # no run for the flat state
    q1_fit = next(f for f in fits if f.state == "q1")
    assert q1_fit.widest_ns == 4 * NS * 1e9 and q1_fit.widest_v == 0.62 and q1_fit.flat


def test_full_axis_runs_every_state_to_64x_before_its_static_bound(monkeypatch):
    """On the full axis (to_dc) every state is bisected up to 64x the grid's widest, flat or
    not (a table immune everywhere is so by direct runs there); only beyond it does a flat state
    take its static bound."""
    curves = {"q0": _line(0.9, 0.6), "q1": _line(0.95, 0.62)}
    _synthetic(monkeypatch, curves, [NS, 4 * NS], {"q0": 0.59, "q1": 0.62})
    monkeypatch.setattr(grid, "trip_threshold", lambda setup, st, sim: None)
    pts, _, _ = grid.table_axis(GATE_STATES, None, [NS, 4 * NS], None, to_dc=True)
    q1 = sorted((p.width_s, p.grid) for p in pts if p.state == "q1" and p.width_s > 4 * NS)
    axis = library().noise
    assert len(q1) == axis.dc_extensions
    assert [g for _, g in q1] == ["extension"] * grid.MIN_DC_EXTENSIONS + ["static"] * (
        axis.dc_extensions - grid.MIN_DC_EXTENSIONS)
    assert q1[grid.MIN_DC_EXTENSIONS - 1][0] == grid._w(4 * NS * axis.extend_factor ** grid.MIN_DC_EXTENSIONS)
