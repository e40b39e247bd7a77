"""How far an ngspice run may go: a count of time points, never seconds, so that no answer
depends on the machine's load.

What ngspice-45 offers (measured in `ngspice -b` and in the `ngspice -p` worker that alters and
reruns loaded circuits):
- `stop after N` pauses any analysis at its Nth output point (a transient's accepted time
  points, t=0 included; a dc sweep's points) and prints "condition met: stop  after N". The
  counter starts again at every `run`, so one breakpoint bounds each run of a loaded circuit.
  It is given outside the deck text (the worker's commands, batch_text's .control block), so
  no deck's cache key changes.
- `.options itl5` ("currently unsupported"), `limpts` and `limtim` ("obsolete") bound nothing;
  `cptime` is ignored without a word (a 200 000-point run went to its end under each).
- itl1 and itl2 (100 and 50 Newton iterations per operating point and per dc point, then
  gmin and source stepping) and itl4 (10 per time point; a point that fails is tried again
  at 1/8 the step, and below ngspice's least step, 1e-11 of the largest, the run stops with
  "Timestep too small") already bound the work of each point. What has no bound of its own
  is the number of time points: a step that collapses to just above the least step and stays
  there (a deck that does not converge) adds points without end. So each run is bounded by a
  count of points, from the deck's own plan.
- One more loop has no count: when an operating point fails with gmin and source stepping,
  ngspice-45 tries a "transient op" (on by default: `optran 1 1 1 100n 10u 0`), an internal
  transient that writes no points and checks no breakpoint, so `stop after` cannot end it.
  A deck whose operating point does not converge (tests/cases/nonconverging_op.sp) sat in it
  for good. NO_OPTRAN, in every deck folder's .spiceinit, turns it off (a step of 0 deselects
  it; the first three fields keep the initial iteration, gmin and source stepping as they
  were): such a deck now fails after the stepping, by ngspice's own counts, naming the deck.
"""
from __future__ import annotations

import math
import re

from ..kit.netlist import spice_number

NO_OPTRAN = "optran 1 1 1 0 10u 0"

# A run may take POINT_FACTOR times the points its analyses plan (point_plan) plus
# POINT_SLACK: ngspice lands extra points at every PWL corner and shortens its step while a
# node switches. Measured on every deck of tests/ (8 300 runs) and the widest glitches of the
# full axis at the slow corner (2026-12-17): dc sweeps, operating points and ac take exactly
# their plan; timing arcs 0.74-0.93x theirs (their steps reach tmax between edges); held and
# written glitch decks at most 233 points over theirs (dlhq_1 GATE q0 600 ps, 119 planned, 352
# taken: the 40 PWL corners of the glitch), 3.6x at the smallest plans; the widest, sdfrbpq_1
# RESET_B q0_clk0 at 18 020 ns on the 160 ps half-step check, 112 794 for 112 645 (+149), and
# sdfbbp_1 CLK q1_clk1 at 16 380 ns, 102 514 for 102 395 (+119). The limit keeps 2x the plan and
# ~8x the largest excess: a deck whose step collapses is stopped within a few thousand points
# of its plan (tests/cases/collapsing_step.sp: 201 planned, stopped at 2 403).
POINT_FACTOR = 2
POINT_SLACK = 2_000
# Not a limit on the run but a guard against a wedged process (no answer at all): far beyond
# what any count allows.
HANG_GUARD_S = 4 * 3600.0

_NUM = r"([-+0-9.][^\s()]*)"
_TRAN = re.compile(rf"^[ \t]*\.?tran\s+{_NUM}\s+{_NUM}(?:\s+{_NUM})?(?:\s+{_NUM})?", re.M | re.I)
_DC = re.compile(rf"^[ \t]*\.?dc((?:\s+[a-z]\S*\s+{_NUM}\s+{_NUM}\s+{_NUM})+)", re.M | re.I)
_AC = re.compile(rf"^[ \t]*\.?ac\s+(lin|dec|oct)\s+{_NUM}\s+{_NUM}\s+{_NUM}", re.M | re.I)
_OP = re.compile(r"^[ \t]*\.?op\s*$", re.M | re.I)


def point_plan(deck: str) -> int:
    """The most output points one of the deck's analyses plans: a transient's span over its
    largest step (ngspice's default largest step when none is given), a dc sweep's points,
    an ac sweep's frequencies, one for an operating point. A deck with none is an error."""
    plans = [_tran_plan(*m.groups()) for m in _TRAN.finditer(deck)]
    for m in _DC.finditer(deck):
        words = m.group(1).split()
        n = 1
        for k in range(0, len(words), 4):  # a nested sweep runs the inner one at each outer point
            start, stop, step = (spice_number(w) for w in words[k + 1:k + 4])
            n *= math.floor(abs(stop - start) / abs(step) + 1e-6) + 1
        plans.append(n)
    for m in _AC.finditer(deck):
        kind, n, f1, f2 = m.group(1).lower(), int(spice_number(m.group(2))), spice_number(m.group(3)), spice_number(m.group(4))
        plans.append(n if kind == "lin" else n * math.ceil(math.log(f2 / f1, 10 if kind == "dec" else 2)) + 1)
    plans += [1] * len(_OP.findall(deck))
    if not plans:
        raise ValueError("no analysis (tran, dc, ac, op) whose points can be counted")
    return max(plans)


def _tran_plan(tstep: str, tstop: str, tstart: str | None, tmax: str | None) -> int:
    step, stop = spice_number(tstep), spice_number(tstop)
    start = spice_number(tstart) if tstart and _is_number(tstart) else 0.0
    largest = spice_number(tmax) if tmax and _is_number(tmax) else 0.0
    if largest <= 0:
        largest = min(step, (stop - start) / 50)  # ngspice's default largest step
    return math.ceil(stop / largest - 1e-6) + 1


def _is_number(word: str) -> bool:
    try:
        spice_number(word)
    except ValueError:
        return False
    return True


def point_limit(planned: int) -> int:
    """The points a run of this plan may take."""
    return POINT_FACTOR * planned + POINT_SLACK
