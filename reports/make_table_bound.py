"""reports/table_bound.md: the noise tables read as bounds, per cell and corner, from a study's
out/<corner>/ files (curves.csv, width_checks.csv, shapes.csv, devices.csv, rules.csv).

The axis rule of noise/grid.py adds a midpoint where the table's log-linear reading stands more
than TABLE_OVER_V above the lowest direct height there, beside the older MID_TOL_PCT rule (a
state's interpolation missed by more than 1 % and TOL_V). Every midpoint the older rule checked is
checked by the newer one too (it adds a superset), so width_checks.csv holds the older axis as
well: it is replayed here from the log grid and its extensions. "before" is the older axis's
table, "after" the written one, both judged on the same evaluation shapes.

"axis" is the written axis with the flipping heights themselves, "after" the written table: each
value the bisection's lower bracket (TOL_V under the lowest flipping height), as the writer writes it.

Overshoot: the table's reading at a final interval's geometric midpoint less the lowest direct
height there (mV; negative: under the truth), read log-linearly in width (as wunoise's checks and
the Liberty comment read it) and linearly in width (as a plain Liberty reader may).

    python reports/make_table_bound.py typ=OUT slow=OUT fast=OUT > reports/table_bound.md
"""
from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

from wunoise.flows.study import StudyConfig, make_setup
from wunoise.liberty.noise_playback import table_curves
from wunoise.liberty.writer import noise_tables
from wunoise.noise import grid, rules
from wunoise.noise.bisection import TOL_V
from wunoise.noise.table import NoiseCurve
from wunoise.flows.curves import read_curves

TABLE = ["cell", "pin", "polarity"]


def _key(x: float) -> float:
    return float(f"{x:.6g}")


def _ends(g: pd.DataFrame, w_ns: float) -> float:
    """The table's value at one of its widths: the lowest height over the states, immune at the ceiling."""
    at = g[np.isclose(g.width_ns, w_ns, rtol=1e-6)]
    h = at.height_v.where(~at.immune_within_rail.astype(bool), at.ceiling_v)
    return float(h.min())


def _bounded(g: pd.DataFrame, lo_ns: float, hi_ns: float) -> bool:
    """An interval noise/grid.py decides by its neighbours (every state's two heights within
    TOL_V, immune at the ceiling): no check of it is written, under either rule."""
    h = g.height_v.where(~g.immune_within_rail.astype(bool), g.ceiling_v)
    at = {w: h[np.isclose(g.width_ns, w, rtol=1e-6)].groupby(g.state).first() for w in (lo_ns, hi_ns)}
    return bool(((at[lo_ns] - at[hi_ns]).abs() <= TOL_V + 1e-9).all())


def _overshoot(g: pd.DataFrame, rows: pd.DataFrame, ceil: dict[str, float]) -> tuple[float, float]:
    """(log-linear, linear) reading minus the lowest direct height at one midpoint, mV."""
    r = rows.iloc[0]
    lo, hi, m = r.lo_ns, r.hi_ns, r.mid_ns
    e = (_ends(g, lo), _ends(g, hi))
    direct = min(ceil[s] if pd.isna(d) else d for s, d in zip(rows.state, rows.direct_v))
    log_read = NoiseCurve(np.array([lo, hi]), np.array(e)).at(m)
    lin_read = e[0] + (e[1] - e[0]) * (m - lo) / (hi - lo)
    return 1e3 * (log_read - direct), 1e3 * (lin_read - direct)


def replay(g: pd.DataFrame, checks: pd.DataFrame) -> dict:
    """One table's axis under the older rule and the written one: their final midpoints' overshoot,
    the widths the newer rule added and the runs of the checks only it made."""
    ceil = g.groupby("state").ceiling_v.first().to_dict()
    by_iv = {(_key(lo), _key(hi)): rows for (lo, hi), rows in checks.groupby(["lo_ns", "hi_ns"])}
    one = g[g.state == g.state.iloc[0]]
    axis = sorted(one[one.grid.isin(["base", "extension", "static"])].width_ns)
    todo, old_final, old_added, old_seen = list(zip(axis, axis[1:])), [], set(), set()
    while todo:
        lo, hi = todo.pop()
        rows = by_iv.get((_key(lo), _key(hi)))
        if rows is None:
            if hi / lo < grid.MIN_RATIO or _bounded(g, lo, hi):
                continue
            raise ValueError(f"{'/'.join(g.iloc[0][TABLE])}: no check of {lo:g}-{hi:g} ns in width_checks.csv")
        old_seen.add((_key(lo), _key(hi)))
        direct = [ceil[s] if pd.isna(d) else d for s, d in zip(rows.state, rows.direct_v)]
        if any(abs(e) > grid.MID_TOL_PCT and abs(w - d) > TOL_V for e, w, d in zip(rows.err_pct, rows.interp_v, direct)):
            m = float(rows.mid_ns.iloc[0])
            old_added.add(_key(m))
            todo += [(lo, m), (m, hi)]
        else:
            old_final.append(rows)
    new_final = [rows for _, rows in checks[~checks.added].groupby(["lo_ns", "hi_ns"])]
    new_mids = {_key(w) for w in one[one.grid == "midpoint"].width_ns}
    before = [_overshoot(g, r, ceil) for r in old_final]
    after = [_overshoot(g, r, ceil) for r in new_final]
    only_new = checks[[(_key(a), _key(b)) not in old_seen for a, b in zip(checks.lo_ns, checks.hi_ns)]]
    return {"widths_before": len(axis) + len(old_added), "widths_after": len(one),
            "added": len(new_mids - old_added), "added_sims": int(only_new.sims.sum()),
            "over_log_before": max((b[0] for b in before), default=np.nan),
            "over_lin_before": max((b[1] for b in before), default=np.nan),
            "over_log_after": max((a[0] for a in after), default=np.nan),
            "over_lin_after": max((a[1] for a in after), default=np.nan),
            "old_widths": sorted(set(axis) | {w for w in one.width_ns if _key(w) in old_added})}


def corner_figures(corner: str, out: Path) -> pd.DataFrame:
    cfg = StudyConfig(out=out, corner=corner)
    d, vdd = cfg.corner_dir, make_setup(cfg).vdd
    curves = read_curves(d)
    checks = pd.read_csv(d / "width_checks.csv")
    per_table, keep = [], []
    for key, g in curves.groupby(TABLE, sort=True):
        r = replay(g, checks[(checks.cell == key[0]) & (checks.pin == key[1]) & (checks.polarity == key[2])])
        old = r.pop("old_widths")
        keep.append(g[[any(np.isclose(w, x, rtol=1e-6) for x in old) for w in g.width_ns]])
        per_table.append(dict(zip(TABLE, key)) | r)
    older = pd.concat(keep)
    shapes, devices = pd.read_csv(d / "shapes.csv"), pd.read_csv(d / "devices.csv")
    within = curves[curves.polarity.isin(("low", "high"))]
    misses = {}
    for name, c, guard in (("before", older, False), ("axis", curves, False), ("after", curves, True)):
        tables = noise_tables(c, vdd, source=str(d / "curves.csv"))
        if not guard:  # the flipping heights themselves, as written before the lower bracket
            tables = [replace(t, heights_v=tuple(h if i else h + TOL_V for h, i in zip(t.heights_v, t.immune)))
                      for t in tables]
        scored, missed, _ = rules.evaluate(rules.pin_rules(devices, vdd), shapes, within, table_curves(tables))
        summary = rules.cell_summary(scored).set_index("cell")
        if name == "after":
            left = missed[missed.rule == rules.TABLE_RULE].assign(corner=corner)
        misses[name] = summary[[f"{rules.TABLE_RULE} missed", f"{rules.TABLE_RULE} %con"]]
    t = pd.DataFrame(per_table).groupby("cell").agg(
        tables=("pin", "size"), widths_before=("widths_before", "sum"), widths_after=("widths_after", "sum"),
        added=("added", "sum"), added_sims=("added_sims", "sum"),
        over_log_before=("over_log_before", "max"), over_log_after=("over_log_after", "max"),
        over_lin_before=("over_lin_before", "max"), over_lin_after=("over_lin_after", "max"))
    t["over_log_written"] = t.over_log_after - 1e3 * TOL_V  # the written values: the lower bracket
    for name in misses:
        t[f"misses_{name}"] = misses[name].iloc[:, 0]
        t[f"con_{name}"] = misses[name].iloc[:, 1]
    return t.round(2).reset_index().assign(corner=corner), left


def main(dirs: list[str]) -> None:
    got = [corner_figures(*x.split('=', 1)[:1], Path(x.split('=', 1)[1])) for x in dirs]
    df = pd.concat([f for f, _ in got])
    left = pd.concat([m for _, m in got])
    cols = ["corner", "cell", "tables", "widths_before", "widths_after", "added", "added_sims",
            "over_log_before", "over_log_after", "over_log_written", "over_lin_before", "over_lin_after",
            "misses_before", "misses_axis", "misses_after", "con_before", "con_axis", "con_after"]
    print("| " + " | ".join(cols) + " |")
    print("|" + "---|" * len(cols))
    for r in df[cols].itertuples(index=False):
        print("| " + " | ".join("-" if isinstance(v, float) and np.isnan(v) else str(v) for v in r) + " |")
    print("\nShapes that flip the cell under the written table (its table rule's misses):\n")
    print("| corner | cell | pin | state | width_ns | height_v | table_v |\n|---|---|---|---|---|---|---|")
    for r in left.itertuples():
        print(f"| {r.corner} | {r.cell} | {r.pin} | {r.state} | {r.width_ns:g} | {r.height_v:.4f} | {r.critical_v:.4f} |")
    if left.empty:
        print("| - | none | | | | | |")


if __name__ == "__main__":
    main(sys.argv[1:])
