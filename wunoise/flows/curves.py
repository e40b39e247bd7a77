"""The truth's curves.csv read back, checked, for every stage that builds on it (the Liberty,
the rules' fourth rule, the views' comparison): a garbled or truncated file is an error naming
it, never a table made from what was left."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd

from ..files import InputError, read_csv


def read_curves(view_dir: Path) -> pd.DataFrame:
    """The curves.csv of a study's folder (a view's, a corner's, a --pins run's), checked: every
    value readable, every non-immune point a positive height, and every curve holding each
    width of its cell's grid in the folder's widths.csv (a lost row, e.g. a truncated file, is
    an error naming the curve and the width)."""
    path = view_dir / "curves.csv"
    df = read_csv(path, numbers=("width_ns", "height_v"), flags=("immune_within_rail",),
                  texts=("cell", "pin", "state", "polarity"))
    for k, r in enumerate(df.itertuples(), 1):
        if not (np.isfinite(r.width_ns) and r.width_ns > 0):
            raise InputError(f"{path} row {k}: width_ns {r.width_ns} is not a positive width")
        if not r.immune_within_rail and not (np.isfinite(r.height_v) and r.height_v > 0):
            raise InputError(f"{path} row {k}: {r.cell} {r.pin} {r.state} at {r.width_ns} ns is neither immune "
                             f"nor a positive height ({r.height_v})")
    keys = ["cell", "pin", "state", "width_ns"]
    twice = df[df.duplicated(keys)]
    if len(twice):
        r = twice.iloc[0]
        raise InputError(f"{path}: {r.cell} {r.pin} {r.state} at {r.width_ns} ns appears twice")
    widths = read_csv(view_dir / "widths.csv", texts=("cell", "widths_ns"))
    for (cell, pin, state), g in df.groupby(["cell", "pin", "state"], sort=False):
        sel = widths[widths.cell == cell]
        if sel.empty:
            raise InputError(f"{view_dir / 'widths.csv'} has no width grid for {cell} (curves in {path})")
        try:
            grid = [float(w) for w in str(sel.widths_ns.iloc[0]).split()]
        except ValueError:
            raise InputError(f"{view_dir / 'widths.csv'}: {cell}'s widths_ns {sel.widths_ns.iloc[0]!r} "
                             "are not numbers") from None
        have = g.width_ns.to_numpy(float)
        lost = [w for w in grid if not np.isclose(have, w, rtol=1e-4).any()]
        if lost:
            raise InputError(f"{path}: the curve of {cell} {pin} {state} lacks the grid width {lost[0]:g} ns "
                             f"(of {view_dir / 'widths.csv'})")
    return df


def height_at(curve: pd.DataFrame, width_ns: float) -> float:
    """A bisected curve's critical height at width_ns (one cell, pin and state of curves.csv),
    read as every check reads a curve: at a bisected width its height (inf where immune within
    the rail); between two bisected widths linear in log(width); inf between two immune points;
    NaN between a finite and an immune one (the curve turns immune somewhere there: no height is
    known). A width outside the curve is an error (callers ask inside its span)."""
    c = curve.sort_values("width_ns")
    h = np.where(c.immune_within_rail.to_numpy(bool), np.inf, c.height_v.to_numpy(float))
    w = np.log(c.width_ns.to_numpy(float))
    x = math.log(width_ns)
    if not len(w) or x < w[0] - 1e-9 or x > w[-1] + 1e-9:
        span = f"{c.width_ns.min()}-{c.width_ns.max()} ns" if len(w) else "no width"
        raise ValueError(f"width {width_ns} ns outside the curve's {span}")
    k = int(np.clip(np.searchsorted(w, x), 1, max(len(w) - 1, 1))) if len(w) > 1 else 0
    if len(w) == 1 or abs(x - w[k - 1]) <= 1e-9:
        return float(h[0] if len(w) == 1 else h[k - 1])
    if abs(x - w[k]) <= 1e-9:
        return float(h[k])
    a, b = h[k - 1], h[k]
    if np.isinf(a) and np.isinf(b):
        return math.inf
    if np.isinf(a) or np.isinf(b):
        return math.nan
    return float(a + (b - a) * (x - w[k - 1]) / (w[k] - w[k - 1]))
