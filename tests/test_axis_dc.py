"""Issue 17 item 2: the noise-table axis to the DC asymptote, on the cases that decided its
method (real ngspice runs at typ; each test names the measurement it repeats)."""
from __future__ import annotations

import pytest

from wunoise.kit.stimulus import held_states
from wunoise.noise import bisection, static
from wunoise.noise.bisection import TOL_V, bisect_height

pytestmark = pytest.mark.ngspice  # every test here starts ngspice (tests/tier.py)


def _state(cell, pin, name):
    return next(s for s in held_states(cell, (pin,)) if s.state == name)


def test_a_fold_holds_in_finer_points_and_a_solver_jump_does_not(engine, setup):
    """dlhq_1 GATE q1: the held branch ends at 0.591 V in 1 mV and in 0.1 mV points. sdfrbpq_1 D
    q0_clk1 (CLK high: the master's pass gates off) holds up to VDD in 0.1 mV points and on the
    round trip: what the 1 mV sweep found at 0.595 V was its D path's inverters switching."""
    gate, d = _state("sg13g2_dlhq_1", "GATE", "q1"), _state("sg13g2_sdfrbpq_1", "D", "q0_clk1")

    def task(st, sim):
        return static.one_way(setup, st, sim), static.static_threshold(setup, st, sim, confirmed=True)

    (gate_1mv, gate_dc), (_, d_dc) = engine.map(task, [gate, d], "static")
    assert gate_1mv is not None and gate_dc == pytest.approx(gate_1mv, abs=TOL_V)
    assert 0.55 < gate_dc < 0.65
    assert d_dc is None


def test_the_round_trip_finds_what_the_clock_gate_captured(engine, setup):
    """lgcp_1 CLK en0_clk1: GCLK holds while CLK is swept down (it is gated low), but the latch
    captured the enable and GCLK rises when CLK comes back: the round trip flips from 0.607 V."""
    st = _state("sg13g2_lgcp_1", "CLK", "en0_clk1")

    def task(h, sim):
        return static.one_way(setup, st, sim) if h is None else static.trip_flips(setup, st, sim, h)

    one_way, below, at = engine.map(task, [None, 0.605, 0.608], "trip")
    assert one_way is None and not below and at


def test_a_wide_bisection_checks_its_step(engine, setup, monkeypatch):
    """dfrbp_2 CLK q1_clk1 at 64 ns: with the 0.32 ns step a glitch 17 mV above the threshold did
    not flip (the flop's internal clock pulse lasts ~2 ns there); the bracket checked at half the
    step finds that and searches again. The answer is the one a 40 ps step gives, within 1 mV."""
    st, w = _state("sg13g2_dfrbp_2", "CLK", "q1_clk1"), 64e-9
    checked, = engine.map(lambda _, sim: bisect_height(sim, setup, st, w, 0.62, 0.594, check_step=True), [0], "checked")
    monkeypatch.setattr(bisection, "step_for", lambda s, width: 40e-12)
    fine, = engine.map(lambda _, sim: bisect_height(sim, setup, st, w, 0.62, 0.594), [0], "40 ps")
    assert checked[0] is not None and fine[0] is not None
    assert abs(checked[0] - fine[0]) <= TOL_V, (checked[0], fine[0])
