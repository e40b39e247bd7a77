"""The held-start glitch path against the reference (every deck writes the state): the same
curves and the same evaluation shapes through both, on one engine and cache.

Equal means every bisected threshold within EQUAL_TOL_V (or immune in both) and every
shape's true_flip and state_flip the same. The shapes are drawn once, from the reference
curves, so both paths judge the same (width, height) points.
"""
from __future__ import annotations

import time
from dataclasses import replace

import pandas as pd

from ..noise.bisection import TOL_V
from ..sim.engine import usable_cores
from .study import StudyConfig, all_states, make_engine, make_setup, run_log_curves, run_shapes, run_widths, write_csv

EQUAL_TOL_V = TOL_V  # the specification's bound: one bisection step


def threshold_diffs(ref: pd.DataFrame, new: pd.DataFrame) -> pd.DataFrame:
    """One row per (cell, pin, state, width): both heights and their difference in mV."""
    keys = ["cell", "pin", "state", "width_ns"]
    m = ref[keys + ["height_v", "immune_within_rail"]].merge(
        new[keys + ["height_v", "immune_within_rail"]], on=keys, suffixes=("_ref", "_new"), how="outer",
        validate="one_to_one")
    m["diff_mv"] = (m.height_v_new - m.height_v_ref) * 1e3
    m["same_immunity"] = m.immune_within_rail_ref == m.immune_within_rail_new
    return m


def flip_diffs(ref: pd.DataFrame, new: pd.DataFrame) -> pd.DataFrame:
    """Row by row: both frames list the same shapes in the same order (a shape drawn twice, e.g.
    two heights clipped to the rail, appears twice in both)."""
    keys = ["cell", "pin", "state", "width_ns", "height_v"]
    if len(ref) != len(new) or not ref[keys].reset_index(drop=True).equals(new[keys].reset_index(drop=True)):
        raise ValueError("the two paths judged different shape lists")
    m = ref[keys].reset_index(drop=True)
    for col in ("true_flip", "state_flip"):
        m[f"{col}_ref"] = ref[col].to_numpy()
        m[f"{col}_new"] = new[col].to_numpy()
    m["differs"] = (m.true_flip_ref != m.true_flip_new) | (m.state_flip_ref != m.state_flip_new)
    return m


def compare_paths(cfg: StudyConfig) -> dict:
    """Run both paths over cfg's held states; write out/compare_paths/*.csv; return the figures."""
    t0 = time.monotonic()
    setup = make_setup(cfg)
    states = all_states(cfg)
    ref_setup, new_setup = replace(setup, glitch_start="write"), replace(setup, glitch_start="held")
    out = cfg.corner_dir / "compare_paths"
    stats: dict = {"held_states": len(states), "cores": usable_cores()}
    with make_engine(cfg, setup) as engine:
        cells = tuple(dict.fromkeys(st.cell for st in states))
        widths = run_widths(engine, setup, cells, cfg.n_widths)
        frames = {}
        for name, s in (("reference", ref_setup), ("held", new_setup)):
            a0, n0, t = engine.stats.analysis_s, engine.stats.sims, time.monotonic()
            curves = run_log_curves(engine, s, states, widths)
            # the same shapes for both: drawn from the reference curves
            shapes = run_shapes(engine, s, states, frames.get("reference", (curves,))[0], cfg.shapes)
            frames[name] = (curves, shapes)
            stats[name] = {"sims_run": engine.stats.sims - n0, "analysis_s": round(engine.stats.analysis_s - a0, 1),
                           "wall_s": round(time.monotonic() - t, 1)}
        stats["worker_restarts"] = engine.stats.restarts
    th = threshold_diffs(frames["reference"][0], frames["held"][0])
    fl = flip_diffs(frames["reference"][1], frames["held"][1])
    write_csv(th, out / "thresholds.csv")
    write_csv(fl, out / "shapes.csv")
    stats |= judge(th, fl) | {"wall_s": round(time.monotonic() - t0, 1)}
    return stats


def judge(th: pd.DataFrame, fl: pd.DataFrame) -> dict:
    """The figures and the verdict of threshold_diffs and flip_diffs: equal when every
    threshold finite in both is within EQUAL_TOL_V, none is immune in one path only and no
    shape's flips differ. A run with no threshold finite in both paths, or no shape, compared
    nothing: that is a problem too, and its largest difference is None, never 0."""
    finite = th.diff_mv.dropna()
    worst = round(float(finite.abs().max()), 4) if len(finite) else None
    problems = [f"{r.cell} {r.pin} {r.state} at {r.width_ns:g} ns: {r.diff_mv:+.3f} mV beyond "
                f"{EQUAL_TOL_V * 1e3:g} mV" for r in th[th.diff_mv.abs() > EQUAL_TOL_V * 1e3].itertuples()]
    problems += [f"{r.cell} {r.pin} {r.state} at {r.width_ns:g} ns: " + (
        "no point in the reference path" if pd.isna(r.immune_within_rail_ref) else "no point in the held path"
        if pd.isna(r.immune_within_rail_new) else "immune in one path only") for r in th[~th.same_immunity].itertuples()]
    problems += [f"{r.cell} {r.pin} {r.state} shape ({r.width_ns:g} ns, {r.height_v:g} V): flips differ"
                 for r in fl[fl.differs].itertuples()]
    if worst is None:
        problems.append(f"nothing compared: no threshold finite in both paths (of {len(th)})")
    if fl.empty:
        problems.append("nothing compared: no evaluation shape")
    return {"thresholds": int(len(th)), "finite_thresholds": int(len(finite)), "max_threshold_diff_mv": worst,
            "immunity_differs": int((~th.same_immunity).sum()), "shapes": int(len(fl)),
            "flips_differ": int(fl.differs.sum()), "problems": problems, "equal": not problems}


def summary(stats: dict) -> str:
    lines = [f"{stats['held_states']} held states, {stats['thresholds']} thresholds "
             f"({stats['finite_thresholds']} finite), {stats['shapes']} shapes, {stats['cores']} cores"]
    for name in ("reference", "held"):
        r = stats[name]
        lines.append(f"  {name:9s}: {r['sims_run']} runs, {r['analysis_s']} s ngspice analysis, {r['wall_s']} s wall")
    worst = stats["max_threshold_diff_mv"]
    lines += [f"max threshold difference: {'none compared' if worst is None else f'{worst} mV'} "
              f"(bound {EQUAL_TOL_V * 1e3:g} mV)",
              f"immune in one path only: {stats['immunity_differs']}",
              f"workers restarted for a breakpoint at a run's first step: {stats['worker_restarts']}",
              f"shapes whose true_flip or state_flip differ: {stats['flips_differ']}",
              "paths equal" if stats["equal"] else "PATHS DIFFER"]
    return "\n".join(lines)
