"""Real ngspice runs of the truth engine on sg13g2_dlhq_1."""
from __future__ import annotations

from dataclasses import replace

import pytest

from wunoise.kit.pdk import DEFAULT_CELLS
from wunoise.kit.stimulus import held_states, input_pins
from wunoise.noise.bisection import TOL_V, bisect_height
from wunoise.noise.glitch import run_glitch


def _state(cell, pin, name):
    return next(s for s in held_states(cell, (pin,)) if s.state == name)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["q0", "q1"])
def test_dlhq_holds_without_glitch_and_flips_on_full_rail_gate(engine, setup, name):
    st = _state("sg13g2_dlhq_1", "GATE", name)

    def task(h, sim):
        return run_glitch(sim, setup, st, 1e-9, h)

    quiet, full = engine.map(task, [0.0, setup.vdd], "dlhq")
    assert not quiet.crossed and not quiet.state_flip
    assert full.crossed and full.state_flip


@pytest.mark.ngspice
def test_bisection_brackets_to_tolerance(engine, setup):
    st = _state("sg13g2_dlhq_1", "GATE", "q1")
    w = 0.5e-9
    (h, outcome, n), = engine.map(lambda _, sim: bisect_height(sim, setup, st, w, None), [0], "bisect")
    assert h is not None and 0.3 < h < setup.vdd and outcome.crossed
    below, at = engine.map(lambda hh, sim: run_glitch(sim, setup, st, w, hh), [h - TOL_V, h], "check")
    assert at.crossed and not below.crossed
    # bracketing from a neighbour's answer lands on the same threshold in fewer runs
    (h2, _, n2), = engine.map(lambda _, sim: bisect_height(sim, setup, st, w, h + 0.01), [0], "again")
    assert abs(h2 - h) <= TOL_V and n2 < n


def test_held_state_table_covers_every_input():
    for cell in DEFAULT_CELLS:
        states = held_states(cell)
        assert {s.pin for s in states} == set(input_pins(cell))
        for s in states:
            assert set(s.hold) == set(input_pins(cell)), (cell, s.state)
            assert {s.stored for s in states if s.pin == states[0].pin} == {0, 1}
    assert len(held_states("sg13g2_dlhq_1")) == 4
    assert len(held_states("sg13g2_dfrbp_2")) == 12  # 3 pins x 2 clock phases x Q=0/1


def test_unknown_cell_or_pin_is_a_clear_error():
    with pytest.raises(KeyError, match="unknown cell"):
        held_states("sg13g2_nope_1")
    with pytest.raises(KeyError, match="no input pin 'CLK'"):
        held_states("sg13g2_dlhq_1", ("CLK",))


@pytest.mark.ngspice
@pytest.mark.parametrize("start", ["held", "write"])
def test_glitch_before_the_cell_settles_is_an_error(engine, setup, start):
    """0.5 ns after the held levels the scan flop's master is still moving: the held run (or,
    on the reference path, the glitch deck itself) says so."""
    from wunoise.sim.ngspice import SimError

    st = _state("sg13g2_sdfrbpq_1", "CLK", "q1_clk0")
    s = replace(setup, glitch_start=start, t_glitch_s=0.95e-9)
    with pytest.raises(SimError, match="not settled before the glitch: net6 moved"):
        engine.map(lambda _, sim: run_glitch(sim, s, st, 0.3e-9, 0.0), [0], "early")


@pytest.mark.ngspice
def test_held_start_stops_at_the_crossing_and_decides_the_state_otherwise(engine, setup):
    """Deciding a crossing, a flipping run ends at it (state unknown); deciding the state, the
    same glitch runs on until the flipped state is back at the rails."""
    st = _state("sg13g2_dlhq_1", "GATE", "q1")
    crossing, state = engine.map(lambda d, sim: run_glitch(sim, setup, st, 0.3e-9, setup.vdd, d),
                                 ["crossing", "state"], "decide")
    assert crossing.crossed and crossing.state_flip is None
    assert state.crossed and state.state_flip and state.recovery_s is not None


@pytest.mark.ngspice
def test_held_start_equals_the_reference_on_a_sample(tmp_path):
    """`wunoise compare-paths` on six held states (the whole run over all 74 is in reports/engine.md):
    every threshold within 1 mV, immune where the reference is, the same flips on every shape."""
    from wunoise.flows.compare_paths import compare_paths
    from wunoise.flows.study import StudyConfig

    cfg = StudyConfig(out=tmp_path, cells=("sg13g2_dlhq_1", "sg13g2_dfrbp_2"), pins=("GATE", "CLK"),
                      shapes=20, jobs=2, progress=False)
    stats = compare_paths(cfg)
    assert stats["held_states"] == 6 and stats["thresholds"] == 60 and stats["shapes"] == 120
    assert stats["finite_thresholds"] >= 20  # the sample has curves, not only immune widths
    assert stats["max_threshold_diff_mv"] <= 1.0
    assert stats["immunity_differs"] == 0 and stats["flips_differ"] == 0 and stats["equal"]
    # the held start spends less ngspice analysis on the same answers
    assert stats["held"]["analysis_s"] < stats["reference"]["analysis_s"]
