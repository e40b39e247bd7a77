"""What a noise_immunity table may hold, checked on every table written or read.

wunoise's tables are glitch heights within the rails against the triangle's base width: every
value finite, above zero and at most VDD (a width where a full-rail glitch does not switch
the output is written as VDD), the widths finite, positive and increasing, and the heights
non-increasing in width (a wider glitch carries more charge, so it never needs to be higher).
A table that breaks one of these cannot be judged by playback, so it is an error, not a row.
"""
from __future__ import annotations

import math
from typing import Sequence

# Curves are bisected to 1 mV (noise/bisection.py TOL_V): two neighbouring widths may differ
# by that much either way without the curve itself rising.
RISE_SLACK_V = 1e-3
# Values are written with 6 significant digits (writer.lib_number): VDD reads back to 1e-6 V.
RAIL_SLACK_V = 1e-6


def noise_problems(widths_s: Sequence[float], heights_v: Sequence[float], vdd_v: float) -> list[str]:
    """Why a noise table (widths in s, heights in V) is not a table of glitch heights within the
    rails; empty when it is one."""
    problems = []
    if len(widths_s) == 0 or len(widths_s) != len(heights_v):
        return [f"{len(widths_s)} widths against {len(heights_v)} heights"]
    bad_w = [w for w in widths_s if not (math.isfinite(w) and w > 0)]
    if bad_w:
        problems.append(f"width not finite and positive: {bad_w}")
    elif any(b <= a for a, b in zip(widths_s, widths_s[1:])):
        problems.append(f"widths not increasing: {list(widths_s)}")
    bad_h = [h for h in heights_v if not math.isfinite(h)]
    if bad_h:
        problems.append(f"height not finite: {bad_h}")
        return problems
    if any(h <= 0 for h in heights_v):
        problems.append(f"height not positive: {[h for h in heights_v if h <= 0]}")
    if any(h > vdd_v + RAIL_SLACK_V for h in heights_v):
        problems.append(f"height above the rail VDD = {vdd_v:g} V: {[h for h in heights_v if h > vdd_v + RAIL_SLACK_V]}")
    rises = [(w, a, b) for w, a, b in zip(widths_s[1:], heights_v, heights_v[1:]) if b > a + RISE_SLACK_V]
    if rises:
        w, a, b = rises[0]
        problems.append(f"height rises with width: {a:g} V to {b:g} V at {w:g} s")
    return problems
