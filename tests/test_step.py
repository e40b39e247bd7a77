"""The fixed 10 ps step (with the glitch drawn as 40 PWL pieces) against a 1 ps reference.

Both bisections start from the same bracket, so they visit the same heights until the true
thresholds separate them: a difference above 1 mV is a step error, not bisection noise.
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from wunoise.kit.stimulus import held_states
from wunoise.noise.bisection import TOL_V, bisect_height

pytestmark = pytest.mark.ngspice  # every test here starts ngspice (tests/tier.py)

CASES = [("sg13g2_dlhq_1", "GATE", "q1", 0.36e-9), ("sg13g2_lgcp_1", "CLK", "en1_clk0", 0.25e-9)]


@pytest.mark.parametrize("cell,pin,state,width_s", CASES)
def test_step_within_1mv_of_1ps(engine, setup, cell, pin, state, width_s):
    st = next(s for s in held_states(cell, (pin,)) if s.state == state)
    ref = replace(setup, step_s=1e-12)
    assert setup.step_s == 10e-12

    def task(s, sim):
        return bisect_height(sim, s, st, width_s, None)[0]

    used, reference = engine.map(task, [setup, ref], "step")
    assert used is not None and reference is not None
    assert abs(used - reference) <= TOL_V, (used, reference)
