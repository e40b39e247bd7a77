"""DELIBERATE TEST FAULT: a clear/preset arc written with the better clock level's values.

A clear or preset assertion has no `when`, and the clock level changes it, so the product
measures it with the clock idle and active and writes the larger value at every point
(timing/arcs.py: arc_conditions, measure_arc). This fault writes the smaller instead: each
level is measured with the product's own measure_arc_once at every grid point of the arc's
tables, and the copy of the Liberty gets the minimum. No number is invented.
"""
from __future__ import annotations

from pathlib import Path

from faults.liberty_tables import replace_table
from faults.liberty_text import FaultError

from wunoise.sim.decks import Setup
from wunoise.sim.engine import Engine
from wunoise.timing import arc_playback, arcs


def better_clock_level(lib: Path, out: Path, setup: Setup, engine: Engine, cell: str, pin: str, related_pin: str,
                       timing_type: str) -> Path:
    """The copy with every table of the arc holding the better (smaller) value over the clock
    levels; returns out."""
    arc = next((a for a in arc_playback.read_arcs(lib, (cell,))
                if (a.pin, a.related_pin, a.timing_type) == (pin, related_pin, timing_type)), None)
    if arc is None:
        raise FaultError(f"no {related_pin}->{cell}/{pin} {timing_type} in {lib}")
    plan = arc_playback.measured_plan(arc, setup)
    levels = arcs.arc_conditions(plan)
    if len(levels) < 2:
        raise FaultError(f"{arc.label} is measured in one condition: no better level to write")
    grid = next(iter(arc.tables.values()))
    points = [(s, c) for s in grid["index_1"] for c in grid["index_2"]]
    measured = engine.map(lambda p, sim: [arcs.measure_arc_once(sim, setup, cell, plan, *p, level) for level in levels],
                          points, "clock levels")
    n2 = len(grid["index_2"])
    src = lib
    for kind in arc.tables:
        best = [min(m[kind] for m in per_level) for per_level in measured]
        src = replace_table(src, out, cell, pin, related_pin, timing_type, kind,
                            [best[k:k + n2] for k in range(0, len(best), n2)])
    return out
