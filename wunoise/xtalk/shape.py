"""How well a triangle of the glitch's (height, width) stands for the real coupled waveform.

For one receiving pin in one held state: the real waveform is scaled (the aggressors' swing
times k, which scales the glitch at an unchanged shape) and k bisected until the cell's output
switches: the real glitch flips at k_real times its height. The triangle of the same base width
(2 area / height) is bisected directly (noise/bisection.py, as the tables were): it flips at
h_tri. ratio = k_real h / h_tri: above 1, the equal-area triangle is pessimistic (safe) for
this shape; below 1, the table would be optimistic by that much even on its own width grid.
"""
from __future__ import annotations

from dataclasses import replace
from functools import partial

import pandas as pd

from ..noise.bisection import TOL_V, bisect_height
from ..sim.decks import Setup
from ..sim.engine import Engine, Simulator
from .check import SpiceItem, spice_task
from .design import Design
from .victim import BACK_FRAC


def _compare(setup: Setup, design: Design, item: SpiceItem, sim: Simulator) -> dict:
    base = spice_task(setup, design, item, sim, BACK_FRAC)  # its tail to 2 %: the width is the area's
    h, w = base.height_v, base.width_s
    k_max = setup.vdd / h  # the triangle tables stop at the rail: so does the scaled glitch
    flips = lambda k: spice_task(setup, design, replace(item, agg_scale=round(k, 6)), sim).flip  # noqa: E731
    k_real = None
    if flips(k_max):
        lo, hi = 0.0, k_max
        if base.flip:
            hi = 1.0
        else:
            lo = 1.0
        while (hi - lo) * h > TOL_V:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if flips(mid) else (mid, hi)
        k_real = hi
    h_tri, _, _ = bisect_height(sim, setup, item.state, w, None)
    real_v = None if k_real is None else k_real * h
    return {"net": item.case.net.name, "pin": item.pin.label, "cell": item.pin.cell, "cell_pin": item.pin.pin,
            "quiet": item.case.quiet, "state": item.state.state, "height_v": round(h, 6), "width_ns": round(w * 1e9, 4),
            "real_flip_v": None if real_v is None else round(real_v, 4),
            "triangle_flip_v": None if h_tri is None else round(h_tri, 4),
            "ratio": None if real_v is None or h_tri is None else round(real_v / h_tri, 4)}


def shape_comparison(setup: Setup, design: Design, items: list[SpiceItem], engine: Engine) -> pd.DataFrame:
    return pd.DataFrame(engine.map(partial(_compare, setup, design), items, "shape vs triangle"))
