"""Every gate of wunoise/noise/ on synthetic inputs (hand-made measure dicts, curves and sweeps;
no ngspice run): a case just inside each limit that passes, one just past it that fails, on
each side the limit has, for each kind of input it judges, and the limit itself.

The gates of the noise side, and where each side is tested (tests/test_table_gates.py holds the
tables' own: noise_limits and playback):

| constant | file | what it judges | at the limit | tests (inside / past, each side) |
|---|---|---|---|---|
| TOL_V (1 mV) | noise/bisection.py | the bracket's width where bisection stops; the answer's distance above the threshold | inclusive: a bracket exactly TOL_V wide is not halved | test_bracket_stops_at_tol_v, test_search_height_within_tol_v_of_the_threshold |
| TOL_V | noise/bisection.py monotone_violations | a curve rising with width | exclusive: a rise of exactly TOL_V is no violation | test_monotone_violation_each_side_of_tol_v |
| TOL_V | noise/bisection.py widest_first | the floor of the next narrower width (wider answer less TOL_V) | n/a (a floor only brackets; it is run) | test_widest_first_floor_is_the_wider_answer_less_tol_v |
| (rule) edges a bracket | noise/bisection.py search_bracketed | the lower edge above zero and below the upper | equal edges fail | test_search_bracketed_refuses_edges_that_are_no_bracket; the answer: test_search_bracketed_within_tol_v_and_two_runs_decide |
| STEP_FRAC, MIN_STEP_V | noise/bisection.py search_height | the first bracket step only: the answer is the same within TOL_V | at 32 mV above the floor both give 8 mV | test_first_step_is_the_larger_of_min_step_and_step_frac |
| PEAK_TOL_V (2 mV) | noise/glitch.py classify_held, classify | the pin's glitch against the one drawn (vin_ext, vin_cross; the reference's peak) | inclusive | test_held_glitch_drawn_within_peak_tol, test_reference_peak_within_peak_tol |
| SETTLE_TOL_FRAC (0.1 VDD) | noise/glitch.py classify_held | the output at the glitch start against its held level (else an error) | inclusive | test_held_output_at_the_glitch_start |
| SETTLE_TOL_FRAC | noise/glitch.py classify_held | a node at the window's end back at its held level (no crossing) or at a rail (crossing): decided | inclusive | test_window_end_settled_each_side |
| SETTLE_TOL_FRAC | noise/glitch.py classify (reference) | the written output before the glitch; the output near a rail at the end | out_pre inclusive; near a rail exclusive | test_reference_written_and_near_rail |
| SETTLED_V (10 mV) | noise/held.py held_bias, glitch.classify | a logic node still moving before the glitch (else an error naming it) | inclusive | test_held_bias_settled_each_side, test_reference_settled_each_side |
| STOP_TOL_FRAC (0.05 VDD) | noise/glitch.py decided_stops | the breakpoints' windows; a node held "at a rail" | window: ngspice's strict gt/lt; at a rail: inclusive | test_stops_are_held_level_plus_minus_stop_tol |
| HELD_TOL_FRAC (0.1 VDD) | noise/held.py held_bias | the held run's output against the state's level | inclusive | test_held_bias_output_each_side |
| HELD_TOL_FRAC | noise/static.py _crossing | the DC sweep starts on the held branch | inclusive | test_static_sweep_starts_on_the_held_branch |
| FLAT_V (1 mV) | noise/grid.py _flat, table_axis | a curve's widest height at its static threshold: the axis stops extending | inclusive (+1e-9 V float slack: both are 1 mV multiples) | tests/test_axis_gates.py test_flat_each_side_of_flat_v, test_axis_extends_until_flat |
| MID_TOL_PCT (1 %) and TOL_V | noise/grid.py table_axis | a midpoint added where interpolation misses its direct height by both | exclusive (both) | tests/test_axis_gates.py test_midpoint_added_past_mid_tol_each_side, test_midpoint_needs_tol_v_too |
| MIN_RATIO (1.1) | noise/grid.py table_axis | an interval narrower than this is not split | inclusive: a 1.1 ratio is checked | tests/test_axis_gates.py test_min_ratio_each_side |
| STEP_V, FINE_STEP_V | noise/static.py static_threshold | the 0.1 mV sweep confirms the 1 mV crossing: within STEP_V above it, the 1 mV one counts | inclusive; below it the coarse crossing is kept (one side judged) | test_fine_sweep_confirms_within_step_v |
| STEP_V | noise/static.py trip_threshold | the round trip's bisection stops 1 mV wide; the 0.1 mV ends must agree | inclusive | test_trip_threshold_to_step_v_and_confirmed |
| clamp limits | noise/clamp.py excursion_limit | the junction current must cross the on-current inside the sweep | exclusive at both ends | test_clamp_crossing_inside_the_sweep_each_end |

Reductions (worst, least, first) judged here in both orders: the node that moved most
(held_bias, classify), the first crossing of a DC sweep, the first clamp point past the
on-current. tests/test_noise_readers.py holds the rest and the interpolation tests.
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from wunoise.kit.stimulus import held_states
from wunoise.noise import bisection, clamp, glitch, grid, held, static
from wunoise.noise.bisection import TOL_V, point
from wunoise.noise.glitch import LEAD_S, PEAK_TOL_V, SETTLE_TOL_FRAC, STOP_TOL_FRAC, Outcome
from wunoise.noise.held import HELD_TOL_FRAC, SETTLED_V, HeldBias
from wunoise.sim.ngspice import Sim, SimError

CELL = "sg13g2_dlhq_1"
STATES = {(s.pin, s.state): s for s in held_states(CELL)}
GATE_Q0 = STATES[("GATE", "q0")]  # GATE held low, rising glitch, Q low
D_Q1 = STATES[("D", "q1")]  # D held high, falling glitch, Q high
VDD = 1.25  # a synthetic supply whose fractions are exact in binary: 0.1 VDD = 0.125, 0.05 VDD = 0.0625


def exactly(f, target: float, x0: float) -> float:
    """An x next to x0 (a few ulps away) where f(x) == target in floating point: a case exactly
    at a limit, whatever the rounding of the arithmetic that compares against it."""
    up, down = x0, x0
    for _ in range(4000):
        for x in (up, down):
            if f(x) == target:
                return x
        up, down = np.nextafter(up, np.inf), np.nextafter(down, -np.inf)
    raise AssertionError(f"no x near {x0} gives exactly {target}")


# --- the values: a tolerance that changes value fails here first ------------------------------------

@pytest.mark.parametrize("name, value, documented", [
    ("bisection.TOL_V", bisection.TOL_V, 1e-3), ("bisection.STEP_FRAC", bisection.STEP_FRAC, 0.25),
    ("bisection.MIN_STEP_V", bisection.MIN_STEP_V, 8e-3), ("glitch.PEAK_TOL_V", PEAK_TOL_V, 2e-3),
    ("glitch.SETTLE_TOL_FRAC", SETTLE_TOL_FRAC, 0.1), ("glitch.STOP_TOL_FRAC", STOP_TOL_FRAC, 0.05),
    ("held.HELD_TOL_FRAC", HELD_TOL_FRAC, 0.1), ("held.SETTLED_V", SETTLED_V, 10e-3),
    ("grid.FLAT_V", grid.FLAT_V, 1e-3), ("grid.MID_TOL_PCT", grid.MID_TOL_PCT, 1.0),
    ("grid.MIN_RATIO", grid.MIN_RATIO, 1.1), ("static.STEP_V", static.STEP_V, 1e-3),
    ("static.FINE_STEP_V", static.FINE_STEP_V, 1e-4), ("clamp.SWEEP_V", clamp.SWEEP_V, 1.5)])
def test_gate_values_are_the_documented_ones(name, value, documented):
    assert value == documented, name


# --- bisection: TOL_V ---------------------------------------------------------------------------

def _counting(threshold: float):
    calls: list[float] = []

    def flips(h: float) -> bool:
        calls.append(h)
        return h >= threshold
    return flips, calls


def test_bracket_stops_at_tol_v():
    flips, calls = _counting(1.5 * TOL_V)
    assert 2 * TOL_V - TOL_V == TOL_V  # exact in binary
    assert bisection.bracket(flips, TOL_V, 2 * TOL_V) == (TOL_V, 2 * TOL_V) and calls == []  # exactly TOL_V: done
    lo, hi = bisection.bracket(flips, TOL_V * (1 - 1e-6), 2 * TOL_V)  # just past: halved once
    assert len(calls) == 1 and hi - lo <= TOL_V
    flips, calls = _counting(0.61234)
    lo, hi = bisection.bracket(flips, 0.0, 1.2)
    assert hi - lo <= TOL_V < 2 * (hi - lo) and flips(hi) and not flips(lo)


@pytest.mark.parametrize("guess", [None, 0.2, 0.6, 0.6118, 0.6125, 0.9, 1.2])
@pytest.mark.parametrize("threshold", [0.05, 0.6123, 1.1995])
def test_search_height_within_tol_v_of_the_threshold(threshold, guess):
    """From any guess, above or below: the answer flips, TOL_V below it does not."""
    flips, calls = _counting(threshold)
    h = bisection.search_height(flips, lambda x: x in calls, 1.2, guess, 0.0)
    assert threshold <= h < threshold + TOL_V, (h, threshold)
    # the reference path's own search too
    ref = bisection._reference_search(_counting(threshold)[0], 1.2, guess)
    assert threshold <= ref < threshold + TOL_V


def test_search_height_at_the_rail():
    """Flipping exactly at the top is a height (inclusive); not even there is immune (None)."""
    for guess in (None, 0.9):
        assert bisection.search_height(_counting(1.2)[0], lambda x: False, 1.2, guess, 0.0) == 1.2
        assert bisection.search_height(_counting(1.2 + 1e-6)[0], lambda x: False, 1.2, guess, 0.0) is None


def test_search_height_runs_a_floor_it_skipped_and_goes_below_it():
    """A floor (a wider glitch's answer less TOL_V) that flips after all: the search goes on down."""
    flips, calls = _counting(0.3)
    h = bisection.search_height(flips, lambda x: x in calls, 1.2, 0.62, 0.6)
    assert 0.3 <= h < 0.3 + TOL_V


@pytest.mark.parametrize("threshold", [0.05, 0.4, 0.4985, 0.499, 0.4995, 0.5, 0.5005, 0.509, 0.9, 1.2])
def test_search_bracketed_within_tol_v_and_two_runs_decide(threshold):
    """From the bracket (0.499, 0.5) around a likeliest answer: the same answer as search_height
    within TOL_V wherever the threshold lies (inside, at either edge, below, above, at the rail);
    the upper edge is run first, then the lower (only where the upper flips), and inside the
    bracket those two runs are all."""
    flips, calls = _counting(threshold)
    h = bisection.search_bracketed(flips, 1.2, (0.499, 0.5))
    assert threshold <= h < threshold + TOL_V, (h, threshold)
    assert calls[0] == 0.5 and (calls[1] == 0.499) is (threshold <= 0.5)
    inside = 0.499 < threshold <= 0.5
    assert (len(calls) == 2) is inside, calls
    plain, plain_calls = _counting(threshold)
    ref = bisection.search_height(plain, lambda x: x in plain_calls, 1.2, 0.5, 0.0)
    assert abs(h - ref) <= TOL_V


@pytest.mark.parametrize("threshold, runs", [(0.499 - 0.0005, 7), (0.499 - 0.0085, 9), (0.5 + 0.0075, 6)])
def test_search_bracketed_steps_from_min_step_v(threshold, runs):
    """A miss beyond either edge steps by MIN_STEP_V first (then doubles) and bisects the last
    step: a threshold a few mV away costs a few runs, not a bisection of a quarter of the height."""
    flips, calls = _counting(threshold)
    h = bisection.search_bracketed(flips, 1.2, (0.499, 0.5))
    assert threshold <= h < threshold + TOL_V and len(calls) <= runs, (calls, h)
    if threshold < 0.499:  # both edges flipped: down from the lower
        assert calls[:3] == [0.5, 0.499, pytest.approx(0.499 - bisection.MIN_STEP_V)]
    else:  # the upper did not: up from it, the lower never run
        assert calls[:2] == [0.5, pytest.approx(0.5 + bisection.MIN_STEP_V)]


def test_search_bracketed_at_and_beyond_the_rail():
    """An upper edge above the top is run at the top; not flipping there is immune (None), and a
    lower edge at or above the top searches down from it."""
    assert bisection.search_bracketed(_counting(1.2 + 1e-6)[0], 1.2, (1.1, 1.3)) is None
    flips, calls = _counting(1.2)
    assert bisection.search_bracketed(flips, 1.2, (1.1, 1.3)) == 1.2 and calls[0] == 1.2
    flips, calls = _counting(0.7)
    h = bisection.search_bracketed(flips, 1.2, (1.25, 1.3))
    assert 0.7 <= h < 0.7 + TOL_V


@pytest.mark.parametrize("edges", [(0.5, 0.5), (0.51, 0.5), (0.0, 0.5), (-0.1, 0.5)])
def test_search_bracketed_refuses_edges_that_are_no_bracket(edges):
    with pytest.raises(ValueError, match="not a bracket"):
        bisection.search_bracketed(_counting(0.5)[0], 1.2, edges)


def test_first_step_is_the_larger_of_min_step_and_step_frac():
    """STEP_FRAC and MIN_STEP_V only set where the bracket starts (the answer is the same)."""
    for guess, floor, step in [(0.62, 0.6, bisection.MIN_STEP_V),  # 0.25 * 20 mV < 8 mV
                               (0.632, 0.6, bisection.MIN_STEP_V),  # 0.25 * 32 mV = 8 mV: both
                               (0.7, 0.3, bisection.STEP_FRAC * 0.4)]:  # 0.1 V > 8 mV
        for threshold, sign in ((guess - 0.0005, -1), (guess + 0.0005, 1)):
            flips, calls = _counting(threshold)
            h = bisection.search_height(flips, lambda x: x in calls, 1.2, guess, floor)
            assert calls[0] == guess and calls[1] == pytest.approx(max(guess + sign * step, floor))
            assert threshold <= h < threshold + TOL_V


def test_monotone_violation_each_side_of_tol_v():
    w = [1e-10, 2e-10, 4e-10]

    def pts(hs):
        return [point(GATE_Q0, x, h, None, 1, 1.2) for x, h in zip(w, hs)]
    assert bisection.monotone_violations(pts([0.9, 0.8, 0.8 + TOL_V])) == []  # exactly TOL_V higher: allowed
    assert bisection.monotone_violations(pts([0.9, 0.8, 0.8 + TOL_V * (1 + 1e-6)])) == [(2e-10, 4e-10)]
    assert bisection.monotone_violations(pts([0.9, 0.9 + TOL_V * (1 + 1e-6), 0.7])) == [(1e-10, 2e-10)]
    assert bisection.monotone_violations(pts([0.9, 0.8, None])) == [(2e-10, 4e-10)]  # immune after a flip
    assert bisection.monotone_violations(pts([None, None, 0.7])) == []


def test_widest_first_floor_is_the_wider_answer_less_tol_v():
    seen = []

    def solve(w, guess, floor):
        seen.append((w, guess, floor))
        return {4e-10: 0.6, 2e-10: None, 1e-10: 0.9}[w]
    out = bisection.widest_first([1e-10, 4e-10, 2e-10], solve, lambda r: r, 1.2)
    assert [w for w, _ in out] == [1e-10, 2e-10, 4e-10]
    assert seen == [(4e-10, None, None), (2e-10, 0.6, 0.6 - TOL_V), (1e-10, 1.2, None)]


# --- glitch: PEAK_TOL_V and SETTLE_TOL_FRAC (the held start) --------------------------------------

SIM = Sim("synthetic-deck", "* a deck classify_held names in its errors\n.tran 10p 2n\n.end\n", ())


def _bias(st, out_v: float, node_v: float = 0.4) -> HeldBias:
    return HeldBias({"Q": out_v, "qint": node_v}, ("Q", "qint"), ())


def _held_m(st, height: float, **over) -> dict[str, float]:
    """A run a breakpoint ended (no `reached`), no crossing, the glitch drawn as asked."""
    level, peak = glitch.glitch_levels(st, VDD, height)
    return {"out_pre": st.out_level * VDD, "vin_ext": peak} | over


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["rising", "falling"])
def test_held_glitch_drawn_within_peak_tol(st):
    w, h = 2e-10, 0.5
    bias = _bias(st, st.out_level * VDD)
    peak = glitch.glitch_levels(st, VDD, h)[1]
    for sign in (1, -1):
        for off, ok in ((PEAK_TOL_V * (1 - 1e-6), True), (PEAK_TOL_V * (1 + 1e-6), False)):
            m = _held_m(st, h, vin_ext=peak + sign * off)
            if ok:
                assert glitch.classify_held(SIM, st, bias, w, h, VDD, m, "state") == (Outcome(False, False, None), True)
            else:
                with pytest.raises(SimError, match="vin_ext .* the glitch drawn has"):
                    glitch.classify_held(SIM, st, bias, w, h, VDD, m, "state")
    # exactly at the limit (a glitch whose peak makes the difference exact: 2 mV high, or full
    # rail down to 0 V): drawn (inclusive)
    h_exact = PEAK_TOL_V if st.rises else VDD
    peak_exact = glitch.glitch_levels(st, VDD, h_exact)[1]
    at = exactly(lambda x: abs(x - peak_exact), PEAK_TOL_V, peak_exact + PEAK_TOL_V)
    glitch.classify_held(SIM, st, bias, w, h_exact, VDD, _held_m(st, h_exact, vin_ext=at), "state")
    # the other kind: where the output crossed, the pin's voltage at the crossing time
    t = LEAD_S + 0.3 * w
    level = glitch.glitch_levels(st, VDD, h)[0]
    want = glitch.triangle_v(level, peak, w, LEAD_S, t)
    flipped = {"t_cross": t, "t_rise_last" if not st.out_level else "t_fall_last": t}
    for sign in (1, -1):
        m = _held_m(st, h, vin_cross=want + sign * PEAK_TOL_V * (1 - 1e-6), **flipped)
        assert glitch.classify_held(SIM, st, bias, w, h, VDD, m, "state")[0].crossed
        m = _held_m(st, h, vin_cross=want + sign * PEAK_TOL_V * (1 + 1e-6), **flipped)
        with pytest.raises(SimError, match="vin_cross"):
            glitch.classify_held(SIM, st, bias, w, h, VDD, m, "state")
    with pytest.raises(SimError, match="no vin_cross"):
        glitch.classify_held(SIM, st, bias, w, h, VDD, _held_m(st, h, **flipped), "state")


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["held low", "held high"])
def test_held_output_at_the_glitch_start(st):
    tol = SETTLE_TOL_FRAC * VDD
    assert tol == 0.125
    held_out = st.out_level * VDD
    bias = _bias(st, held_out)
    inward = 1 if st.out_level == 0 else -1  # the only side within the rails
    for off, ok in ((tol, True), (tol * (1 - 1e-6), True), (tol * (1 + 1e-6), False)):
        m = _held_m(st, 0.5, out_pre=held_out + inward * off)
        if ok:
            glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, m, "state")
        else:
            with pytest.raises(SimError, match="when the glitch starts"):
                glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, m, "state")
    # beyond the rail (a state not written at all sits on the far side): the same limit
    with pytest.raises(SimError, match="when the glitch starts"):
        glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, _held_m(st, 0.5, out_pre=held_out - inward * tol * 1.001),
                             "state")


def _window(st, node_hi: float, node_lo: float, crossed: bool) -> dict[str, float]:
    """A run that reached the window's end (no breakpoint stopped it)."""
    out = st.out_level * VDD if not crossed else (1 - st.out_level) * VDD
    m = _held_m(st, 0.5, reached=1.0, hi_q=out, lo_q=out, hi_qint=node_hi, lo_qint=node_lo)
    if crossed:
        t = LEAD_S + 1e-10
        level, peak = glitch.glitch_levels(st, VDD, 0.5)
        m |= {"t_cross": t, "vin_cross": glitch.triangle_v(level, peak, 2e-10, LEAD_S, t),
              ("t_rise_last" if not st.out_level else "t_fall_last"): t}
    return m


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["held low", "held high"])
def test_window_end_settled_each_side(st):
    """Without a crossing every watched node must be back within SETTLE_TOL_FRAC * VDD of its
    held level (both sides); after one, of either rail."""
    tol = SETTLE_TOL_FRAC * VDD
    node = 0.5  # qint's held level here
    bias = _bias(st, st.out_level * VDD, node)

    def settled(hi, lo, crossed=False):
        return glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, _window(st, hi, lo, crossed), "state")[1]
    assert settled(node + tol, node - tol)  # exactly at the limit, both sides: settled
    assert settled(node + tol * (1 - 1e-6), node)
    assert not settled(node + tol * (1 + 1e-6), node)
    assert not settled(node, node - tol * (1 + 1e-6))
    # after a crossing: a rail counts (the storage node went over), within the limit of it
    assert settled(VDD - tol, VDD - tol, True) and settled(tol, 0.0, True)
    assert not settled(VDD - tol * (1 + 1e-6), VDD - tol * (1 + 1e-6), True)
    assert not settled(tol * (1 + 1e-6), 0.0, True)
    # a breakpoint ended the run (no `reached`): decided by the breakpoint's own window
    assert glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, _held_m(st, 0.5), "state")[1]
    # a run at its window's end without a node's range cannot be judged
    m = _window(st, node, node, False)
    del m["lo_qint"]
    with pytest.raises(SimError, match="no end-of-window range for qint"):
        glitch.classify_held(SIM, st, bias, 2e-10, 0.5, VDD, m, "state")


# --- glitch: the reference path's classify ----------------------------------------------------------

def _ref_m(st, height: float, **over) -> dict[str, float]:
    out = st.out_level * VDD
    peak = glitch.glitch_levels(st, VDD, height)[1]
    return {"out_pre": out, "out_max": out, "out_min": out, "out_end": out, "out_late": out,
            "vin_max": max(peak, 0.0), "vin_min": min(peak, VDD), "sa_qint": 0.3, "sb_qint": 0.3} | over


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["rising", "falling"])
def test_reference_peak_within_peak_tol(st):
    key = "vin_max" if st.rises else "vin_min"
    peak = glitch.glitch_levels(st, VDD, 0.5)[1]
    for sign in (1, -1):
        glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, **{key: peak + sign * PEAK_TOL_V * (1 - 1e-6)}), 1e-9)
        with pytest.raises(SimError, match="glitch peak"):
            glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, **{key: peak + sign * PEAK_TOL_V * (1 + 1e-6)}),
                            1e-9)


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["held low", "held high"])
def test_reference_written_and_near_rail(st):
    tol = SETTLE_TOL_FRAC * VDD
    out = st.out_level * VDD
    inward = 1 if st.out_level == 0 else -1
    glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, out_pre=out + inward * tol), 1e-9)  # inclusive
    with pytest.raises(SimError, match="state not written"):
        glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, out_pre=out + inward * tol * (1 + 1e-6)), 1e-9)
    # the end must be nearer a rail than tol (exclusive), and agree with the late check
    for end, settled in ((out + inward * tol * (1 - 1e-6), True), (out + inward * tol, False)):
        m = _ref_m(st, 0.5, out_end=end, out_late=end)
        assert glitch.classify(SIM, st, 2e-10, 0.5, VDD, m, 1e-9)[1] is settled


@pytest.mark.parametrize("sign", [1, -1], ids=["rose", "fell"])
def test_reference_settled_each_side(sign):
    st = GATE_Q0
    glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, sb_qint=0.3 + sign * SETTLED_V * (1 - 1e-6)), 1e-9)
    glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, sa_qint=0.0, sb_qint=sign * SETTLED_V), 1e-9)  # inclusive
    with pytest.raises(SimError, match="not settled before the glitch: qint moved"):
        glitch.classify(SIM, st, 2e-10, 0.5, VDD, _ref_m(st, 0.5, sb_qint=0.3 + sign * SETTLED_V * (1 + 1e-6)), 1e-9)
    # the worst of two nodes, in either order: the one past the limit is named
    for a, b, named in ((0.011, 0.005, "qint"), (0.005, 0.011, "db")):
        m = _ref_m(st, 0.5, sa_qint=0.3, sb_qint=0.3 + sign * a, sa_db=0.6, sb_db=0.6 + sign * b)
        with pytest.raises(SimError, match=f"{named} moved 11 mV"):
            glitch.classify(SIM, st, 2e-10, 0.5, VDD, m, 1e-9)


# --- glitch: STOP_TOL_FRAC ----------------------------------------------------------------------------

def _numbers(cond: str) -> list[float]:
    import re
    return [float(x) for x in re.findall(r"(?:gt|lt) (-?[0-9.e+-]+)", cond)]


def test_stops_are_held_level_plus_minus_stop_tol(setup):
    tol = STOP_TOL_FRAC * VDD
    assert tol == 0.0625
    fake = SimpleNamespace(vdd=VDD, netlists=setup.netlists)
    st = GATE_Q0
    # qint held exactly tol from ground: "at a rail" (inclusive); qint_b tol + 1 uV from VDD: not
    bias = HeldBias({"Q": 0.0, "qint": tol, "qint_b": VDD - tol - 1e-6}, ("Q", "qint", "qint_b"), ("qint", "qint_b"))
    back, flipped = glitch.decided_stops(fake, st, bias, 3e-10, "state")
    assert _numbers(back) == pytest.approx([0.3, -tol, tol, tol - tol, tol + tol, VDD - tol - 1e-6 - tol,
                                            VDD - tol - 1e-6 + tol], abs=1e-6)
    assert "xdut.qint) gt" in flipped and "xdut.qint_b)" not in flipped  # qint's flip is watched, qint_b's not
    assert _numbers(flipped)[1:] == pytest.approx([VDD - tol, VDD - tol])  # Q and qint at the other rail
    back_c, crossing = glitch.decided_stops(fake, st, bias, 3e-10, "crossing")
    assert back_c == back and crossing.endswith(f"v(q) gt {VDD / 2:g}")


# --- held: HELD_TOL_FRAC and SETTLED_V ---------------------------------------------------------------

class FakeSim:
    """A Simulator whose every run answers the given measures (and result, the given tables)."""
    def __init__(self, m: dict | None = None, tables: dict | None = None):
        self.m, self.tables = m or {}, tables or {}

    def run(self, s):
        return self.m

    def result(self, s):
        return SimpleNamespace(tables=self.tables[s.name] if s.name in self.tables else self.tables)


def _held_run(setup, st, out_v: float, moved: dict[str, float] | None = None) -> dict[str, float]:
    sub = setup.netlists[st.cell]
    lv = {n: 0.0 for n in held.cell_nets(sub)} | {"Q": out_v}
    m = {f"lv_{n.lower()}": v for n, v in lv.items()}
    m |= {f"sa_{n.lower()}": lv[n] - (moved or {}).get(n, 0.0) for n in held.logic_nodes(sub)}
    return m


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["held low", "held high"])
def test_held_bias_output_each_side(setup, st):
    vdd = setup.vdd
    tol = HELD_TOL_FRAC * vdd
    held_out = st.out_level * vdd
    for off in (tol * (1 - 1e-6), -tol * (1 - 1e-6)):
        held.held_bias(setup, st, FakeSim(_held_run(setup, st, held_out + off)))
    for off in (tol * (1 + 1e-6), -tol * (1 + 1e-6)):
        with pytest.raises(SimError, match="state not written: Q holds"):
            held.held_bias(setup, st, FakeSim(_held_run(setup, st, held_out + off)))
    if st.out_level == 0:  # exactly the limit, where the arithmetic is exact: written (inclusive)
        held.held_bias(setup, st, FakeSim(_held_run(setup, st, tol)))


@pytest.mark.parametrize("sign", [1, -1], ids=["rose", "fell"])
def test_held_bias_settled_each_side(setup, sign):
    st = GATE_Q0
    held.held_bias(setup, st, FakeSim(_held_run(setup, st, 0.0, {"qint": sign * SETTLED_V})))  # inclusive
    held.held_bias(setup, st, FakeSim(_held_run(setup, st, 0.0, {"qint": sign * SETTLED_V * (1 - 1e-6)})))
    with pytest.raises(SimError, match="not settled before the glitch: qint moved 10 mV"):
        held.held_bias(setup, st, FakeSim(_held_run(setup, st, 0.0, {"qint": sign * SETTLED_V * (1 + 1e-6)})))
    # the node that moved most is judged and named, whichever of two it is
    for moved, named in (({"qint": 0.011, "Db": 0.004}, "qint"), ({"qint": 0.004, "Db": 0.011}, "db")):
        with pytest.raises(SimError, match=f"{named} moved 11 mV"):
            held.held_bias(setup, st, FakeSim(_held_run(setup, st, 0.0, {k: sign * v for k, v in moved.items()})))


@pytest.mark.parametrize("st", [GATE_Q0, D_Q1], ids=["held low", "held high"])
def test_static_sweep_starts_on_the_held_branch(st):
    vdd = 1.2
    s = SimpleNamespace(vdd=vdd)
    tol = HELD_TOL_FRAC * vdd
    held_out = st.out_level * vdd
    vin = np.arange(0.0, 0.01, 1e-3)
    other = (1 - st.out_level) * vdd
    for off in (tol * (1 - 1e-6), -tol * (1 - 1e-6)):
        out = np.array([held_out + off] * 3 + [other] * 7)
        assert static._crossing(s, st, SIM, vin, out) == pytest.approx(3e-3)
    for off in (tol * (1 + 1e-6), -tol * (1 + 1e-6)):
        with pytest.raises(SimError, match="did not start on the held branch"):
            static._crossing(s, st, SIM, vin, np.array([held_out + off] * 10))
    if st.out_level == 0:
        assert static._crossing(s, st, SIM, vin, np.array([tol] * 10)) is None  # exactly the limit: on it
    # the first crossing is the threshold, not a later one after the output came back
    out = np.array([held_out] * 3 + [other] * 2 + [held_out] * 2 + [other] * 3)
    assert static._crossing(s, st, SIM, vin, out) == pytest.approx(3e-3)
    assert static._crossing(s, st, SIM, vin, np.concatenate([out[:1], out[4:]])) == pytest.approx(1e-3)


# --- static: STEP_V and FINE_STEP_V --------------------------------------------------------------------

def test_fine_sweep_confirms_within_step_v(monkeypatch):
    """The 1 mV crossing counts where the 0.1 mV sweep crosses no more than STEP_V above it."""
    coarse = 0.595

    def run(fine):
        monkeypatch.setattr(static, "one_way", lambda setup, st, sim, step_v=static.STEP_V:
                            coarse if step_v == static.STEP_V else fine)
        return static.static_threshold(None, GATE_Q0, None, confirmed=True)
    at = coarse + static.STEP_V
    assert run(at) == coarse and run(coarse + static.STEP_V * 0.999) == coarse  # inclusive
    assert run(at + 2e-9) == at + 2e-9  # past it: the coarse crossing was a solver jump
    assert run(None) is None  # the fine sweep holds to the ceiling
    assert run(coarse - 2 * static.STEP_V) == coarse  # below: the coarse crossing is kept (one side judged)
    assert static.static_threshold(None, GATE_Q0, None, confirmed=False) == coarse  # unconfirmed: the 1 mV one


def test_trip_threshold_to_step_v_and_confirmed(monkeypatch):
    def run(coarse_t, fine_t):
        monkeypatch.setattr(static, "ceiling", lambda setup, st, sim: 1.2)
        monkeypatch.setattr(static, "trip_flips", lambda setup, st, sim, h, step_v=static.STEP_V:
                            h >= (coarse_t if step_v == static.STEP_V else fine_t))
        return static.trip_threshold(None, GATE_Q0, None)
    h = run(0.6072, 0.6075)
    assert 0.6072 <= h <= 0.6072 + static.STEP_V + 1e-9 and round(h * 1e3, 6) == round(h * 1e3)
    assert run(1.3, 1.3) is None  # holds to the ceiling
    with pytest.raises(SimError, match="does not hold in 0.1 mV points"):
        run(0.6072, 0.58)  # the fine round trip flips well below the 1 mV answer


# --- clamp: the junction current against the on-current ------------------------------------------------

CLAMP_BEYOND = np.arange(0.0, 1.5005, 0.1)
CLAMP_I = 1e-12 * 10 ** (CLAMP_BEYOND / 0.06)  # a junction: 10x per 60 mV from 1 pA


def _clamp(setup, i_on: float, side: str = "above") -> float:
    v = setup.vdd + CLAMP_BEYOND if side == "above" else -CLAMP_BEYOND
    tables = {"on.txt": [[0.0, -i_on]], "clamp.txt": [[a, b] for a, b in zip(v, CLAMP_I)]}
    return clamp.excursion_limit(setup, side, FakeSim(tables=tables))


@pytest.mark.parametrize("side", ["above", "below"])
def test_clamp_crossing_inside_the_sweep_each_end(setup, side):
    lo, hi = CLAMP_I[0], CLAMP_I[-1]
    for i_on in (lo, hi, 0.0):  # at either end of the sweep, or no on-current: not a crossing (exclusive)
        with pytest.raises(SimError, match="never reaches the on-current"):
            _clamp(setup, i_on, side)
    assert _clamp(setup, lo * (1 + 1e-9), side) == pytest.approx(0.0, abs=1e-6)
    assert _clamp(setup, hi * (1 - 1e-9), side) == pytest.approx(1.5, abs=1e-6)
    # off the sweep points, log-linear between the two around it: 1e-3 A is 9 decades above
    # 1 pA, 0.54 V by hand (60 mV a decade), between the points at 0.5 and 0.6 V
    assert _clamp(setup, 1e-3, side) == pytest.approx(0.54, abs=1e-9)
