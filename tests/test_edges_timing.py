"""The edges of the timing gates (wunoise/timing/): each limit just inside and just past, on each
side it has, for each kind of input it judges, and at exactly the limit (inclusive or
exclusive); the worst over an arc's clock levels and over a constraint's variants in both
orders. Synthetic measures and hand-made waveforms: no ngspice (OpenSTA reads a hand-made
Liberty for the ring's slew tolerance).

Gates of timing/, sram/, xtalk/ and the flows this work covers (the other modules: the table of
tests/test_edges_sram.py, test_edges_xtalk.py and test_edges_flows.py; each names its tests):

| constant | file | what it judges | at the limit | tests of each side |
|---|---|---|---|---|
| RAIL_FRAC | timing/constraints.judge | the output before a constraint run (rail of q_prev) | inclusive | test_judge_start_state_each_side |
| RAIL_FRAC | timing/constraints.judge | the output settled at q_expect at the end | inclusive | test_judge_settled_each_side |
| STAY_FRAC | timing/constraints.judge | the excursion where the output must hold | exclusive | test_judge_stay_each_side |
| PUSHOUT | timing/constraints.judge | delay against (1 + PUSHOUT) x the reference; one-sided (faster always passes) | inclusive | test_judge_pushout_each_side |
| BISECT_TOL_S | timing/constraints.bisect_constraint | the bracket a separation is bisected to | inclusive | test_bisection_ends_within_its_tolerance_above_the_threshold |
| RAIL_FRAC | timing/arcs.measure_arc_once | each edge's output start and end rail, rising and falling | inclusive | test_arc_rails_each_side |
| STOP_FRAC | timing/arcs.stop_band, edge_end | a run stopped at the band reads the band as its end: inside RAIL_FRAC | - | test_stop_band_lies_inside_the_rail_gate |
| STOP_FRAC, STAY_FRAC | timing/constraints.decided_level, judge | where a constraint run stops and how a stopped run is read | - | test_decided_level_each_kind, test_judge_a_run_that_stopped_when_decided |
| RAIL_FRAC | timing/ring.inverter_point | our inverter's output rails, both edges | inclusive | test_inverter_rails_each_side |
| 1 mV | timing/capacitance.measure_capacitance, ring.inverter_capacitance | the pin ends at each rail (above and below) | inclusive | test_capacitance_pin_reaches_its_rails_each_side |
| PERIOD_SPREAD | timing/ring.steady_period | spread of the steady-state periods (one long, one short) | inclusive | test_period_spread_each_side |
| MIN_PERIODS | timing/ring.steady_period | enough periods after the start-up | inclusive | test_period_count_at_its_limit |
| SLEW_TOL_NS | tools/tcl/ring_period.tcl | the loop's slews agree (else no period) | inclusive | test_ring_slew_tolerance_each_side |
| ARC_TOL_PCT, CONSTRAINT_TOL_PS, SENSE_TOL_FRAC | timing/arc_playback | arc playback | see there | tests/test_arc_playback.py (test_delay_limit_each_side, test_constraint_limit_each_side, test_one_arc_failing_among_many_fails_and_is_named) |
| BOUND | timing/accuracy | kit-table gate | inclusive | tests/test_accuracy.py |
| kit comparison | timing/compare.verdicts | a point without an error | - | tests/test_exits_verdicts.py::test_timing_verdict_names_the_one_point_without_an_error |
| timed paths | liberty/timed_paths | path error | see there | tests/test_checks.py::test_paths_verdict_* |

Reductions here: measure_arc's worst over the clock levels (test_clear_arc_takes_the_worse_clock_level_in_both_orders),
measure_constraint_table's max over constraint_variants (test_constraint_table_takes_the_worst_variant_per_point);
arc playback's worst variant is tests/test_arc_playback.py::test_a_constraint_plays_back_the_worst_of_its_variants.
"""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from conftest import CASES

from wunoise.kit.netlist import read_cells
from wunoise.sim.ngspice import SimError
from wunoise.timing import arcs, constraints, ring
from wunoise.timing.constraints import Check, ConstraintRun, judge
from wunoise.timing.conventions import (BISECT_TOL_S, PUSHOUT, RAIL_FRAC, STAY_FRAC, STOP_FRAC, ArcPlan, Conventions,
                                        Grid)
from wunoise.tools.opensta import CheckError, run_sta

VDD = 1.2
TOL = RAIL_FRAC * VDD
EPS = 1e-6


# --- constraints.judge ---------------------------------------------------------------------

def _run(q_prev: int, q_expect: int, ref_related: bool = True, t_related: float = 0.0,
         t_constrained: float = 0.0) -> ConstraintRun:
    return ConstraintRun(SimpleNamespace(name="con-run"), Check(q_prev, q_expect, ref_related), t_related,
                         t_constrained)


def _m(out_pre: float, out_end: float, out_max: float = 0.0, out_min: float = VDD, t_cross: float | None = 1.0
       ) -> dict[str, float]:
    m = {"out_pre": out_pre, "out_end": out_end, "out_max": out_max, "out_min": out_min}
    return m if t_cross is None else m | {"t_cross": t_cross}


@pytest.mark.parametrize("q_prev, out_pre, ok", [
    (0, TOL - EPS, True), (0, TOL, True), (0, TOL + EPS, False), (0, -TOL + EPS, True), (0, -TOL - EPS, False),
    (1, VDD - TOL + EPS, True), (1, VDD - TOL - EPS, False), (1, VDD + TOL - EPS, True), (1, VDD + TOL + EPS, False)])
def test_judge_start_state_each_side(q_prev, out_pre, ok):
    """A wrong starting state is an error naming the run, never a verdict; exactly RAIL_FRAC
    from the rail is at the rail."""
    run, m = _run(q_prev, 1 - q_prev), _m(out_pre, (1 - q_prev) * VDD)
    if ok:
        assert judge(run, m, VDD, None) == (True, 1.0)
    else:
        with pytest.raises(SimError, match=r"deck con-run .*output .* V before the test, expected"):
            judge(run, m, VDD, None)


@pytest.mark.parametrize("q_expect, out_end, ok", [
    (1, VDD - TOL + EPS, True), (1, VDD - TOL - EPS, False), (1, VDD + TOL - EPS, True), (1, VDD + TOL + EPS, False),
    (0, TOL - EPS, True), (0, TOL, True), (0, TOL + EPS, False), (0, -TOL + EPS, True), (0, -TOL - EPS, False)])
def test_judge_settled_each_side(q_expect, out_end, ok):
    run = _run(1 - q_expect, q_expect)
    assert judge(run, _m((1 - q_expect) * VDD, out_end), VDD, None) == ((True, 1.0) if ok else (False, None))
    # settled but the output never crossed its threshold: a fail, not a pass
    assert judge(run, _m((1 - q_expect) * VDD, q_expect * VDD, t_cross=None), VDD, None) == (False, None)


@pytest.mark.parametrize("q, excursion, ok", [(0, STAY_FRAC * VDD - EPS, True), (0, STAY_FRAC * VDD, False),
                                              (0, STAY_FRAC * VDD + EPS, False), (1, STAY_FRAC * VDD - EPS, True),
                                              (1, STAY_FRAC * VDD + EPS, False)])
def test_judge_stay_each_side(q, excursion, ok):
    """Where the output must hold (hold-like runs): the excursion toward the other rail is
    judged against STAY_FRAC, exclusive (exactly STAY_FRAC VDD fails); held low the maximum,
    held high VDD less the minimum, and never the other one."""
    if q == 0:
        m = _m(0.0, 0.0, out_max=excursion, out_min=-0.5)  # a dip below the rail it holds: no excursion
    else:
        m = _m(VDD, VDD, out_max=VDD + 0.5, out_min=VDD - excursion)
    assert judge(_run(q, q), m, VDD, None) == (ok, None)


@pytest.mark.parametrize("delay, ok", [(1.1 - 1e-9, True), (1.1, True), (1.1 + 1e-9, False), (0.2, True),
                                       (-0.3, True)])
def test_judge_pushout_each_side(delay, ok):
    """Delay against (1 + PUSHOUT) x the reference run's delay: exactly at it passes; a faster
    output passes however fast (the limit is one-sided: a push-out)."""
    assert 1.0 * (1 + PUSHOUT) == 1.1
    got = judge(_run(0, 1, t_related=0.0), _m(0.0, VDD, t_cross=delay), VDD, 1.0)
    assert got == (ok, pytest.approx(delay))


def test_judge_times_from_the_edge_its_check_names():
    """Flops and the clock gate time from the related (clock) edge, latches from the
    constrained (D) edge: the same crossing passes from one and fails from the other."""
    m = _m(0.0, VDD, t_cross=5.0)
    assert judge(_run(0, 1, ref_related=True, t_related=4.0, t_constrained=3.0), m, VDD, 1.05) == (True, 1.0)
    assert judge(_run(0, 1, ref_related=False, t_related=4.0, t_constrained=3.0), m, VDD, 1.05) == (False, 2.0)


@pytest.mark.parametrize("q_prev, q_expect", [(0, 1), (1, 0), (0, 0), (1, 1)])
def test_decided_level_each_kind(q_prev, q_expect):
    """Where a constraint run may stop: a move once within STOP_FRAC of its new rail (inside the
    judge's RAIL_FRAC) after both test edges; a hold once past STAY_FRAC toward the other rail
    after the window opens (the judge's own excursion limit, so the stop is already a fail)."""
    level, rising, after = constraints.decided_level(Check(q_prev, q_expect, True), VDD, 1.0, 2.0)
    if q_prev != q_expect:
        assert (rising, after) == (q_expect == 1, 2.0)
        assert abs(level - q_expect * VDD) == pytest.approx(STOP_FRAC * VDD) and STOP_FRAC < RAIL_FRAC
    else:
        assert (rising, after) == (q_prev == 0, 1.0)
        assert abs(level - q_prev * VDD) == pytest.approx(STAY_FRAC * VDD)


@pytest.mark.parametrize("q", [0, 1])
def test_judge_a_run_that_stopped_when_decided(q):
    """A run the breakpoint ended has no window's end (out_end, out_max, out_min): a move that
    reached its rail band is settled and judged on its delay (each side of the push-out); a
    hold that stopped past its stay limit fails; a run with neither the window's end nor the
    deciding crossing is an error naming the run, never a verdict."""
    stopped = {"out_pre": (1 - q) * VDD, "decided": 1.5}
    assert judge(_run(1 - q, q), stopped | {"t_cross": 1.1}, VDD, 1.0) == (True, pytest.approx(1.1))
    assert judge(_run(1 - q, q), stopped | {"t_cross": 1.1 + 1e-9}, VDD, 1.0) == (False, pytest.approx(1.1 + 1e-9))
    assert judge(_run(1 - q, q), stopped, VDD, 1.0) == (False, None)  # no threshold crossing: not a pass
    assert judge(_run(q, q), {"out_pre": q * VDD, "decided": 1.5}, VDD, None) == (False, None)
    for m in ({"out_pre": (1 - q) * VDD, "t_cross": 1.0}, {"out_pre": q * VDD}):
        with pytest.raises(SimError, match="deck con-run .*neither the window's end nor the crossing"):
            judge(_run(1 - q, q) if "t_cross" in m else _run(q, q), m, VDD, None)


# --- constraints.bisect_constraint: the tolerance ----------------------------------------------

PLAN = ArcPlan("D", "CLK", "setup_rising", None, None, ("rise_constraint",))


def _bisect(monkeypatch, setup, threshold_s: float, guess_s: float | None) -> tuple[float, int, list[float]]:
    """bisect_constraint with a run that passes from threshold_s up (the real bracket and bisection)."""
    tried: list[float] = []

    def fake_run(setup, cell, plan, variant, table, slew_con, slew_rel, x, load, scale):
        return ConstraintRun(SimpleNamespace(name=f"x={x:.4e}", x=x), Check(0, 1, True), 0.0, 0.0)

    def fake_retrying(runner, make):
        sim = make(1.0)
        tried.append(sim.x)
        return sim, {"x": sim.x}

    monkeypatch.setattr(constraints, "constraint_run", fake_run)
    monkeypatch.setattr(constraints, "run_retrying", fake_retrying)
    monkeypatch.setattr(constraints, "judge", lambda run, m, vdd, ref: (m["x"] >= threshold_s, 1.0))
    x, runs = constraints.bisect_constraint(None, setup, "sg13g2_dfrbp_2", PLAN, {}, "rise_constraint", 0.1, 0.1,
                                            guess_s, 0.001)
    return x, runs, tried


@pytest.mark.parametrize("threshold_ps", [-37.3, 0.0, 0.4, 12.6, 101.9])
@pytest.mark.parametrize("guess_ps", [None, -200.0, 12.0, 300.0])
def test_bisection_ends_within_its_tolerance_above_the_threshold(monkeypatch, setup, threshold_ps, guess_ps):
    """The answer passes and lies within BISECT_TOL_S of the threshold, from a guess below or
    above it. The separations run are rounded to 1e-15 s (passes()), so the bracket is judged
    to within that."""
    thr, fs = threshold_ps * 1e-12, 1e-15
    x, runs, tried = _bisect(monkeypatch, setup, thr, None if guess_ps is None else guess_ps * 1e-12)
    assert thr - fs <= x <= thr + BISECT_TOL_S
    assert runs == len(tried) and len(set(tried)) == len(tried)  # no separation run twice
    below = [t for t in tried if t < thr]
    assert below and x - max(below) <= BISECT_TOL_S + fs  # the last bracket: a fail within the tolerance


def test_bisection_stops_at_a_bracket_of_exactly_its_tolerance(monkeypatch, setup):
    """Threshold 0.5 ps from a guess of 0: brackets [0, 8], [0, 4], [0, 2], [0, 1] ps; 1 ps is
    BISECT_TOL_S, inclusive: no run at 0.5 ps (a bracket of half the tolerance)."""
    x, _, tried = _bisect(monkeypatch, setup, 0.3e-12, 0.0)
    assert x == pytest.approx(1e-12, abs=1e-18)
    assert sorted(t for t in tried if 0 <= t <= 8.1e-12) == pytest.approx([0.0, 1e-12, 2e-12, 4e-12, 8e-12],
                                                                           abs=1e-18)


def test_bisection_refuses_a_check_that_never_fails_or_never_passes(monkeypatch, setup):
    with pytest.raises(SimError, match="passes even at the far negative separation"):
        _bisect(monkeypatch, setup, -1.0, 0.0)
    with pytest.raises(SimError, match="the far separation \\(reference\\) fails the check"):
        _bisect(monkeypatch, setup, 1.0, 0.0)


# --- arcs.measure_arc_once: the output's rails ---------------------------------------------------

GATE_Q = ArcPlan("Q", "GATE", "rising_edge", "non_unate", None,
                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))


class Runner:
    """Answers every run with the given measures."""

    def __init__(self, m: dict[str, float]):
        self.m = m

    def run(self, sim):
        return dict(self.m)


def _edges(**change: float) -> dict[str, float]:
    """dlhq_1 GATE->Q: edge 0 captures 1 (Q rises), edge 1 captures 0 (Q falls, the last: the
    run stops at its band)."""
    m = {"out_start_0": 0.0, "delay_0": 0.1e-9, "slew_0": 0.05e-9, "out_end_0": VDD,
         "out_start_1": VDD, "delay_1": 0.12e-9, "slew_1": 0.06e-9, "out_end_1": 0.0}
    return m | change


@pytest.mark.parametrize("key, value, ok", [
    ("out_start_0", TOL - EPS, True), ("out_start_0", TOL, True), ("out_start_0", TOL + EPS, False),
    ("out_start_0", -TOL - EPS, False),
    ("out_end_0", VDD - TOL + EPS, True), ("out_end_0", VDD - TOL - EPS, False), ("out_end_0", VDD + TOL + EPS, False),
    ("out_start_1", VDD - TOL + EPS, True), ("out_start_1", VDD - TOL - EPS, False),
    ("out_start_1", VDD + TOL + EPS, False),
    ("out_end_1", TOL - EPS, True), ("out_end_1", TOL + EPS, False), ("out_end_1", -TOL - EPS, False)])
def test_arc_rails_each_side(setup, key, value, ok):
    m = _edges(**{key: value})
    call = lambda: arcs.measure_arc_once(Runner(m), setup, "sg13g2_dlhq_1", GATE_Q, 0.1, 0.01, "")  # noqa: E731
    if ok:
        got = call()
        assert got["cell_rise"] == pytest.approx(0.1) and got["cell_fall"] == pytest.approx(0.12)
    else:
        with pytest.raises(SimError, match=f"edge {key[-1]}: output .* expected"):
            call()


def test_stop_band_lies_inside_the_rail_gate(setup, monkeypatch):
    """The last edge's run stops at its band: its end reads as the band, which passes RAIL_FRAC
    (STOP_FRAC < RAIL_FRAC). A band just outside the gate would fail every such run; neither the
    window's end nor the band crossing is an error."""
    conv = Conventions.from_header(setup.header)
    assert arcs.stop_band(conv, True) == pytest.approx(VDD * (1 - STOP_FRAC))
    assert arcs.stop_band(conv, False) == pytest.approx(VDD * STOP_FRAC)
    m = _edges(band_1=1e-9)
    del m["out_end_1"]
    run = lambda: arcs.measure_arc_once(Runner(m), setup, "sg13g2_dlhq_1", GATE_Q, 0.1, 0.01, "")  # noqa: E731
    assert run()["cell_fall"] == pytest.approx(0.12)
    monkeypatch.setattr(arcs, "STOP_FRAC", RAIL_FRAC - EPS)
    assert run()["cell_fall"] == pytest.approx(0.12)
    monkeypatch.setattr(arcs, "STOP_FRAC", RAIL_FRAC + EPS)
    with pytest.raises(SimError, match="edge 1: output"):
        run()
    del m["band_1"]
    with pytest.raises(SimError, match="edge 1: neither the output at the window's end nor its rail band"):
        run()


def test_a_non_positive_transition_is_an_error(setup):
    with pytest.raises(SimError, match="edge 0: non-positive transition"):
        arcs.measure_arc_once(Runner(_edges(slew_0=0.0)), setup, "sg13g2_dlhq_1", GATE_Q, 0.1, 0.01, "")


# --- arcs.measure_arc: the worse of the clock levels -------------------------------------------------

CLEAR = ArcPlan("Q", "RESET_B", "clear", "positive_unate", None, ("cell_fall", "fall_transition"))


@pytest.mark.parametrize("order", [("clock_idle", "clock_active"), ("clock_active", "clock_idle")])
def test_clear_arc_takes_the_worse_clock_level_in_both_orders(monkeypatch, order):
    """An assertion is measured with the clock idle and active; each table takes the larger,
    per table (here cell_fall is worse idle, fall_transition active), whichever level runs first."""
    values = {"clock_idle": {"cell_fall": 0.77, "fall_transition": 0.023},
              "clock_active": {"cell_fall": 0.66, "fall_transition": 0.035}}
    monkeypatch.setattr(arcs, "arc_conditions", lambda plan: order)
    monkeypatch.setattr(arcs, "measure_arc_once", lambda r, s, c, p, sl, lo, cond: values[cond])
    assert arcs.measure_arc(None, None, "sg13g2_dfrbp_2", CLEAR, 0.1, 0.01) == {"cell_fall": 0.77,
                                                                                 "fall_transition": 0.035}


def test_only_an_assertion_has_two_clock_levels():
    assert arcs.arc_conditions(CLEAR) == ("clock_idle", "clock_active")
    release = ArcPlan("Q", "RESET_B", "clear", "positive_unate", None, ("cell_rise",))
    assert arcs.arc_conditions(release) == ("",) and arcs.arc_conditions(GATE_Q) == ("",)


# --- constraints.measure_constraint_table: the worst variant ---------------------------------------

@pytest.mark.parametrize("first", [0, 1])
def test_constraint_table_takes_the_worst_variant_per_point(monkeypatch, setup, first):
    """sdfrbpq_1 SCE: two data patterns, each bisected at every point; the table holds the larger
    per point (variant A larger at some points, B at others), whichever runs first."""
    variants = [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    variants = variants[first:] + variants[:first]
    ps = {0: [[10.0, -20.0, 35.0], [5.0, 7.0, -1.0]], 1: [[12.0, -25.0, 30.0], [5.5, 6.0, -0.5]]}
    monkeypatch.setattr(constraints, "constraint_variants", lambda cs, plan: variants)
    grid = Grid((0.1,), (0.001,), (0.1, 0.5), (0.1, 0.5, 1.2))

    def fake_bisect(runner, setup, cell, plan, variant, table, s_con, s_rel, guess, load):
        i, j = grid.constraint_index_1.index(s_con), grid.constraint_index_2.index(s_rel)
        return ps[variant["D"]][i][j] * 1e-12, 3

    monkeypatch.setattr(constraints, "bisect_constraint", fake_bisect)
    plan = ArcPlan("SCE", "CLK", "setup_rising", None, None, ("rise_constraint",))
    values, runs = constraints.measure_constraint_table(None, setup, "sg13g2_sdfrbpq_1", plan, "rise_constraint", grid)
    conv = Conventions.from_header(setup.header)
    want = [[max(a, b) * 1e-12 / conv.time_s for a, b in zip(ra, rb)] for ra, rb in zip(ps[0], ps[1])]
    assert values == [pytest.approx(row) for row in want] and runs == 2 * 6 * 3
    assert values[0][1] == pytest.approx(-0.020) and values[1][2] == pytest.approx(-0.0005)  # the larger, not |x|


# --- ring.inverter_point and the period ---------------------------------------------------------

@pytest.fixture(scope="module")
def inv_setup(setup, kit):
    return setup.with_netlist(read_cells(kit, [ring.INVERTER])[ring.INVERTER])


def _inv(**change: float) -> dict[str, float]:
    m = {"out_start_0": VDD, "delay_0": 20e-12, "slew_0": 30e-12, "out_end_0": 0.0,
         "out_start_1": 0.0, "delay_1": 25e-12, "slew_1": 35e-12, "out_end_1": VDD}
    return m | change


@pytest.mark.parametrize("key, value, ok", [
    ("out_start_0", VDD - TOL + EPS, True), ("out_start_0", VDD - TOL - EPS, False),
    ("out_end_0", TOL - EPS, True), ("out_end_0", TOL + EPS, False), ("out_end_0", -TOL - EPS, False),
    ("out_start_1", -TOL + EPS, True), ("out_start_1", TOL + EPS, False),
    ("out_end_1", VDD + TOL - EPS, True), ("out_end_1", VDD + TOL + EPS, False), ("out_end_1", VDD - TOL - EPS, False)])
def test_inverter_rails_each_side(inv_setup, key, value, ok):
    call = lambda: ring.inverter_point(inv_setup, 0.1, 0.01, Runner(_inv(**{key: value})))  # noqa: E731
    if ok:
        assert call()["cell_fall"] == pytest.approx(0.02)
    else:
        with pytest.raises(SimError, match=f"edge {key[-1]}: Y "):
            call()


def _times(steady: list[float]) -> list[float]:
    """Rising crossings: three irregular start-up periods, then `steady` (exact in binary)."""
    t = [0.0]
    for p in [700.0, 1600.0, 1100.0] + steady:
        t.append(t[-1] + p)
    return t


@pytest.mark.parametrize("side", ["one long", "one short", "both"])
@pytest.mark.parametrize("frac, ok", [(0.99, True), (1.01, False)])
def test_period_spread_each_side(side, frac, ok):
    """The steady periods' spread against PERIOD_SPREAD of their mean: one period long, one
    short, or one of each, just inside and just past."""
    n = ring.MIN_PERIODS + 2
    d = frac * ring.PERIOD_SPREAD * 1000.0
    steady = [1000.0] * n
    if side in ("one long", "both"):
        steady[3] += d if side == "one long" else d / 2
    if side in ("one short", "both"):
        steady[5] -= d if side == "one short" else d / 2
    if ok:
        mean, periods = ring.steady_period(_times(steady), "ring-x")
        assert periods == pytest.approx(steady) and mean == pytest.approx(sum(steady) / n)
    else:
        with pytest.raises(SimError, match="deck ring-x .*disagree by more than 0.5 %"):
            ring.steady_period(_times(steady), "ring-x")


def test_period_spread_at_exactly_the_limit_passes():
    assert ring.PERIOD_SPREAD * 1000.0 == 5.0
    steady = [1000.0] * ring.MIN_PERIODS
    steady[1], steady[4] = 997.5, 1002.5  # mean 1000 exactly, spread 5 exactly
    assert ring.steady_period(_times(steady), "ring-x")[0] == 1000.0
    steady[4] = 1002.5 + 1e-9
    with pytest.raises(SimError, match="disagree"):
        ring.steady_period(_times(steady), "ring-x")


def test_period_count_at_its_limit():
    assert len(ring.steady_period(_times([1000.0] * ring.MIN_PERIODS), "r")[1]) == ring.MIN_PERIODS
    with pytest.raises(SimError, match="did not oscillate for 9 periods"):
        ring.steady_period(_times([1000.0] * (ring.MIN_PERIODS - 1)), "r")


# --- the ring's loop slews in OpenSTA ------------------------------------------------------------

RING = CASES / "ring_dlhq.v"


def _sta(setup, tmp_path, tol: str, max_iter: int) -> str:
    """ring_period.tcl on ring_tables.lib (tests/test_ring.py): from 0.05 ns everywhere, the
    first pass ends with slews 0.05 (rise) and 0.04 ns (fall), a change of |0.04 - 0.05|."""
    nl = ring.read_verilog(RING)
    stages = ring.loop_stages(nl, ring.netlist_subckts(setup, nl))
    return run_sta("ring_period.tcl", {
        "WUNOISE_LIBS": str(CASES / "ring_tables.lib"), "WUNOISE_NETLIST": str(RING), "WUNOISE_TOP": nl.top,
        "WUNOISE_STAGES": "\n".join(f"{s.inst} {s.in_pin} {s.out_pin}" for s in stages),
        "WUNOISE_SLEW": f"{ring.START_SLEW_NS:g}", "WUNOISE_TOL": tol, "WUNOISE_MAX_ITER": str(max_iter)},
        log_path=tmp_path / "sta.log")


@pytest.mark.slow
def test_ring_slew_tolerance_each_side(setup, tmp_path, monkeypatch):
    """The loop's slews converge when they change by at most the tolerance (inclusive: a change
    of exactly it ends the loop); within MAX_ITER passes, else OpenSTA gives no period."""
    change = abs(0.04 - 0.05)
    log = _sta(setup, tmp_path, repr(change), 1)  # exactly the change: converged
    assert "wunoise: iteration 1 period" in log and "wunoise: period" in log and "rror" not in log, log
    log = _sta(setup, tmp_path, repr(change * (1 - 1e-9)), 1)
    assert "did not converge in 1 iterations" in log and "wunoise: period" not in log, log
    # through sta_period, the constant just above and just below that change
    nl = ring.read_verilog(RING)
    stages = ring.loop_stages(nl, ring.netlist_subckts(setup, nl))
    monkeypatch.setattr(ring, "SLEW_TOL_NS", 0.0101)
    assert ring.sta_period(RING, stages, [CASES / "ring_tables.lib"], tmp_path / "a.log").iterations == 1
    monkeypatch.setattr(ring, "SLEW_TOL_NS", 0.0099)
    assert ring.sta_period(RING, stages, [CASES / "ring_tables.lib"], tmp_path / "b.log").iterations == 2
    monkeypatch.setattr(ring, "MAX_ITER", 1)
    with pytest.raises(CheckError, match="OpenSTA gave no ring period for ring_dlhq"):
        ring.sta_period(RING, stages, [CASES / "ring_tables.lib"], tmp_path / "c.log")


# --- input capacitance: the pin at its rails ---------------------------------------------------

@pytest.mark.parametrize("who", ["cell pin", "inverter"])
@pytest.mark.parametrize("key, value, ok", [
    ("v_rise_end", VDD - 1e-3 + EPS, True), ("v_rise_end", VDD - 1e-3 - EPS, False),
    ("v_rise_end", VDD + 1e-3 - EPS, True), ("v_rise_end", VDD + 1e-3 + EPS, False),
    ("v_fall_end", 1e-3 - EPS, True), ("v_fall_end", 1e-3, True), ("v_fall_end", 1e-3 + EPS, False),
    ("v_fall_end", -1e-3 - EPS, False)])
def test_capacitance_pin_reaches_its_rails_each_side(setup, inv_setup, who, key, value, ok):
    """The charge of a ramp is the capacitance only when the pin ends within 1 mV of each rail."""
    from wunoise.timing.capacitance import measure_capacitance

    m = {"q_rise": 3e-15 * VDD, "q_fall": -3.2e-15 * VDD, "v_rise_end": VDD, "v_fall_end": 0.0, key: value}
    call = ((lambda: measure_capacitance(Runner(m), setup, "sg13g2_dlhq_1", "D")) if who == "cell pin" else
            (lambda: ring.inverter_capacitance(inv_setup, Runner(m))))
    if ok:
        assert call()["capacitance"] == pytest.approx(3.1e-15 / Conventions.from_header(setup.header).cap_f)
    else:
        with pytest.raises(SimError, match="did not reach its rails"):
            call()
